# OVARC datasheet

OVARC is a second-order Butterworth anti-aliasing low-pass filter for the ADC input of a mixed-signal
microcontroller on SKY130, with f0 at 100 kHz and Q 0.707. It takes a 1 Vpp differential input around a 1.0 V
common mode and drives the ADC's input buffer (0.5 pF a side). The filter is a pseudo-differential MOS-C biquad
built from four DDOFAs (differential difference operational floating amplifiers) on g5v0d10v5 devices, with
triode NMOS pairs as its resistors. Because the triode resistance moves by about two to one over process and
temperature, the filter tunes itself at power-up. A replica integrator integrates a 0.8 V reference for one
period of the 1 MHz clock, a StrongARM comparator reads the result, and a SAR on sky130_fd_sc_hd sets the gate
voltage of every triode pair through a 5-bit res_high_po string. The code is then held until the next reset. f0 is
therefore set at the temperature and supply at which calibration ran, and moves with them afterwards, because the
held code fixes the gate voltage and not the triode conductance. A system whose die temperature or VDDA moves after
power-up must reset the filter to recalibrate it.

```
 vinp/vinn --> DDOFA1 +/- --bp--> DDOFA2 +/- --lp--> voutp/voutn
                 |   ^ r1 (R1 pair)     | r2 (R2 pair)      |
                 |   +------------------ lp <---------------+
                 C1 to vss               C2 to vss
                         ^ vg (one line to every R pair)
 vrefp/vrefn -> refdiv -> replica (DDOFA +/-, Rrep pair, Crep) -> StrongARM + NOR latch -> down-shifter -> SAR (VDDD)
                                                                                                           | code, phases
 iref -> bias -> every block      tune: 5-bit res_high_po string + TG tree <-- up-shifters <---------------+
 supply detector (VDDA above 2.9 V) -> down-shifter -> ready
```

## Pins

| Pin | Type | Direction | Level | Function |
|---|---|---|---|---|
| vdda | supply | in | 3.0 to 3.6 V | analog supply |
| vddd | supply | in | 1.62 to 1.98 V | logic supply |
| vss | supply | in | 0 V | ground |
| vinp, vinn | analog | in | vcm +/- 0.25 V | differential input, 1 Vpp full scale |
| voutp, voutn | analog | out | vcm +/- 0.25 V | low-pass output |
| vcm | analog | in | 1.0 V | signal common mode, also the body of every triode pair and the supply detector's reference |
| vrefp, vrefn | analog | in | vcm +/- 0.4 V | calibration reference, 5 uA load |
| iref | analog | in | 10 uA | bias reference current into the pin |
| clk | digital | in | 1 MHz, VDDD | calibration clock, which sets the time base of f0 |
| rst_n | digital | in | VDDD | asynchronous reset, active low; its release starts calibration |
| code[4:0] | digital | out | VDDD | tuning code, 10000 after reset, the trial codes during calibration |
| half | digital | out | VDDD | half a code step more, set through the second search |
| range | digital | out | VDDD | range part of every triode pair on (1) or off (0), decided before the first search |
| done | digital | out | VDDD | calibration finished, code and half valid |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 3.0 | 3.3 | 3.6 | V |
| VDDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| vcm | | 1.0 | | V |
| Input, differential | | | 1.0 | Vpp |
| Source impedance of each input | | 1 | | kOhm |
| vrefp - vrefn, centred on vcm | | 0.8 | | V |
| iref | | 10 | | uA |
| clk frequency | | 1.0 | | MHz |
| Load on each output | | 0.5 | | pF |

The load on each output is part of C2, and the calibration does not see it, so a larger load lowers f0 and a
smaller one raises it. The figures in this document are taken with 0.5 pF on each output, where the
specification's rows are met.

Typical figures are taken at tt, VDDA 3.3 V, VDDD 1.8 V and 27 C. Every row is judged at four corners:

| Corner | Process | VDDA (V) | VDDD (V) | Temperature (C) | res, cap | Why |
|---|---|---|---|---|---|---|
| tt | tt | 3.3 | 1.8 | 27 | typical | typical |
| ss_cold | ss | 3.0 | 1.62 | -40 | high | least headroom |
| ss_hot | ss | 3.0 | 1.62 | 85 | high | top of the tuning range |
| ff_cold | ff | 3.6 | 1.98 | -40 | low | bottom of the tuning range |

## Power-up

vcm must not rise ahead of vdda. The triode pairs sit in isolated p-wells on vcm over deep n-wells on vdda, so
vcm above vdda forward-biases that junction. The supply detector compares VDDA with 2.9 times vcm, so vcm, vrefp,
vrefn and iref must be at their levels before VDDA reaches 2.9 V (vcm never above VDDA). Otherwise hold rst_n low
until VDDA and they are up. With vcm at 1.0 V, `ready` rises at a VDDA of 2.896 to 2.899 V over the corners
(`tb/detect.sp`).

On a VDDA ramp no slower than 1 ms, VDDA and VDDD may come up in either order, because the logic waits for
`ready` and then for 24 cycles. Calibration starts 26 cycles after `ready`, so on a slower VDDA ramp rst_n must be
held low until VDDA is up. A 1 ms VDDA ramp (`make ramp-1ms`: VDDD and the clock up and rst_n released first, vcm,
vrefp and vrefn at their levels by the time VDDA reaches 1 V, iref at 10 uA from the start, VDDA from 0 to 3.3 V
over 1 ms at tt) calibrated once `ready` rose at 2.898 V and read f0 = 100.26 kHz. That run was made on the second
cut, before the floating pairs, and has not been repeated on this circuit.

Every DDOFA output settles within 10 mV within 20 us of both supplies being up (15.1 us at tt and 19.6 us at
ss_hot, the slowest corner, in the CI run of the results table). The logic covers this with its own wait of 24
cycles after `ready`, so once VDDA, vcm, the references and iref are up, reset may be released as soon as VDDD is.

## Calibration

The replica is a copy of one filter integrator, scaled so that at the target time constant of 1.59 us its
output moves by 0.63 of its input step in one clock period. Each trial code is applied to the tuning string,
the replica integrates the reference for exactly one clock period, and the comparator decides whether it went
too far. Each bit takes four cycles (precharge, integrate, settle, compare).

| Clock cycles after rst_n rises (VDDA already up) | Step |
|---|---|
| 0 to 2 | `ready` passes its synchroniser |
| 2 to 26 | wait for the DDOFAs to settle |
| 26 to 30 | range decision: one comparison at code 28 with the range part off |
| 30 to 31 | vg settles after the range line switches |
| 31 to 51 | first search, five bits from the MSB |
| 51 to 71 | second search, chopped (reference taps, precharge levels and the comparator's sense swapped), with `half` set |
| 71 | `done` rises, `code`, `half` and `range` are held |

Chopping cancels the input offsets of the replica's DDOFAs, which would otherwise integrate along with the
reference, and the comparator's offset. The logic keeps the sum of both pass codes. `code` is that sum halved and
`half` is its LSB, which raises the tuning string's current by about 2 %, half a code step. One code step moves f0
by about 3.5 %, so the result lands within about half a step (1.8 %) of the replica's target. For example, passes
that end on 17 and 16 give code 10000 with `half` set, 16.5 steps.

The code grows with the gate overdrive the triode pairs need, so slow and hot silicon reads high. Cold silicon
needs so little that the range decision turns the range part off, and the code then counts on the main part
alone. At the four corners the SAR settles on these results (`calib` in the CI run of the results table):

| Corner | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| range, code, half | 1, 9, 0 | 0, 25, 0 | 1, 23, 0 | 0, 11, 1 |

Calibration measures the RC product against the clock period, so f0 follows the clock frequency. A clock 2 %
fast gives an f0 about 2 % high. Reset restarts calibration at any time. The filter runs at the reset
code 10000 until the first search starts, and then follows the trial codes until `done` rises, because the filter
and the replica share vg. The ADC's samples are valid only once `done` is high.

![Calibration at tt](calib_tt.png)

The picture belongs to the second cut, which had no range decision and a 66-cycle sequence (`calib` at tt in its
datasheet run: code 14 with `half` set, f0 = 98.08 kHz, Q 0.697). It shows the replica output over the
integrations (the chopped pass swings the other way), the code plus half a step as the SAR moves it, and the
50 kHz and 150 kHz test tones at the filter's input and output. `make datasheet` has not been rerun on this
circuit, whose calibration takes 71 cycles.

## Codes at the ends of the range

A final code of 11111, or of 00000 with `half` clear, means that the replica's target lay at or beyond an end of
the tuning range. The filter still works, but f0 is off by an unknown amount in the direction of that end:

| Final range and code | Meaning | f0 |
|---|---|---|
| 1, 11111 | the triode pairs need more gate overdrive than the string gives (slow devices, large capacitors, hot) | below 100 kHz |
| 0, 00000, `half` clear | the pairs are too conductive even at the lowest step (fast devices, small capacitors, cold) | above 100 kHz |

Over the corners the results sit 8 steps below the top (ss_hot, range 1, code 23) and 11.5 steps above the bottom
(ff_cold, range 0, code 11 with `half`), about 28 % and 40 % of tuning at 3.5 % a step. A code at either end on a
working part is therefore more likely a wrong time base or reference (a clock far from 1 MHz, a missing or shorted
reference, no iref) than the silicon. The system should read `code` after `done`, and treat an end code as a
calibration fault. A second reset is worth one try. If the code stays at an end, the anti-aliasing corner cannot be
trusted, and the firmware should flag the channel instead of using its samples.

## Results

Every figure in this table comes from the clean-clone CI run of commit 785e081 (`.ci/run`, which runs
`signoff run signoff/ovarc.toml`, SIGNOFF OPEN on the rows in `signoff/pending`). The whole-circuit benches
simulate the DDOFA and the R1 pair from their extracted layout and every other cell from its schematic, marked
"extracted" below. The logic's bench, reset test and OpenROAD flow run in the same command. "Typical" is the tt
figure and "worst" the figure nearest a limit over the corners.

| Row | Limit | Typical | Worst | Source | Status |
|---|---|---|---|---|---|
| f0 after calibration (kHz) | 95 to 105 | 99.79 | 101.22 (ss_cold) | extracted, logic in d_cosim | met |
| f0 after calibration, 5 mismatch samples at tt (kHz) | 95 to 105 | 98.38 to 100.86 | 98.38 (sample 5) | extracted, logic in d_cosim | met |
| THD, 1 Vpp at 10 kHz, calibrated (dBc) | at most -40 | -71.6 | -65.3 (ss_hot) | extracted | met |
| THD, 5 mismatch samples at tt (dBc) | at most -40 | -73.1 to -69.9 | -69.9 (sample 1) | extracted | met |
| Output noise, 100 Hz to 1 MHz (uV rms) | at most 150 | 105.3 | 109.1 (ff_cold) | extracted, .noise | met |
| DDOFA loop phase margin, worst loop (deg) | at least 55 | 75.2 | 74.5 (ff_cold) | extracted | met |
| Calibration cycles after reset release | at most 80 | 71 | 71 (every corner) | extracted, logic in d_cosim | met |
| Supply current, VDDA and VDDD, at tt (mA) | at most 1.4 | 0.577 | | extracted | met |
| Model THD minus transistor THD at tt (dB) | -3 to 3 | 1.25 | | model against extracted | met |
| Comparator offset sigma, 30 samples (mV) | at most 3 | 2.31 | | schematic | met |
| Passband gain at 10 kHz, tt (dB) | -0.5 to 0.5 | -0.028 | | extracted | met |
| Q after calibration | 0.6 to 0.85 | 0.672 | 0.657 (ff_cold) | extracted, logic in d_cosim | met |
| CMFB phase margin, worst DDOFA (deg) | at least 55 | 75.8 | 68.2 (ss_cold) | extracted | met |
| Start-up settling (us) | at most 20 | 15.07 | 19.61 (ss_hot) | extracted | met |
| SAR bench failures | 0 | 0 | | RTL | met |
| Unknown outputs after reset | 0 | 0 | | RTL | met |
| Flow routing and DRC violations | 0 | 0 | | routed layout | met |
| Flow setup slack (ns) | at least 0 | 992.6 | | routed layout, OpenRCX | met |
| Flow hold slack (ns) | at least 0 | 0.282 | | routed layout, OpenRCX | met |
| THD stretch (dBc) | at most -50 | -71.6 | -65.3 (ss_hot) | extracted | met |
| Dynamic range, stretch (dB) | at least 70 | 75.6 | | model | met |
| f0 at the reset code 10000 (kHz) | none | 76.6 | 56.0 (ss_hot) to 111.8 (ff_cold) | extracted | printed |
| Untrimmed output offset, 10 samples at tt (mV) | none | 0.7 mean | -22.8 to 24.3 (3 sigma) | extracted | printed |
| Output noise at ff, 85 C (uV rms) | at most 150 | | 128.7 | extracted, .noise | met |
| f0 after calibration, design window (kHz) | 97.5 to 102.5 | 99.79 | 101.22 (ss_cold) | extracted, logic in d_cosim | met |
| Q after calibration, design window | 0.67 to 0.74 | 0.672 | 0.657 (ff_cold) | extracted, logic in d_cosim | missed at ff_cold, out of reach after three recorded attempts (`doc/attempts/`) |
| f0 at -90 degrees, AC run at the trimmed code (kHz) | 95 to 105 | 101.69 | 105.76 (ss_cold) | extracted | missed at ss_cold, pending |
| f0 by two-tone fit against -90 degrees (%) | -2 to 2 | -0.69 | -2.62 (ss_hot) | extracted | missed at ss_hot, pending |
| THD, 1 Vpp at 50 kHz, trimmed code (dBc) | at most -50 | -51.7 | -50.3 (ff_cold) | extracted | met |
| Smallest triode overdrive (V) | at least 0.45 | 0.507 | 0.476 (ff_cold) | extracted | met |
| Blocker product at 190 kHz, 0.5 Vpp at 200 and 210 kHz (dBc) | at most -60 | -23.6 | -23.5 (ff_cold) | extracted | missed, pending |
| Output common mode with the 50 kHz tone, shift (mV) | -10 to 10 | 17.7 | 20.7 (ff_cold) | extracted | missed except at ss_hot, pending |
| Output common mode with the 50 kHz tone, drift (mV) | -1 to 1 | 5.39 | 5.39 (tt) | extracted | missed, pending |
| Common-mode settling after the hold (us) | at most 150 | | 43.6 (ff_cold) | extracted | met |
| Common-mode settling after a 2 Vpp burst (us) | at most 150 | | 197.2 (ss_hot) | extracted | missed, pending |
| Channel lift (mV) | -4 to 4 | -0.35 | -0.43 (ss_hot) | extracted | met |
| Channel lift, 5 samples at tt (mV) | 3 sigma within 4 | | -4.96 to 3.96 | extracted | missed, pending |
| Servo loop phase margin (deg) | at least 55 | 66.2 | 61.1 (ss_cold) | extracted | met |
| DDOFA input offset sigma, 30 samples (mV) | at most 4 | 3.67 | 3.68 (ss_hot) | extracted | met |
| DDOFA output current ratio sigma, 30 samples (%) | at most 0.3 | 0.004 | 0.008 (ss_hot) | extracted | met |
| DDOFA output common-mode current (nA) | -20 to 20 | 0.11 | -2.35 (ss_cold) | extracted | met |
| Untrimmed output offset, 10 samples at tt (mV) | 3 sigma within 20 | | -22.8 to 24.3 | extracted | missed, pending |
| R1 pair, p side against n side (%) | -0.5 to 0.5 | 0.00 | 0.00 | extracted | met |
| R2 pair, p side against n side (%) | -0.5 to 0.5 | 0.00 | 0.00 | schematic | met |

The first 23 rows are the specification's. Of these, the two stretch rows and the two printed figures gate
nothing. The other rows are the project's own targets.

The crossing runs (`make crossings`: f0 at ss_hot with the resistors low and at ff, 3.0 V, 85 C, and five
mismatch samples at ss_hot and ff_cold) were made on the second cut and have not been repeated on this circuit
(`signoff/pending`).

## Curves

The curves below belong to the second cut: they were drawn by `make datasheet` before the floating resistor
pairs, the range part and the four-unit copy chain existed, and have not been redrawn on this circuit. The results
table above is this circuit's.

![Frequency response](datasheet_response.png)

The frequency response at the four corners, after the trim search on the replica that the `ac` bench runs in place
of the SAR (second cut, datasheet run). The phase passes -90 degrees between 98.7 and 104.3 kHz. Well above f0 it
falls past -180 degrees, because the DDOFA loops add their own lag there.

![THD against amplitude](datasheet_thd.png)

THD of the calibrated filter at 10 kHz and tt, for inputs of -20, -10, -6 and 0 dB re 1 Vpp differential (`thd`
with its `amplitude` parameter, second cut, datasheet run). It reads -102.7, -96.3, -91.7 and -75.7 dBc. Over the
last 6 dB it rises by 16 dB, faster than the 12 dB of a third-order term, which points to a higher-order term near
full scale. The line is the Python model's amplitude sweep at tt (`make model`), which reads -73.9 dBc at 1 Vpp and
reaches -40 dBc at 1.79 Vpp differential, the full scale of the dynamic range. The model follows the transistors
from -10 dB upward. At -20 dB the transistor run sits about 15 dB above the model, where the harmonics are down at
the level that the run's tolerances leave in the record.

![THD against tone frequency](datasheet_thd_frequency.png)

THD of one 1 Vpp differential tone against its frequency, at tt and ff_cold, at the code that the replica trim
search finds (`thd50` with its `tone` parameter, extracted DDOFA and R1 pair, the rest schematic; runs of
`signoff sim` on the second cut with the deck of commit 1cfaaee; the 20, 30 and 50 kHz points ran with the deck's
previous version, which had the same window and steps at those tones). An anti-aliasing filter takes full-scale
signals anywhere in its band, and this is where the second cut was weakest:

| Tone (kHz) | 10 | 20 | 30 | 50 | 70 | 100 |
|---|---|---|---|---|---|---|
| THD at tt (dBc) | −75.7 | −58.8 | −47.8 | −39.2 | −34.5 | −29.7 |
| THD at ff_cold (dBc) | −66.4 | −45.5 | −35.8 | −28.0 | −20.6 | none |

The specification's THD row reads only the 10 kHz point. In the second cut the resistor pairs' midpoints sat on
vcm, which turned each triode's even-order current into common-mode movement of each half and then into odd
products (`doc/ddofa.md`). This circuit floats the midpoints, and its 50 kHz figures are in the results table. At
ff_cold and 100 kHz the second cut's output settled into a state with a 50 kHz subharmonic of 0.21 V
differential, larger than the 0.16 V tone itself, so no THD figure exists there. DDOFA1's class-A output runs out
of current at these levels, and its loop is conditionally stable.

![Output noise density](datasheet_noise.png)

The differential output noise density at tt, at the code that the trim search finds (`noise`, second cut,
datasheet run, 126.1 uV rms). The kit's triode model reads 0.77 to 0.82 of 4kT gds for a lone triode unit at VDS
= 0, so the bench adds the missing share node by node through each resistor node's transfer to the output (dashed,
the kit's figure alone). ngspice has no periodic noise analysis, so this is the noise of the filter at its
calibrated operating point, with the replica and comparator idle.

## Uncalibrated f0 and untrimmed offset

Before calibration the filter holds the reset code 10000 with `range` at 0, so every pair conducts 1/1.75 of its
full conductance. Its f0 (the -90 degree point of an AC run, `spread` in the CI run of the results table) spreads
by two to one over the corners:

| Corner | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| f0 at code 10000, range 0 (kHz) | 76.58 | 82.52 | 55.97 | 111.77 |
| Q at code 10000, range 0 | 0.654 | 0.671 | 0.656 | 0.656 |

The differential output offset is not trimmed. Over 10 mismatch samples at tt (`offset` in the same run) its
mean is 0.7 mV and its three sigma 23.6 mV, so it lies within -22.8 to 24.3 mV. It comes from the DDOFA input
offsets, and the code barely moves it because the DC gain is unity at every code. A system that needs less
should remove it in the ADC's own offset calibration.

## Layout

The drawn core is DDOFA1 of the + half with its R1 pair, both written by `layout/core.py`. It passes DRC, LVS and
extraction in `signoff run signoff/core.toml` (SIGNOFF PASS). The ddofa cell is on the left, rpair_r1 on the
right.

![Drawn core](core_layout.png)

The curves in this document are made by `make datasheet` with `tools/plot_datasheet.py`, `tools/plot_calib.py`
and `layout/plot.py`, and the PNGs are generated files.
