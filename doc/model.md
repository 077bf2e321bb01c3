# Model of errors and noise

The model (`ovarc/model.py`) solves each half of the biquad on its own, about vcm, since the halves meet only in
the resistor pairs whose midpoints sit on vcm. Each half is four nodes (r1, bp, r2, lp) tied by the two DDOFA
relations and the two C node balances:

| Relation | Equation |
|---|---|
| DDOFA1 | r1 − bp = in − lp + e1 − I1/Gm(s) |
| DDOFA2 | r2 = bp + e2 − I2/Gm(s) |
| C1 node | s C1 bp = −(1 + ε) I1 − Go bp + d1 − s Q(bp) |
| C2 node | s C2 lp = −(1 + ε) I2 − Go lp + d2 − s Q(lp) |
| R nodes | Ik = gk(rk) + s Crk rk |

Here g(v) is the triode side's current polynomial, 1/Gm(s) = z0 + s z1 + s² z2 is the DDOFA's finite gain with its
pole and the lead of its compensation zero, ε the error of Io− against Io+, Go the C node pin's output conductance
and Q its nonlinear charge. The port error e holds the port A sweep's nonlinear terms in common mode and difference,
and d the C node current left over after Io− copies Io+, from the C node sweep. The linear terms sit in a 4 × 4
matrix at each harmonic, and the nonlinear ones are evaluated on the time grid and fed back until the waveforms
settle (harmonic balance). The + half uses the p side of each pair and the − half the n side, so a pair whose sides
differ shows up as even-order distortion in the differential output.

The output record is 8 whole periods of the 10 kHz tone on 65,536 points, and the THD comes from
`ovarc/measure.py` over a rectangular window, as for the transistor benches. Each half's lp is clipped at the
edges of the blocks' working range, where the slope of a block's error against the swept voltage reaches 0.1. The
full scale is the amplitude at which the THD reaches −40 dBc, and the dynamic range is the full-scale sine (rms,
differential) over the model's integrated output noise from 100 Hz to 1 MHz.

Noise enters at the same points as the errors: 4kT·g1 for each triode side (the kit reads its triode devices low,
so the thermal figure is taken from the fitted conductance), the DDOFA's port noise in e, and its C node current
noise beyond the copy of Io+ in d. The halves are independent, so their powers add.

## Block decks

The `model` bench (`tb/model_bench.py`, `make model`) first runs tb/thd.sp's whole-circuit THD deck with vg
saved, then runs the block decks at the vg that calibration left on the line. Every block comes from the same
netlist as the thd bench, so the DDOFA and the R1 pair are the extracted layout and the rest is schematic.

| Deck | Block and connection | Gives |
|---|---|---|
| `tb/model_passives.sp` | both pairs, p at vcm + x and n at vcm − x; C1 and C2 at 10 kHz | g(v) of each side, C1, C2 |
| `tb/model_ddofa_port.sp` | DDOFA in the integrator-1 connection, R1 side on the R node, C node held on vcm | e against port A common mode (±0.6 V) and difference (±80 mV), 1/Gm(s), Cr1 |
| `tb/model_ddofa_output.sp` | DDOFA in the integrator-2 connection, R2 side on the R node, C node swept | d and e against the C node (±0.6 V) and Io+, Go, ε, Cr2, Q from a 10 kHz transient |
| `tb/model_ddofa_noise.sp` | integrator-2 connection into a noiseless 281 kΩ | port noise and C node current noise |

The passives deck is also the `passives` bench, whose rows hold each pair's two sides within ±0.5 % of each other.

## Results at tt

From `make model`, which runs `signoff sim signoff/ovarc.toml model --corner tt` (calibrated code 14 with `half`,
vg 2.3056 V, 9.8 minutes on one core, of which 7.3 are the whole-circuit run). The same target draws
`doc/model_spectrum.png` and `doc/model_sweep.png` with `tools/plot_model.py` and writes `build/model/sweep.csv`
(amplitude_dbfs, thd_dbc and the tag of the run) for the datasheet.

| Figure | Model | Transistors |
|---|---|---|
| THD, 1 Vpp at 10 kHz | −73.9 dBc | −75.7 dBc (extracted core) |
| HD2 of each output alone | −49.1 dBc | −49.1 dBc |
| Integrated output noise | 126.3 µV | 125.5 µV (`noise` bench) |
| Full scale at −40 dBc | 1.79 Vpp differential | not simulated |
| Dynamic range | 74.0 dB | not simulated |

| Parameter | Value |
|---|---|
| R1, R2 per side | 137.3 kΩ, 274.7 kΩ |
| Triode g2/g1, g3/g1 (both pairs) | −1.467 /V, 0.44 /V² |
| C1, C2 | 7.53 pF, 8.07 pF, plus 8 fF of wiring and the 0.5 pF load on C2 |
| R node capacitance | 112 fF (R1), 90 fF (R2) |
| DDOFA 1/Gm(s) | 54 Ω at DC, pole at 0.69 kHz, z2/z1 = −55 ns |
| Port A, e against vc·vd and vc²·vd | −0.035 /V, −0.0087 /V² |
| C node, Go and ε | 6.6 nS, 0.18 % |
| C node leftover at 0.25 V, square and cube terms | 0.69 nA, −0.43 nA |
| C node pin capacitance | 33.7 fF (AC), 33.4 fF (transient), −11.9 fF/V and 130 fF/V² |
| Working range of lp | −0.42 V to beyond +0.6 V, set by the C node sweep at the low end |

![Model spectrum at tt](model_spectrum.png)

![Model amplitude sweep at tt](model_sweep.png)

The sweep is THD alone, so it falls with the square of the amplitude well below the noise floor. Its top end is
the clip at −0.42 V on each lp, where the output stage of DDOFA2 runs out of headroom.
## What sets the THD

At 1 Vpp the third harmonic of each output dominates. We switched the model's nonlinear terms on one at a time to
find where it comes from. Each entry is the third harmonic of one half's lp alone.

| Source | HD3 of lp | Phase |
|---|---|---|
| R2 pair's square law, through the common-mode second harmonic | 49.7 µV | 117° |
| DDOFA2's C node current against the lp swing | 54.2 µV | −130° |
| C node pin's nonlinear capacitance | 8.7 µV | −40° |
| Port A error (common mode and difference) | 5.6 µV (−93 dBc) | −43° |
| R1 pair | 0.01 µV | |

Note that port A's common-mode swing, which carries the whole ±0.25 V of its half, moves the error only through
the product with the small port difference, because a pair with equal gates steers no differential current at any
common mode. The two large terms come from the R2 pair, whose square-law current is common mode but returns
through the loop as a second harmonic on lp and bp and mixes back into a differential third harmonic, and from the
output stage's headroom on lp. They sit about 110° apart and partly cancel, so the sum (49.7 µV, −73.9 dBc) is
sensitive to the phase of either. Adding the output pin's charge from the 10 kHz transient moved the model from
−73.0 to −73.9 dBc.

## Planted fault

`tests/faults/rpair_r2_side_length.patch` draws the n side of the R2 pair at L 12 µm instead of 14 µm. The
`passives` bench reads −15.4 to −15.6 % of balance at the four corners, against ±0.5 %. The replica's Rrep is the
same cell, so calibration moves too. One `model` run at tt on a patched copy read:

| Figure | Healthy | Fault |
|---|---|---|
| Calibrated code | 14 with `half` | 12 |
| THD, model | −73.9 dBc | −62.8 dBc |
| THD, transistors | −75.7 dBc | −63.1 dBc |
| thd_delta_db | +1.7 dB | +0.2 dB |
| Dynamic range | 74.0 dB | 73.8 dB |
