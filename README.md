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
DDOFA's output stage sets its tail through four-unit copies at four times the sinks' current, which keeps its
noise into the C nodes low (`doc/ddofa.md`). The figures below come from the clean-clone CI run of 785e081 (section
CI), with the DDOFA and the R1 pair extracted and every other cell schematic. `signoff/pending` lists every row
still unmet. A servo that reads the pins' average instead of the midpoint took the output common mode with the tone
under 1 mV at every corner, but its sense strings moved calibrated f0 at ff_cold to 102.53 kHz, out of the
project's window, so it is kept as a candidate (`doc/attempts/output_cm_shift_tone_1.md`).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| f0 after calibration (kHz) | 95 to 105 | 99.79 | 101.22 | 98.91 | 100.61 | met |
| f0, 5 mismatch samples at tt (kHz) | 95 to 105 | 98.38 to 100.86 | | | | met |
| f0 after calibration, window (kHz) | 97.5 to 102.5 (project) | 99.79 | 101.22 | 98.91 | 100.61 | met |
| Q after calibration | 0.6 to 0.85 | 0.672 | 0.705 | 0.719 | 0.657 | met |
| Q window | 0.67 to 0.74 (project) | 0.672 | 0.705 | 0.719 | 0.657 | missed at ff_cold, out of reach after three recorded attempts |
| Calibration cycles | at most 80 | 71 | 71 | 71 | 71 | met |
| range, code, half after calibration | | 1, 9, 0 | 0, 25, 0 | 1, 23, 0 | 0, 11, 1 | |
| THD, 1 Vpp, 10 kHz, calibrated (dBc) | at most -40 | -71.6 | -74.6 | -65.3 | -75.9 | met |
| THD, 5 mismatch samples at tt (dBc) | at most -40 | -73.1 to -69.9 | | | | met |
| THD, 1 Vpp, 50 kHz, trimmed code (dBc) | at most -50 (project) | -51.7 | -50.5 | -53.0 | -50.3 | met |
| Smallest triode overdrive (V) | at least 0.45 (project) | 0.507 | 0.782 | 0.837 | 0.476 | met |
| Output common mode with the 50 kHz tone, shift and drift (mV) | 10 and 1 (project) | 17.7, 5.39 | 10.3, 1.93 | 9.1, 3.12 | 20.7, 3.13 | missed, pending |
| Output noise, 100 Hz to 1 MHz (uV rms) | at most 150 | 105.3 | 84.5 | 102.0 | 109.1 | met |
| Output noise at ff, 85 C (uV rms) | at most 150 (project) | | | | 128.7 | met |
| DDOFA loop phase margin (deg) | at least 55 | 75.2 | 81.9 | 76.5 | 74.5 | met |
| CMFB phase margin (deg) | at least 55 | 75.8 | 68.2 | 79.3 | 70.8 | met |
| Servo loop phase margin (deg) | at least 55 (project) | 66.2 | 61.1 | 69.5 | 62.7 | met |
| Start-up settling (us) | at most 20 | 15.07 | 14.43 | 19.61 | 12.55 | met |
| Common-mode settling after the hold and after a 2 Vpp burst (us) | at most 150 (project) | | | 36.5, 197.2 | 43.6, 167.6 | burst missed, pending |
| Channel lift (mV) | within 4 (project) | -0.35 | -0.29 | -0.43 | -0.29 | met |
| Channel lift, 5 samples at tt, 3 sigma (mV) | within 4 (project) | -4.96 to 3.96 | | | | missed, pending |
| f0 at -90 degrees, AC (kHz) | 95 to 105 (project) | 101.69 | 105.76 | 101.59 | 101.86 | missed at ss_cold, pending |
| f0 two-tone fit against -90 degrees (%) | -2 to 2 (project) | -0.69 | -1.88 | -2.62 | 0.06 | missed at ss_hot, pending |
| Blocker product at 190 kHz (dBc) | at most -60 (project) | -23.6 | -25.3 | -27.7 | -23.5 | missed, pending |
| Supply current, both supplies (mA) | at most 1.4 | 0.577 | | | | met |
| Passband gain at 10 kHz (dB) | -0.5 to 0.5 | -0.028 | | | | met |
| Comparator offset sigma, 30 samples (mV) | at most 3 | 2.31 | | | | met |
| DDOFA offset sigma, 30 samples (mV) | at most 4 (project) | 3.67 | | 3.68 | | met |
| DDOFA output common-mode current (nA) | within 20 (project) | 0.11 | -2.35 | -1.78 | 2.17 | met |
| Untrimmed output offset, 10 samples at tt, 3 sigma (mV) | within 20 (project) | -22.8 to 24.3 | | | | missed, pending |
| f0 at the reset code 10000, range 0 (kHz) | printed | 76.6 | 82.5 | 56.0 | 111.8 | |
| Model THD minus transistor THD (dB) | -3 to 3 | 1.25 | | | | met (model -70.4, transistors -71.6 dBc) |
| Dynamic range on the model (dB) | at least 70 (stretch) | 75.6 | | | | met |
| SAR bench failures, unknowns after reset | 0, 0 | 0, 0 | | | | met |
| SAR flow: violations, setup and hold slack (ns) | 0, at least 0, at least 0 | 0, 992.6, 0.282 | | | | met (slow and fast Liberty, 5 % derate) |

The drawn core passes DRC, LVS and extraction (`signoff run signoff/core.toml` in the same CI run, SIGNOFF PASS).
`make crossings` and `make datasheet` were not rerun on this circuit, so the datasheet's curves are still the
second cut's. The design of the DDOFA and its budget are in `doc/ddofa.md`, the pairs, the range and the servo in
`doc/pairs.md`, the layout in `doc/layout.md`, the model in `doc/model.md` and the calibration logic with its flow
in `doc/logic.md`.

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
list and its own run time. The clean-clone run of 785e081 (empty HOME) ended with exit 0 after 2783 s on 8 cores:
pytest 116 passed, `signoff/core.toml` SIGNOFF PASS, `signoff/ovarc.toml` SIGNOFF OPEN (31 of 40 spec rows met,
every failed row in `signoff/pending`, faults 3 of 3 caught). The logic stays only in `calib` and `typ`, which run
with `.options xtrtol=7`; the other whole-filter benches hold the code that a replica trim search finds. Run time
by bench in that run, summed over its runs (wall time of each run folder, eight runs sharing the eight cores):

| Bench | Runs | Minutes, all runs | Longest run (min) |
|---|---|---|---|
| calib (d_cosim) | 9 | 62.3 | 7.3 |
| thd (10 kHz) | 9 | 52.9 | 6.6 |
| ac | 9 | 47.2 | 6.0 |
| blocker | 4 | 33.6 | 9.1 |
| noise | 5 | 32.1 | 7.5 |
| thd50 | 4 | 23.5 | 7.1 |
| loop | 4 | 17.2 | 4.6 |
| cm_recovery | 2 | 14.4 | 8.2 |
| comparator | 30 | 11.3 | 0.5 |
| typ (d_cosim) | 1 | 8.8 | 8.8 |
| model | 1 | 10.0 | 10.0 |
| offset, startup, spread, ddofa_offset, passives, flow, logic, reset | 89 | 20.1 | 1.8 |

That is about 340 run-minutes, under half of the 750 of the clean-clone run of a4c45de (7301 s), on a machine
that had nothing else to run; every `ac` run converged this time. The 30-minute aim is still missed.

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
