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

RESULTS_TABLE

## Getting started

```
make typ      # whole filter plus calibration at tt, 3.3 V, 27 C
make check    # pytest, then signoff run on each configuration in signoff/
```

`make thd CORNER=ss VDD=3.0 TEMP=-40` runs one bench at one corner (a process with no locked corner is an
error), `make gmid` remakes the gm/ID tables in `doc/gmid.md`, and `make crossings` runs the crossing corners
and the VDDA ramp outside CI.

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45
(with XSPICE and `vlnggen`), Verilator, Icarus Verilog and the SKY130 PDK under `$PDK_ROOT`. `signoff run`
judges every locked row of `signoff/ovarc.limits.toml` with the project's benches. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE subcircuits (`tune.spice` is written by `tools/gen_tune.py`) |
| `rtl/` | the calibration SAR and its d_cosim wrapper |
| `tb/` | ngspice testbenches, their post scripts and the SAR's SystemVerilog benches |
| `ovarc/` | measurement code (THD, f0 and Q, noise, gain, settling) |
| `tests/` | pytest cases, inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and gm/ID tables |
