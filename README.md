# OVARC

OVARC is a self-tuning second-order anti-aliasing low-pass filter for the ADC input of a mixed-signal
microcontroller on SKY130. Its corner is 100 kHz with Q 0.707, and it takes a 1 Vpp differential input around
a 1.0 V common mode. The filter is a pseudo-differential DDOFA MOS-C biquad on g5v0d10v5 devices, running from
VDDA 3.0 to 3.6 V. At power-up a replica integrator measures the MOS-C time constant against the 1 MHz bench
clock, a StrongARM comparator reads it, and a SystemVerilog SAR on sky130_fd_sc_hd (VDDD 1.62 to 1.98 V) sets the
gate voltage of every triode resistor through a 5-bit res_high_po string.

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

The DDOFA and the R1 pair are drawn (`layout/core.py`) and every whole-circuit row below runs on their extracted
netlist, with the rest of the circuit as schematic. Every figure comes from the sign-off run of `.ci/run` on a
clean clone of commit 99727bd (`signoff run signoff/ovarc.toml`, 31 rows, 1884 s on 8 cores). It met every row of
the specification, the five-sample mismatch rows at tt included, and ended SIGNOFF OPEN on the rows in
`signoff/pending`. The model row compares the Python model with its own whole-circuit run at tt, and the flow rows
come from the routed SAR. The rows marked "project" are the project's own targets of the third cut, which
`signoff/pending` lists with their best figures.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| f0 after calibration (kHz) | 95 to 105 | 98.08 | 99.40 | 95.28 | 97.98 | met |
| f0, 5 mismatch samples at tt (kHz) | 95 to 105 | 97.33 to 101.51 | | | | met |
| Q after calibration | 0.6 to 0.85 | 0.697 | 0.711 | 0.743 | 0.658 | met |
| THD, 1 Vpp, 10 kHz, calibrated (dBc) | at most -40 | -75.7 | -75.8 | -65.9 | -66.4 | met |
| THD, 5 mismatch samples at tt (dBc) | at most -40 | -75.9 to -73.6 | | | | met |
| Output noise, 100 Hz to 1 MHz (uV rms) | at most 150 | 126.1 | 98.5 | 119.7 | 132.1 | met |
| DDOFA loop phase margin (deg) | at least 55 | 78.3 | 75.5 | 83.7 | 67.7 | met |
| CMFB phase margin (deg) | at least 55 | 75.6 | 65.8 | 78.1 | 69.6 | met |
| Start-up settling (us) | at most 20 | 11.9 | 11.2 | 13.1 | 11.6 | met |
| Calibration cycles | at most 80 | 66 | 66 | 66 | 66 | met |
| Supply current (mA) | at most 1.4 | 0.505 | | | | met |
| Passband gain at 10 kHz (dB) | -0.5 to 0.5 | -0.027 | | | | met |
| Comparator offset sigma, 30 samples (mV) | at most 3 | 2.31 | | | | met |
| Model THD minus transistor THD (dB) | -3 to 3 | 1.55 | | | | met (model -74.2, transistors -75.7 dBc) |
| Dynamic range, model (dB) | at least 70 (stretch) | 74.1 | | | | met |
| SAR bench failures, unknowns after reset | 0, 0 | 0, 0 | | | | met |
| SAR flow: violations, setup and hold slack (ns) | 0, at least 0, at least 0 | 0, 993.5, 0.290 | | | | met (slow and fast Liberty, 5 % derate) |
| f0 at -90 degrees, AC (kHz) | 95 to 105 (project) | 99.9 | 104.3 | 100.3 | 98.7 | met |
| DDOFA Io-/Io+ sigma, 30 samples (%) | at most 0.3 (project) | 0.004 | | 0.011 | | met |
| DDOFA Io+ + Io- (nA) | -20 to 20 (project) | 0.01 | -2.54 | -1.95 | 2.19 | met |
| THD, 1 Vpp, 50 kHz, trimmed code (dBc) | at most -50 (project) | -39.2 | -35.8 | -48.3 | -28.0 | missed, pending |
| Blocker product at 190 kHz (dBc) | at most -60 (project) | -32.9 | -28.4 | -29.2 | -33.0 | missed, pending |
| f0 two-tone fit against -90 degrees (%) | -2 to 2 (project) | -1.82 | -2.28 | -3.68 | -0.39 | missed, pending |
| f0 after calibration, window (kHz) | 97.5 to 102.5 (project) | 98.08 | 99.40 | 95.28 | 97.98 | missed at ss_hot, pending |
| Untrimmed output offset, 10 samples (mV) | 3 sigma within 20 (project) | -35.4 to 39.5 | | | | missed, pending |
| DDOFA offset sigma, 30 samples (mV) | at most 4 (project) | 4.25 | | 4.31 | | missed, pending |
| Q window (project) | 0.67 to 0.74 | 0.697 | 0.711 | 0.743 | 0.658 | missed, out of reach after three attempts |

The drawn core passes DRC, LVS and extraction (`signoff run signoff/core.toml`, SIGNOFF PASS) and its loop row.
Outside CI, `make crossings` (run on a3fa4dc, whose circuit this commit keeps) met f0 at ss_hot with res low (98.34 kHz) and at ff, 3.0 V, 85 C (97.65 kHz); its f0
mismatch samples at ss_hot and ff_cold read 94.77 to 101.92 kHz, one ss_hot sample 0.23 kHz under the limit. The
1 ms VDDA ramp (`make ramp-1ms`) calibrated after ready at 2.898 V and read 100.26 kHz. The design of the DDOFA
and its budget are in `doc/ddofa.md`, the layout in `doc/layout.md`, the model in `doc/model.md` and the
calibration logic with its flow in `doc/logic.md`. The third cut's class-AB DDOFA and floating
resistor pairs did not land; they are kept as patches in `doc/candidates/`, and `doc/ddofa.md` gives their figures.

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
list and its own run time. The clean-clone run of 99727bd took 1884 s on 8 cores, of which 1798 s went to the
whole project's `signoff run`, just over the 30 minutes that CI aims at. The logic stays only in `calib` and
`typ`, which run with `.options xtrtol=7`; the other whole-filter benches hold the code that a replica trim search
finds. Run time by bench in that run, summed over its runs (wall time of each run folder, eight runs sharing the
eight cores):

| Bench | Runs | Minutes, all runs | Longest run (min) |
|---|---|---|---|
| calib (d_cosim) | 9 | 67.1 | 7.8 |
| thd (10 kHz) | 9 | 40.4 | 4.9 |
| blocker | 4 | 24.2 | 6.4 |
| noise | 4 | 15.6 | 4.3 |
| thd50 | 4 | 14.0 | 3.8 |
| ac | 4 | 9.8 | 3.0 |
| loop | 4 | 9.6 | 2.9 |
| comparator | 30 | 9.5 | 0.4 |
| typ (d_cosim) | 1 | 8.5 | 8.5 |
| offset | 10 | 5.6 | 0.7 |
| model | 1 | 5.1 | 5.1 |
| startup | 4 | 3.7 | 1.0 |
| ddofa_offset, spread, flow, logic, passives | 75 | 4.2 | 1.5 |

That is about 219 run-minutes, so a 2-core machine would need close to two hours. The CI time stays listed as
open.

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
