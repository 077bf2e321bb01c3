# Model of errors and noise

The model (`ovarc/model.py`) solves the two halves of the biquad together. They meet in the triode pairs: each pair
(R1 and R2) is one channel from its p pin on the + half to its n pin on the − half through a floating midpoint, so
one current flows through both sides, and each pin has a resistor Rc to cmr, the far end that the pair's
common-mode servo (`cells/cmservo.spice`) drives to hold the midpoint on vcm. Rc is the halves' only
common-mode path. The unknowns are the four nodes of each half (r1, bp, r2, lp) and the two cmr nodes, tied by the
DDOFA relations, the C node balances and the cmr balances:

| Relation | Equation |
|---|---|
| DDOFA1 | r1 − bp = in − lp + e1 − I1/Gm(s) |
| DDOFA2 | r2 = bp + e2 − I2/Gm(s) |
| C1 node | s C1 bp = −(1 + ε) I1 − Go bp + d1 − s Q(bp) |
| C2 node | s C2 lp = −(1 + ε) I2 − Go lp + d2 − s Q(lp) |
| R nodes | Ik = current into the pair's pin + s Crk rk |
| cmr node | Rc currents from both pins = Yo(s) cmr − Yt(s) mid |

Here 1/Gm(s) = z0 + s z1 + s² z2 is the DDOFA's finite gain with its pole and the lead of its compensation zero,
ε the error of Io− against Io+, Go the C node pin's output conductance and Q its nonlinear charge. The port error e
holds the port A sweep's nonlinear terms in common mode and difference and the DDOFA's offset, and d the C node
current left over after Io− copies Io+, with its DC part. The DC terms are kept because a DC common-mode current
into a pin can only leave through Rc, where it would lift the channel if the servo did not move cmr.

The linear terms sit in a 10 × 10 matrix at each harmonic, and the nonlinear ones are evaluated on the time grid
and fed back until the waveforms settle (harmonic balance). The output record is 8 whole periods of the 10 kHz
tone on 65,536 points, and the THD comes from `ovarc/measure.py` over a rectangular window, as for the transistor
benches. Each half's lp is clipped at the edges of the blocks' working range, where the slope of a block's error
against the swept voltage reaches 0.1. The full scale is the amplitude at which the THD reaches −40 dBc, and the
dynamic range is the full-scale sine (rms, differential) over the model's integrated output noise from 100 Hz to
1 MHz.

## Triode pairs

The current from a side's pin (a) to the midpoint (b), both about vcm, is taken as
(a − b) · H(a + b, (a − b)²), which is the general form for a channel whose two ends can be swapped. H is a
polynomial whose term (a + b)^i (a − b)^2j is of order 1 + i + 2j in the voltages, so the even orders are exactly
the terms with odd i. At every time point the model finds the midpoint at which the two sides' currents into it
cancel (Newton's method), and the pin currents are the side currents plus Rc's.

An example shows what the floating midpoint does. Take two matched sides with a square law, so that each carries
g (a − b) + k (a² − b²), and drive p to x and n to −x. The midpoint moves to the root of k m² + g m = k x², and
the one channel current is then exactly g x. The square law moves the midpoint and never reaches the pins. It does
reach them once the pins share a common mode c, as a current of about 2 k c x, and a 2f common mode on the pins
therefore mixes the signal into a third harmonic. With the midpoint held on vcm, as in the second cut, each side's
square law was instead a common-mode current k x² of its own.

In the differential mode each pin sees the series conductance of the two sides, gp gn/(gp + gn), plus Rc, so that
a matched pair reads 1/(g + 1/Rc) a pin. The servo is linear in the model. Its transadmittance Yt(s) from the
midpoint to the current it drives into cmr, and its output admittance Yo(s), are read from an AC run and
interpolated at each harmonic. Below the lowest point of that run, and at DC, the lowest point stands in, which has
a large enough gain that the servo holds the midpoint on vcm.

## Noise

Noise enters at the same points as the errors, and every source is taken as independent of the others:

- 4kT·g of each side of each pair (the kit reads its triode devices low, so the thermal figure comes from the
  fitted conductance). A side's source splits between the two pins as the other side's share of the series
  conductance, so a matched pair gives 4kT·g/2 between its pins.
- 4kT/Rc of each Rc, between its pin and cmr.
- the DDOFA's port noise in e and its C node current noise beyond the copy of Io+ in d, for each of the four DDOFAs.

The servo's own noise is left out. It reaches cmr, which the differential output only sees through a mismatch of the
two Rc.

## Block decks

The `model` bench (`tb/model_bench.py`, `make model`) first runs tb/thd.sp's whole-circuit THD deck in its own
folder, with vg and the biquad's nodes saved, and reads the trim result (code, half and range) with `post.trim_result`.
It then runs the block decks at the vg that calibration left on the line, with the range line vgr on vg or on vss as
the trim search decided. Every block comes from the same netlist as the thd bench, so the DDOFA and the R1 pair are
the extracted layout and the rest is schematic.

| Deck | Block and connection | Gives |
|---|---|---|
| `tb/model_passives.sp` | both pairs with midpoints floating and Rc on vcm, p at vcm + c + x and n at vcm + c − x for x over ±0.4 V and c over ±0.15 V, the midpoint read; c alone over ±0.4 V; C1 and C2 at 10 kHz | H of each side, Rc of each pin, C1, C2 |
| `tb/model_ddofa_port.sp` | DDOFA in the integrator-1 connection, R1 pair on the R node, C node held on vcm | e against port A common mode (±0.6 V) and difference (±80 mV), 1/Gm(s), Cr1 |
| `tb/model_ddofa_output.sp` | DDOFA in the integrator-2 connection, R2 pair on the R node, C node swept | d and e against the C node (±0.6 V) and Io+, Go, ε, Cr2, Q from a 10 kHz transient |
| `tb/model_ddofa_noise.sp` | integrator-2 connection into a noiseless 281 kΩ; the servo with its loop closed at DC alone and cmr shorted by 1 F | port noise and C node current noise; Yt(s) and Yo(s) from 1 Hz to 10 MHz |

Rc comes from the common-mode sweep, where the channel carries nothing and each pin's current is its Rc's. The
sides are then fitted to what the pins take beyond Rc, and the bench refuses a record in which that current does not
cancel between the two pins to 1 %, since it would mean the midpoint leaks. The servo sits in the noise deck because
its loop turns every point of a DC sweep into a gmin-stepping search.

The passives deck is also the `passives` bench, whose rows hold each pair's two sides within ±0.5 % of each other.
It reads the balance on copies of the pairs with the hold switch on, which puts the midpoints on vcm, because a
floating midpoint carries one current through both sides and would hide the mismatch. Run alone, it trims vg so that
an R2 pair reads 281 kΩ a pin, from the difference of the two pin currents during a slow gate ramp. The ramp couples
the same current into both pins, and reading one pin alone left the pair at 243 kΩ.

## Results at tt

From `signoff sim signoff/ovarc.toml model --corner tt --out build/model_helper`, run on commit c2f52fb with the
files of this change (calibrated code 9 with `half` and the range part on, vg 2.3118 V, 21 minutes on one core while
other simulations shared the machine). The transistor figures come from that run's whole-circuit deck on the
extracted core (DDOFA and R1 pair drawn, the rest schematic). The transistors' noise is from the `noise` bench run
the same way on commit f96bf61, whose servo differs only in its start-up parts. The plots below were drawn from the
model run with `tools/plot_model.py`. `make model` runs the same bench into build/model, draws the plots and writes
`build/model/sweep.csv` (amplitude_dbfs, thd_dbc and the tag of the run) for the datasheet.

| Figure | Model | Transistors |
|---|---|---|
| THD, 1 Vpp at 10 kHz | −70.4 dBc | −71.6 dBc |
| thd_delta_db | +1.2 dB | |
| HD3, 1 Vpp at 10 kHz | 151 µV at 175° | 130 µV at 179° |
| HD2, 1 Vpp at 10 kHz | −253 dBc | −102 dBc |
| 20 kHz common mode on lp, r2 and r1 | 784, 485 and 499 µV | 670, 344 and 394 µV |
| DC common mode on r2 under the tone | 1.0 mV | 0.67 mV |
| Integrated output noise, 100 Hz to 1 MHz | 125.4 µV | 125.4 µV (`noise` bench) |
| Full scale at −40 dBc | 1.80 Vpp differential | not simulated |
| Dynamic range | 74.1 dB | not simulated |

The phases are those of the third harmonic against the fundamental's own. The model reads the common mode 15 to
40 % high, which is most of why its THD is 1.2 dB above the transistors'. The transistors' second harmonic comes
from some asymmetry of the drawn cells, which the model, fitted on one DDOFA and on pairs with equal sides, does not
have.

| Parameter | Value |
|---|---|
| R1, R2 a pin (channel and Rc) | 137.8 kΩ, 274.1 kΩ |
| R1, R2 side | 166.0 kΩ, 332.1 kΩ |
| Rc of R1, R2 | 811 kΩ (5.9 R1), 1570 kΩ (5.7 R2) |
| Side k2 and k3 with the midpoint on vcm (both pairs) | −1.458 /V, 0.170 /V² |
| Servo at 20 kHz, Yt and Yo | 1.82 µS at 74°, 9.48 µS |
| C1, C2 | 7.53 pF, 8.07 pF, plus 8 fF of wiring and the 0.5 pF load on C2 |
| R node capacitance | 292 fF (R1), 189 fF (R2) |
| DDOFA 1/Gm(s) | 54 Ω at DC, pole at 0.69 kHz, z2/z1 = −55 ns |
| DDOFA offset and DC output current | −2.4 µV, 0.013 nA |
| Port A, e against vc·vd and vc²·vd | −0.035 /V, −0.0087 /V² |
| C node, Go and ε | 6.6 nS, 0.18 % |
| C node leftover at 0.25 V, square and cube terms | 0.69 nA, −0.43 nA |
| C node pin capacitance | 33.7 fF (AC), 33.4 fF (transient), −11.9 fF/V and 130 fF/V² |
| Working range of lp | −0.42 V to beyond +0.6 V, set by the C node sweep at the low end |

The DDOFA's DC output current at tt without mismatch is small, so the common-mode lift under the tone comes from the
output stage's square term, which the tone rectifies into about 0.3 nA into each C2 node.

![Model spectrum at tt](model_spectrum.png)

![Model amplitude sweep at tt](model_sweep.png)

The sweep is THD alone, so it falls with the square of the amplitude well below the noise floor. Its top end is
the clip at −0.42 V on each lp, where the output stage of DDOFA2 runs out of headroom.

## What sets the THD

We removed parts of the model's nonlinearity one group at a time. Each entry is the THD at 1 Vpp of the same model
run with that group made linear (the bench prints them as `thd10_*_dbc` and `thd50_*_dbc`).

| Variant | 10 kHz | 50 kHz |
|---|---|---|
| Full model | −70.4 dBc | −60.6 dBc |
| DDOFAs linear | −91.8 dBc | −63.8 dBc |
| DDOFA port linear | −69.7 dBc | −63.4 dBc |
| DDOFA output stage (C node) linear | −84.7 dBc | −61.0 dBc |
| Triode pairs linear | −72.8 dBc | −78.1 dBc |
| Triode pairs' even orders removed | −72.7 dBc | −65.0 dBc |
| Triode pairs' odd orders removed | −70.4 dBc | −68.2 dBc |
| R1 pair's even orders removed | −70.5 dBc | −61.5 dBc |
| R2 pair's even orders removed | −72.6 dBc | −63.7 dBc |

At 10 kHz the output stage of the DDOFAs sets the THD. Its C node current against the lp swing gives 109 µV of
third harmonic on its own, and with the pairs linear and the ports linear it still reads −73 dBc. The pairs add to
it but make almost nothing alone (13 µV), because the R2 pair's square law only mixes the 2f common mode that the
output stage's even-order current puts on the nodes (485 µV on r2) into the signal. That adds about 60 µV within
30° of the output stage's own term (the bench prints each term alone as `hd3_*_uv` and `hd3_*_deg`). At 50 kHz the
pairs set it: made linear, the THD falls by 17 dB, with both their even and their odd orders taking part, while a
linear DDOFA gains 3 dB.

### Floating midpoints against midpoints on vcm

In the second cut, with the midpoints on vcm and no Rc, the thd bench read −75.73 dBc at tt, and the first floating
version (Rc of about 21 R to vcm) read −70.70 dBc. The model explains most of that step with the split above. With
the midpoints on vcm each side's square law makes a common-mode current of its own, and that current's mixing gives a
third harmonic of 105 µV at 53°, which partly cancels the output stage's 109 µV at 174°, so the sum is 99 µV. With
the midpoints floating that cancelling term is gone, since the channel carries the square law to neither pin, and the
square law only adds the mixing of the output stage's own common mode, within 30° of it. So floating the
midpoints trades a cancellation for an addition, and Rc itself does not distort: the R2 pair's square law is not a
common-mode current into Rc any more.

The transistors confirm this on one circuit. A thd bench run on a copy of commit 13511b1 (Rc on vcm, no servo) with
the biquad's hold pins tied high, which holds both midpoints on vcm through the 10 kΩ switch and leaves Rc in
place, read −75.11 dBc against −71.57 dBc with the midpoints floating. The model of the same two circuits, from
the blocks of the c2f52fb run with the servo taken out, reads −74.2 and −70.7 dBc (`thd10_held_dbc`,
`thd10_rc_on_vcm_dbc`), the same 3.5 dB step. The model does not reproduce
the first floating version's −70.70 dBc with a 21 R Rc: redrawn at the same resistance a pin, the present pairs
read −72.5 dBc (`thd10_rc21_dbc`), because the larger Rc puts less 2f common mode on r2. The other differences of
that version (its units at L 15 and no range part) are not in the model. The servo moves the model's THD by 0.4 dB
and the transistors' by less than 0.1 dB (13511b1 against c2f52fb).

## Planted fault

`tests/faults/rpair_r2_side_length.patch` draws the n side's main stack of the R2 pair at L 8.5 µm instead of
10 µm. The `passives` bench at tt on a patched copy of commit c2f52fb reads −7.83 % of balance against ±0.5 %. The
replica's Rrep is the same cell, so calibration moves too. One `model` run at tt on the same patched copy read:

| Figure | Healthy | Fault |
|---|---|---|
| Calibrated code | 9 with `half`, range part on | 26 with `half`, range part off |
| vg | 2.312 V | 2.635 V |
| THD, model | −70.4 dBc | −69.8 dBc |
| THD, transistors | −71.6 dBc | −71.2 dBc |
| thd_delta_db | +1.2 dB | +1.4 dB |
| HD2, model | −253 dBc | −74.9 dBc |
| HD2, transistors | −102 dBc | −76.3 dBc |
| Dynamic range | 74.1 dB | 73.9 dB |

The fault barely moves the THD. The search turns the range part off and trims to a higher vg, where the sides'
square law is weaker (k2 of −0.87 /V against −1.46 /V). It shows instead as a second harmonic, which the model and the transistors
put within 1.5 dB of each other. The unequal sides give the midpoint a share of the signal, the servo answers it
with a common mode at the tone's frequency on cmr and so on the R2 pins, and the R2 pair's square law mixes that
with the signal into a second harmonic. Without the servo the fault gives almost none: a `model` run on a patched
copy of commit 13511b1 read −116.5 dBc of HD2 in the model and −114.5 dBc in the transistors.
