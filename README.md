# OVARC

OVARC is a self-tuning second-order anti-aliasing low-pass filter for the ADC input of a mixed-signal
microcontroller on SKY130. Its corner is 100 kHz with Q 0.707, and it takes a 1 Vpp differential input around
a 1.0 V common mode. The filter is a pseudo-differential DDOFA MOS-C biquad on g5v0d10v5 devices, running from
VDDA 3.0 to 3.6 V. At power-up a replica integrator measures the MOS-C time constant against the 1 MHz bench
clock, a StrongARM comparator reads it, and a SystemVerilog SAR on sky130_fd_sc_hd (VDDD 1.62 to 1.98 V) sets the
gate voltage of every triode resistor through a 5-bit res_high_po string. Each triode pair floats between the
two halves, with a common-mode servo on its resistors to vcm, and has a range part that the SAR switches on or off
before its search, so that no corner runs the triode channels at a small overdrive.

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

## Results

The DDOFA and the R1 pair are drawn (`layout/core.py`). The triode pairs float, with Rc from each pin to a
common-mode servo, and each has a range part that the SAR switches before its first pass (`doc/pairs.md`). The
figures below come from `signoff sim` runs of the benches, one bench at a time, on this circuit (that of
998e510; the later commits change the order of the rows, the pending list and the docs), with the extracted core
unless marked (s) for schematic. The figures of the second cut, with the pairs' midpoints on vcm, are in the
clean-clone CI run of 99727bd (README of that commit). `signoff/pending` lists every row still unmet. A servo that
reads the pins' average instead of the midpoint took the output common mode with the tone under 1 mV at every
corner, but its sense strings moved calibrated f0 at ff_cold to 102.53 kHz, out of the project's window, so it is
kept as a candidate (`doc/attempts/output_cm_shift_tone_1.md`). The clean-clone CI run of a4c45de (section CI,
extracted core, the other cells schematic) ran every row on this circuit and read the table's figures where both
were run, and in addition: output noise 99.2
to 131.4 µV (worst at ff_cold), the blocker product −28.0 to −23.5 dBc, supply current 0.513 mA, DDOFA offset
sigma 3.31 and 3.36 mV at tt and ss_hot, the untrimmed output offset −32.7 mV at 3σ, start-up 12.0 to 19.65 µs.

The DDOFA's output stage now sets its tail through a copy chain of four-unit copies at four times the sinks'
current (`doc/ddofa.md`), which lowers the DDOFAs' noise into their C nodes. The figures marked (n) were run on
this circuit with `signoff sim`, one bench at one corner; the others are still those of 998e510's circuit.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| f0 after calibration (kHz) | 95 to 105 | 99.59 | 101.09 | 98.79 | 100.30 | met |
| f0, 5 mismatch samples at tt (kHz) | 95 to 105 | 96.90 to 100.87 | | | | met |
| f0 after calibration, window (kHz) | 97.5 to 102.5 (project) | 99.59 | 101.09 | 98.79 | 100.30 | met |
| Q after calibration | 0.6 to 0.85 | 0.673 | 0.706 | 0.720 | 0.659 | met |
| Q window | 0.67 to 0.74 (project) | 0.673 | 0.706 | 0.720 | 0.659 | missed at ff_cold, pending |
| Calibration cycles | at most 80 | 71 | 71 | 71 | 71 | met |
| range, code, half after calibration | | 1, 9, 0 | 0, 25, 0 | 1, 23, 0 | 0, 11, 1 | |
| THD, 1 Vpp, 10 kHz, calibrated (dBc) | at most -40 | -71.6 | | -65.5 | | met where run |
| THD, 1 Vpp, 50 kHz, trimmed code (dBc) | at most -50 (project) | -52.1 (s) | -50.6 | | -50.3 (n) | met where run |
| Smallest triode overdrive (V) | at least 0.45 (project) | 0.508 (s) | 0.782 | | 0.476 (n) | met where run |
| Output common mode with the 50 kHz tone, shift and drift (mV) | 10 and 1 (project) | 17.7, 5.4 (s) | 10.3, 1.9 | | 20.7, 3.1 (n) | missed, pending |
| Output noise, 100 Hz to 1 MHz (uV rms) | at most 150 | | | 118.7 | | met where run |
| Output noise at ff, 85 C, 100 Hz to 1 MHz (uV rms) | at most 150 (project) | | | | 128.65 (n) | met |
| DDOFA loop phase margin (deg) | at least 55 | 86.4 (s) | | 82.3 | 75.3 (n) | met |
| CMFB phase margin (deg) | at least 55 | 77.4 (s) | | 77.7 | 70.1 (n) | met |
| Servo loop phase margin (deg) | at least 55 (project) | 66.3 (s) | | 69.5 | 62.7 (n) | met |
| Start-up settling (us) | at most 20 | | | 19.65 | 12.75 (s) | met where run |
| Common-mode settling after the hold and after a 2 Vpp burst (us) | at most 150 (project) | | | 38.1, 198.4 | 43.6, 164.4 | burst missed, pending |
| Channel lift (mV) | within 4 (project) | -3.95 | -0.29 | -0.43 | -1.19 | met |
| f0 at -90 degrees, AC (kHz) | 95 to 105 (project) | 102.38 | 105.64 | 103.09 | 101.72 | missed at ss_cold, pending |
| f0 two-tone fit against -90 degrees (%) | -2 to 2 (project) | -0.74 | -1.89 | -2.66 | -0.01 | missed at ss_hot, pending |
| Model THD minus transistor THD (dB) | -3 to 3 | 1.25 | | | | met (model -70.4, transistors -71.6 dBc) |
| SAR bench failures, unknowns after reset | 0, 0 | 0, 0 | | | | met (3328 calibrations) |
| SAR flow: violations, setup and hold slack (ns) | 0, at least 0, at least 0 | 0, 993.1, 0.284 | | | | met (slow and fast Liberty, 5 % derate) |

Supply current, passband gain, comparator offset, the DDOFA's block rows, the blocker product and the untrimmed
offset were run on this circuit only in the CI run of a4c45de (figures above; the blocker product and the
untrimmed offset are still missed). The drawn core passes DRC, LVS and extraction with the redrawn R1 pair
(`signoff run signoff/core.toml` in the same CI run, SIGNOFF PASS). `make crossings` and
`make datasheet` were not rerun. The design of the DDOFA and its budget are in `doc/ddofa.md`, the pairs, the range
and the servo in `doc/pairs.md`, the layout in `doc/layout.md`, the model in `doc/model.md` and the calibration
logic with its flow in `doc/logic.md`.

## Getting started

```
make typ      # whole filter plus calibration at tt, 3.3 V, 27 C
make check    # pytest, then signoff run on each configuration in signoff/
make model    # the model at tt from its block benches, with its spectrum and amplitude sweep
make datasheet
```

`make thd CORNER=ss VDD=3.0 TEMP=-40` runs one bench at one corner (a process with no locked corner is an
error), `make gmid` remakes the gm/ID tables in `doc/gmid.md`, `make tune-step` prints the tuning string's half
step against its code step, and `make crossings` runs the crossing corners and the VDDA ramp outside CI.
`make datasheet` reruns the benches behind the curves of `doc/datasheet.md` (THD against amplitude and against
tone frequency among them) in `build/datasheet`, redraws them
and prints the figures it read. It assumes eight free cores; `DATASHEET_CORES=2` runs its commands one after
another on two.

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45
(with XSPICE and `vlnggen`), Verilator, Icarus Verilog and the SKY130 PDK under `$PDK_ROOT`. `signoff run`
judges every locked row of `signoff/ovarc.limits.toml` with the project's benches. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints.

## CI

`.ci/run` installs what the checks use, builds the d_cosim library, runs `make check` and prints the pending
list and its own run time. The clean-clone run of a4c45de (empty HOME) ended with exit 0: pytest 116 passed,
`signoff/core.toml` SIGNOFF PASS, `signoff/ovarc.toml` SIGNOFF OPEN (30 of 39 spec rows met, every failed row in
`signoff/pending`, faults 3 of 3 caught). It is not a CI pass: it took 7301 s on 8 cores, over the 7200 s that CI
allows. About 29 minutes of it went to `ac` at tt mismatch sample 1, whose operating point did not converge before
the bench's 40-minute time-out. That time-out is now 20 minutes (commit 85c71ee), which by estimate puts the same
run near 6100 s; 85c71ee has not been run through `.ci/run`. The logic stays only in `calib` and `typ`, which run with
`.options xtrtol=7`; the other whole-filter benches hold the code that a replica trim search finds. Run time by
bench in that run, summed over its runs (wall time of each run folder, eight runs sharing the eight cores):

| Bench | Runs | Minutes, all runs | Longest run (min) |
|---|---|---|---|
| calib (d_cosim) | 9 | 137.1 | 16.1 |
| thd (10 kHz) | 9 | 121.8 | 20.2 |
| ac | 9 | 125.9 | 40 (time-out) |
| blocker | 4 | 75.6 | 24.5 |
| noise | 4 | 64.6 | 31.5 |
| thd50 | 4 | 52.8 | 19.3 |
| loop | 4 | 38.7 | 9.9 |
| cm_recovery | 2 | 35.8 | 23.0 |
| comparator | 30 | 23.4 | 1.1 |
| typ (d_cosim) | 1 | 20.6 | 20.6 |
| model | 1 | 18.2 | 18.2 |
| offset | 10 | 14.4 | 1.5 |
| startup, ddofa_offset, spread, flow, passives, logic | 79 | 25.3 | 3.5 |

That is about 750 run-minutes, three and a half times the 219 of 99727bd. A whole-circuit run on the extracted core takes
about twice as long as on the schematic, mostly for the extracted DDOFA, and at ff_cold every operating point of
`noise` went through ngspice's transient fallback (`doc/notes.md`). The CI time stays listed as open.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE subcircuits (`tune.spice` is written by `tools/gen_tune.py`) |
| `rtl/` | the calibration SAR and its d_cosim wrapper |
| `layout/` | the drawn core's gdstk script and its picture script (see `doc/layout.md`) |
| `tb/` | ngspice testbenches, their post scripts and the SAR's SystemVerilog benches |
| `ovarc/` | measurement code (THD, f0 and Q, noise, gain, settling) and the model of errors and noise (`doc/model.md`) |
| `flow/` | the calibration logic's OpenROAD flow script, its constraints and report reader (`doc/logic.md`) |
| `tests/` | pytest cases, inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, model, logic, layout, design review, design notes and gm/ID tables |
