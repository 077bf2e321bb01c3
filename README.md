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

Figures from the schematic (no layout is drawn yet), from `signoff run signoff/ovarc.toml` on the commit that
added them (signoff's `spec/table.md`), with the noise row from `signoff sim signoff/ovarc.toml noise` after the
noise bench was mended. Worst is the worst corner or sample; mismatch rows are five fixed-seed samples at tt.

| Row | Limit | Worst | Where | Range over the runs | Status |
|---|---|---|---|---|---|
| f0 after calibration (kHz) | 95 to 105 | 94.17 | ss_hot | 94.17 to 104.91 | missed |
| f0 after calibration, mismatch (kHz) | 95 to 105 | 108.43 | tt sample 4 | 93.82 to 108.43 | missed |
| Q after calibration | 0.6 to 0.85 | 0.868 | ss_hot | 0.704 to 0.868 | missed |
| THD, 1 Vpp, 10 kHz, calibrated (dBc) | at most -40 | -36.12 | ff_cold | -54.90 to -36.12 | missed |
| THD, mismatch (dBc) | at most -40 | -22.67 | tt sample 3 | -52.70 to -22.67 | missed |
| Output noise, 100 Hz to 1 MHz (uV rms) | at most 150 | 155.2 | ss_hot | 102.8 to 155.2 | missed |
| DDOFA loop phase margin (deg) | at least 55 | 63.5 | ff_cold | 63.5 to 81.4 | met |
| CMFB phase margin (deg) | at least 55 | 103.1 | ff_cold | 103.1 to 138.4 | met |
| Calibration cycles | at most 80 | 66 | tt | 66 | met |
| Supply current at tt (mA) | at most 1.4 | 1.045 | tt | 1.045 | met |
| Passband gain at 10 kHz, tt (dB) | -0.5 to 0.5 | 0.002 | tt | 0.002 | met |
| Comparator offset sigma (mV) | at most 3 | 2.31 | tt, 30 samples | 2.31 | met |
| Start-up settling (us) | at most 20 | 20.19 | ss_hot | 14.55 to 20.19 | missed |
| SAR bench failures, reset unknowns | 0 | 0, 0 | RTL | 0 | met |
| Model THD agreement, OpenROAD flow | | | | | not built yet |

At tt the calibration settles on code 16 in both passes and the filter reads f0 98.80 kHz with Q 0.765
(`calib` bench). Every unmet row stands in `signoff/pending` with its best figure and reason, so the run ends
SIGNOFF OPEN.

![Calibration at tt](doc/calib_tt.png)

## Getting started

```
make typ      # whole filter plus calibration at tt, 3.3 V, 27 C
make check    # pytest, then signoff run on each configuration in signoff/
```

`make thd CORNER=ss VDD=3.0 TEMP=-40` runs one bench at one corner (a process with no locked corner is an
error), `make gmid` remakes the gm/ID tables in `doc/gmid.md`, `make tune-step` prints the tuning string's half
step against its code step, and `make crossings` runs the crossing corners and the VDDA ramp outside CI.

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45
(with XSPICE and `vlnggen`), Verilator, Icarus Verilog and the SKY130 PDK under `$PDK_ROOT`. `signoff run`
judges every locked row of `signoff/ovarc.limits.toml` with the project's benches. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints.

## CI

`.ci/run` installs what the checks use, builds the d_cosim library, runs `make check` and prints the pending
list and its own run time. The whole-circuit benches dominate: the sign-off run took 32.5 minutes on 8 cores
(244 CPU minutes, mostly the nine THD and nine calibration transients), so on a 2-core machine it would need
about two hours, beyond CI's limit. Shortening the THD run is listed with the other open work.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE subcircuits (`tune.spice` is written by `tools/gen_tune.py`) |
| `rtl/` | the calibration SAR and its d_cosim wrapper |
| `layout/` | the drawn core's gdstk script and its picture script (see `doc/layout.md`) |
| `tb/` | ngspice testbenches, their post scripts and the SAR's SystemVerilog benches |
| `ovarc/` | measurement code (THD, f0 and Q, noise, gain, settling) |
| `tests/` | pytest cases, inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and gm/ID tables |
