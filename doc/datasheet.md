# OVARC datasheet

OVARC is a second-order Butterworth anti-aliasing low-pass filter for the ADC input of a mixed-signal
microcontroller on SKY130, with f0 at 100 kHz and Q 0.707. It takes a 1 Vpp differential input around a 1.0 V
common mode and drives the ADC's input buffer (0.5 pF a side). The filter is a pseudo-differential MOS-C biquad
built from four DDOFAs (differential difference operational floating amplifiers) on g5v0d10v5 devices, with
triode NMOS pairs as its resistors. Because the triode resistance moves by about two to one over process and
temperature, the filter tunes itself at power-up. A replica integrator integrates a 0.8 V reference for one
period of the 1 MHz clock, a StrongARM comparator reads the result, and a SAR on sky130_fd_sc_hd sets the gate
voltage of every triode pair through a 5-bit res_high_po string. The code is then held until the next reset.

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
| vcm | analog | in | 1.0 V | signal common mode, also the body of every triode pair |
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

Typical figures are taken at tt, VDDA 3.3 V, VDDD 1.8 V and 27 C. Every row is judged at four corners:

| Corner | Process | VDDA (V) | VDDD (V) | Temperature (C) | res, cap | Why |
|---|---|---|---|---|---|---|
| tt | tt | 3.3 | 1.8 | 27 | typical | typical |
| ss_cold | ss | 3.0 | 1.62 | -40 | high | least headroom |
| ss_hot | ss | 3.0 | 1.62 | 85 | high | top of the tuning range |
| ff_cold | ff | 3.6 | 1.98 | -40 | low | bottom of the tuning range |

## Power-up

vcm must not rise ahead of vdda. The triode pairs sit in isolated p-wells on vcm over deep n-wells on vdda, so
vcm above vdda forward-biases that junction. The testbenches bring vcm, vrefp, vrefn and iref up together with
VDDA over 2 us. VDDA and VDDD may come up in either order, because the logic waits for `ready` from the supply
detector, which rises once VDDA is above about 2.9 V (2.896 to 2.899 V over the corners, `tb/detect.sp`).

Every DDOFA output settles within 10 mV within 20 us of both supplies being up (11.9 us at tt, 13.1 us at ss_hot, sign-off run). The logic covers
this with its own wait of 24 cycles after `ready`, so reset may be released as soon as both supplies are up. A
1 ms VDDA ramp (`make ramp-1ms`) calibrated once `ready` rose at 2.898 V and read f0 = 100.26 kHz.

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

The code grows with the gate overdrive the triode pairs need, so slow and hot silicon reads high. At the four
corners the SAR settles on these codes (the corner run below):

| Corner | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| code, half | 14, 1 | 11, 1 | 24, 0 | 2, 1 |

Calibration measures the RC product against the clock period, so f0 follows the clock frequency. A clock 2 %
fast gives an f0 about 2 % high. Reset restarts calibration at any time. The filter runs at the reset
code 10000 until the first search starts, and then follows the trial codes until `done` rises, because the filter
and the replica share vg. The ADC's samples are valid only once `done` is high.

![Calibration at tt](calib_tt.png)

The picture shows the replica output over the ten integrations (the chopped pass swings the other way), the
code plus half a step as the SAR moves it, and the 50 kHz and 150 kHz test tones at the filter's input and
output (`calib` at tt, datasheet run). This run read code 14 with `half` set, f0 = 98.08 kHz, Q 0.697 and 66
cycles.

## Codes at the ends of the range

A final code of 11111, or of 00000 with `half` clear, means that the replica's target lay at or beyond an end of
the tuning range. The filter still works, but f0 is off by an unknown amount in the direction of that end:

| Final code | Meaning | f0 |
|---|---|---|
| 11111 | the triode pairs need more gate overdrive than the string gives (slow devices, large capacitors, hot) | below 100 kHz |
| 00000, `half` clear | the pairs are too conductive even at the lowest step (fast devices, small capacitors, cold) | above 100 kHz |

Over the corners the codes run from 2.5 steps (ff_cold) to 24 (ss_hot), which leaves about 9 % of tuning below
ff_cold and 27 % above ss_hot. A code at either end on a working part is therefore more likely a wrong time base
or reference (a clock far from 1 MHz, a missing or shorted reference, no iref) than the silicon. The
system should read `code` after `done`, and treat an end code as a calibration fault. A second reset is worth one
try. If the code stays at an end, the anti-aliasing corner cannot be trusted, and the firmware should flag the
channel instead of using its samples.

## Results

The whole-circuit runs simulate the DDOFA and the R1 pair from their extracted layout and the rest of the circuit
from its schematic, marked "extracted" below. The runs named in the table are these:

| Run | What was run |
|---|---|
| corner run | `signoff sim signoff/ovarc.toml calib thd ac --corner tt,ss_cold,ss_hot,ff_cold --samples 0` on this circuit |
| block corner run | `ddofa_offset` at the four corners, no mismatch |
| sign-off run | `signoff run signoff/ovarc.toml` in `.ci/run` on a clean clone of commit 99727bd (SIGNOFF OPEN on the rows in `signoff/pending`) |
| datasheet run | `make datasheet` on this circuit (runs in `build/datasheet`) |
| logic run | `make logic-bench` and `make reset-test` in Icarus on this RTL |
| model run | `make model`: the model bench at tt, its block decks and its own whole-circuit THD run |
| flow run | `signoff sim signoff/ovarc.toml flow logic reset`: the OpenROAD flow of this RTL on sky130hd |
| passives run | `signoff sim signoff/ovarc.toml passives --corner tt,ss_cold,ss_hot,ff_cold --samples 0` |
| crossing run | `make crossings`, outside CI |

"Typical" is the tt figure and "worst" the figure nearest a limit over the corners.

| Row | Limit | Typical | Worst | Source | Run | Status |
|---|---|---|---|---|---|---|
| f0 after calibration (kHz) | 95 to 105 | 98.08 | 95.28 (ss_hot) | extracted | corner run | met |
| f0 after calibration, 5 mismatch samples at tt (kHz) | 95 to 105 | 97.33 to 101.51 | 97.33 (sample 4) | extracted | sign-off run | met |
| THD, 1 Vpp at 10 kHz, calibrated (dBc) | at most -40 | -75.7 | -65.9 (ss_hot) | extracted | sign-off run | met |
| THD, 5 mismatch samples at tt (dBc) | at most -40 | -75.9 to -73.6 | -73.6 (sample 4) | extracted | sign-off run | met |
| Output noise, 100 Hz to 1 MHz (uV rms) | at most 150 | 126.1 | 132.1 (ff_cold) | extracted, .noise | sign-off run | met |
| DDOFA loop phase margin, worst DDOFA (deg) | at least 55 | 78.3 | 67.7 (ff_cold) | extracted | sign-off run | met |
| Calibration cycles after reset release | at most 80 | 66 | 66 (every corner) | extracted | corner run | met |
| Supply current, VDDA and VDDD, at tt (mA) | at most 1.4 | 0.505 | | extracted | sign-off run | met |
| Model THD minus transistor THD at tt (dB) | -3 to 3 | 1.55 | | model against extracted | sign-off run | met |
| Comparator offset sigma, 30 samples (mV) | at most 3 | 2.31 | | schematic | sign-off run | met |
| Passband gain at 10 kHz, tt (dB) | -0.5 to 0.5 | -0.027 | | extracted | sign-off run | met |
| Q after calibration | 0.6 to 0.85 | 0.697 | 0.658 (ff_cold) | extracted | corner run | met |
| CMFB phase margin, worst DDOFA (deg) | at least 55 | 75.6 | 65.8 (ss_cold) | extracted | sign-off run | met |
| Start-up settling (us) | at most 20 | 11.9 | 13.1 (ss_hot) | extracted | sign-off run | met |
| SAR bench failures | 0 | 0 | | RTL | logic run | met |
| Unknown outputs after reset | 0 | 0 | | RTL | logic run | met |
| Flow routing and DRC violations | 0 | 0 | | routed layout | flow run | met |
| Flow setup slack (ns) | at least 0 | 993.5 | 993.5 (slow) | routed layout, OpenRCX | flow run | met |
| Flow hold slack (ns) | at least 0 | 0.290 | 0.290 (fast) | routed layout, OpenRCX | flow run | met |
| THD stretch (dBc) | at most -50 | -75.7 | -65.9 (ss_hot) | extracted | sign-off run | met |
| Dynamic range, stretch (dB) | at least 70 | 74.1 | | model | sign-off run | met |
| f0 at the reset code 10000 (kHz) | none | 105.0 | 76.8 (ss_hot) to 157.1 (ff_cold) | extracted | datasheet run | printed |
| Untrimmed output offset, 10 samples at tt (mV) | none | 2.1 mean | -35.4 to 39.5 (3 sigma) | extracted | datasheet run | printed |
| f0 at -90 degrees in an AC run after a trim search (kHz) | 95 to 105 | 99.93 | 104.25 (ss_cold) | extracted | datasheet run | met |
| DDOFA input offset sigma, 30 samples at tt and ss_hot (mV) | at most 4 | 4.25 | 4.31 (ss_hot) | extracted | sign-off run | missed, pending |
| DDOFA output current ratio sigma, 30 samples (%) | at most 0.3 | 0.004 | 0.011 (ss_hot) | extracted | sign-off run | met |
| DDOFA output common-mode current (nA) | -20 to 20 | | -2.5 to 2.2 over the corners | extracted | block corner run | met |
| Q after calibration, design window | 0.67 to 0.74 | 0.697 | 0.658 (ff_cold), 0.743 (ss_hot) | extracted | corner run | missed, out of reach after three recorded attempts (`doc/attempts/`) |
| R1 pair, p side against n side (%) | -0.5 to 0.5 | 0.00 | 0.00 | extracted | passives run | met |
| R2 pair, p side against n side (%) | -0.5 to 0.5 | 0.00 | 0.00 | schematic | passives run | met |
| THD, 1 Vpp at 50 kHz, trimmed code (dBc) | at most -50 | -39.2 | -28.0 (ff_cold) | extracted | sign-off run | missed, pending |
| Blocker product at 190 kHz, 0.5 Vpp at 200 and 210 kHz (dBc) | at most -60 | -32.9 | -28.4 (ss_cold) | extracted | sign-off run | missed, pending |
| f0 by two-tone fit against -90 degrees (%) | -2 to 2 | -1.82 | -3.68 (ss_hot) | extracted | sign-off run | missed, pending |
| f0 after calibration, design window (kHz) | 97.5 to 102.5 | 98.08 | 95.28 (ss_hot) | extracted | sign-off run | missed, pending |
| Untrimmed output offset, 10 samples at tt (mV) | 3 sigma within 20 | | -35.4 to 39.5 | extracted | sign-off run | missed, pending |

The first 23 rows are the specification's. Of these, the two stretch rows and the two printed figures gate
nothing. The last twelve rows are the project's own targets.

Outside CI, the crossing run met f0 at ss_hot with the resistors low (98.34 kHz) and at ff, 3.0 V, 85 C
(97.65 kHz). Its mismatch samples at ss_hot and ff_cold read 94.77 to 101.92 kHz, and one ss_hot sample falls
0.23 kHz under the limit (listed in `signoff/pending`).

## Curves

![Frequency response](datasheet_response.png)

The frequency response at the four corners, after the trim search on the replica that the `ac` bench runs in
place of the SAR (datasheet run). The phase passes -90 degrees between 98.7 and 104.3 kHz. Well above f0 it
falls past -180 degrees, because the DDOFA loops add their own lag there.

![THD against amplitude](datasheet_thd.png)

THD of the calibrated filter at 10 kHz and tt, for inputs of -20, -10, -6 and 0 dB re 1 Vpp differential
(`thd` with its `amplitude` parameter, datasheet run). It reads -102.7, -96.3, -91.7 and -75.7 dBc. Over the last
6 dB it rises by 16 dB, faster than the 12 dB of a third-order term, which points to a higher-order term near full
scale. The line is the Python model's amplitude sweep at tt (`make model`), which reads -73.9 dBc at 1 Vpp and
reaches -40 dBc at 1.79 Vpp differential, the full scale of the dynamic range. The model follows the transistors
from -10 dB upward. At -20 dB the transistor run sits about 15 dB above the model, where the harmonics are down
at the level that the run's tolerances leave in the record.

![THD against tone frequency](datasheet_thd_frequency.png)

THD of one 1 Vpp differential tone against its frequency, at tt and ff_cold, at the code that the replica trim
search finds (`thd50` with its `tone` parameter, extracted DDOFA and R1 pair, the rest schematic; runs of
`signoff sim` with the deck of commit 1cfaaee, whose circuit is the sign-off run's; the 20, 30 and 50 kHz points
ran with the deck's previous version, which had the same window and steps at those tones). An anti-aliasing filter takes
full-scale signals anywhere in its band, and this is where the filter is weakest:

| Tone (kHz) | 10 | 20 | 30 | 50 | 70 | 100 |
|---|---|---|---|---|---|---|
| THD at tt (dBc) | −75.7 | −58.8 | −47.8 | −39.2 | −34.5 | −29.7 |
| THD at ff_cold (dBc) | −66.4 | −45.5 | −35.8 | −28.0 | −20.6 | none |

The specification's THD row reads only the 10 kHz point. The project's row at 50 kHz (at most −50 dBc) is missed at
every corner and stands in `signoff/pending`. The cause is the resistor pairs' midpoints on vcm, which turn each
triode's even-order current into common-mode movement of each half and then into odd products (`doc/ddofa.md`).
At ff_cold and 100 kHz the output settles into a state with a 50 kHz subharmonic of 0.21 V differential, larger
than the 0.16 V tone itself, so no THD figure exists there. DDOFA1's class-A output runs out of current at these
levels, and its loop is conditionally stable.

![Output noise density](datasheet_noise.png)

The differential output noise density at tt, at the code that the trim search finds (`noise`, datasheet run, 126.1
uV rms, as in the sign-off run). The kit's triode model reads 0.77 to 0.82 of 4kT gds for a lone triode unit at VDS
= 0, so the bench adds the missing share node by node through each resistor node's transfer to the output (dashed,
the kit's figure alone). ngspice has no periodic noise analysis, so this is the noise of the filter at its
calibrated operating point, with the replica and comparator idle.

## Uncalibrated f0 and untrimmed offset

Before calibration the filter holds the reset code 10000. Its f0 (the -90 degree point of an AC run, `spread` in
the datasheet run) spreads by more than two to one over the corners:

| Corner | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| f0 at code 10000 (kHz) | 105.02 | 120.34 | 76.76 | 157.10 |
| Q at code 10000 | 0.693 | 0.730 | 0.688 | 0.709 |

The differential output offset is not trimmed. Over 10 mismatch samples at tt (`offset`, datasheet run) its
mean is 2.1 mV and its three sigma 37.4 mV, so it lies within -35.4 to 39.5 mV. It comes from the DDOFA input
offsets, and the code barely moves it because the DC gain is unity at every code. A system that needs less
should remove it in the ADC's own offset calibration.

## Layout

The drawn core is DDOFA1 of the + half with its R1 pair, both written by `layout/core.py`. It passes DRC, LVS and
extraction in `signoff run signoff/core.toml` (SIGNOFF PASS). The ddofa cell is on the left, rpair_r1 on the
right.

![Drawn core](core_layout.png)

The curves in this document are made by `make datasheet` with `tools/plot_datasheet.py`, `tools/plot_calib.py`
and `layout/plot.py`, and the PNGs are generated files.
