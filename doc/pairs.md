# Triode pairs, coarse range and common-mode servo

## Floating pairs

Each resistor of the biquad (R1, R2) and the replica's Rrep is one pair of triode channels from the + half's node
(p) to the − half's node (n), with the midpoint `mid` floating. The two sides are driven out of phase, so the
square-law terms of the two sides cancel in the one current that flows through both, and each half sees only
the odd part. With the midpoint on vcm, as in the second cut, each side carried its own square-law current as a
common-mode current, which moved each half's common mode with the signal and came back as third harmonic through
the triode's cross term (−38.7 dBc at 50 kHz and tt). The 50 kHz THD row (`thd50`) holds that case.

A floating pair gives the halves' common mode no path to vcm, so every pin has a resistor Rc of about 5.6 R
(res_high_po, W 0.35 µm, the kit's fixed-width model) to a node `cmr`. Rc is linear and shares the conductance
with the channel, so the output noise is that of the total resistance, and its share is taken up by the trim. A
switch holds each midpoint on vcm until about 20 µs after `ready`, so the common mode starts from a defined point.

| Part | R1 pair | R2 pair and Rrep |
|---|---|---|
| unit | nfet_g5v0d10v5 W 1 L 10, in an isolated p-well on vcm | same |
| main part, gates on vg | two stacks of three units a side | one stack of three a side |
| range part, gates on vgr | two stacks of four units a side | one stack of four a side |
| Rc, each pin to cmr | three 292 kΩ segments | six 292 kΩ segments |
| hold switch, mid to vcm | W 1 L 0.5 | same |

R1 is two R2 stacks in parallel, so Q = sqrt(R1/R2) holds in both range settings, and Rc of R1 is half that of R2
for the same reason.

## Coarse range

The overdrive that a channel needs for the target resistance is set by the corner, not by the string. With Rc's
share, whose corner runs against the capacitor's, a single W 1 L 10 pair with both parts on would need from about
0.28 V at ff_cold to 0.81 V at ss_hot, about three to one. At 0.28 V the triode's own third-order term is large and
the channel is sensitive to any common-mode shift. We therefore split every pair into a main part and a range part
of the same units. With the range part off (gates on vss) the channel conducts 1/(1 + 3/4) = 1/1.75 of its
conductance with both parts on, so fast and cold silicon calibrates on a higher overdrive.

The tuning string (`tools/gen_tune.py`) was regraded for the two settings. It now spans 0.36 to 0.90 V of overdrive
over its 31 steps at 3.0 % a step, so that code 31 leaves the half-step current source its headroom at 3.0 V and
85 °C (0.90 V at the top instead of 1.09 V, where the half step had shrunk to a quarter of a code at ss, 85 °C). With
the range code at 28 the decision puts ss_cold and ff_cold on the main part and tt and ss_hot on both parts. The
main part alone would need about code 25.5 (0.77 V) at ss_cold and about code 28 at tt, so tt sits on the
threshold, and its decision follows the replica's offset (see the table below). The string spans 2.5 to 1 and the range part is worth 1.75,
so the settings overlap by about 12 code steps (a ratio of 1.43), which covers the unchopped decision's replica
offset (about 2.4 % of f0 at 1σ) several times over.

The SAR decides `range` before its first pass with one comparison at code 28 with the range part off, and allows
one more cycle for vg to settle, since the range line has no capacitor of its own and charging it pulls vg down
(`doc/logic.md`). The trim search of the static benches (`tb/trim_search.ngs`) makes the same decision.

| Corner | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| range, code, half | 1, 9, 1 | 0, 26, 0 | 1, 24, 0 | 0, 12, 0 |
| smallest overdrive (V) | 0.508 | 0.782 | 0.837 | 0.476 |

The codes and overdrives come from `thd50` (`signoff sim`, one corner a run, this commit's circuit): ss_cold and ff_cold on
the extracted core, tt on the schematic, and ss_hot from the schematic run before the servos (its code and overdrive
do not depend on them). `calib` ends on the same settings, with code 25 at ss_cold and 11 with `half` at ff_cold.
In two of five mismatch samples at tt the unchopped range decision went to the main part alone and the passes ended
near the top of the string (codes 27 and 25 with `half`, f0 98.38 and 96.90 kHz), so the decision's margin at tt
is small; a chopped decision, four more cycles, is the remedy.

## Common-mode servo

Every DDOFA sends a few nA of DC output imbalance (Io+ + Io−) into its R node. With the midpoint floating it can
leave only through Rc, so it lifts the channel above vcm by that current times Rc, where the replica's channel,
whose pins sit on the reference taps, does not follow. Over 30 mismatch samples the second-cut DDOFA's imbalance
has a σ of 22.2 nA (`ddofa_offset` at tt, schematic), which is about 25 mV of lift on the R2 pair at 1σ. Without a
remedy, calibrated f0 at tt read 94.30 to 98.59 kHz over five mismatch samples, two under the specification's
95 kHz (`calib`, schematic, the floating pairs with Rc to vcm). Tightening the imbalance to the 2.8 nA at 3σ that
the lift budget needs would take about 500 times the area in the output stage's mirrors, so each filter pair gets
a servo instead (`cells/cmservo.spice`). The replica's Rrep keeps cmr on vcm.

The servo reads the midpoint with the gate of a PMOS pair in weak inversion (21 nA tail, W 20 L 20 for about
0.6 mV of threshold σ) and integrates the difference to vcm on 8 pF. A native NMOS follower drives cmr from the
integrator and carries the DDOFAs' current on a 0.3 µA sink. Cascodes on the pair's drains put both input devices
at the same drain voltage, which removed 3 mV of systematic offset. At signal frequencies cmr is the follower's
low impedance, so Rc behaves as a resistor to ground and the filter's response does not see the servo.

The servo has two start-up aids, both driven from the hold block (`cells/rpair_hold.spice`):

- While `hold` is high, a transmission gate presets the integrator to a diode copy of the follower with its source
  on vcm. At 21 nA into 8 pF the integrator alone would take about half a millisecond to rise from 0 V.
- While `boost` is high, 0.2 µA more tail current charges the pair's own nodes. `boost` falls about 6 µs before
  `hold`, from an inverter that trips higher on the same ramp, because the boost turning off upsets the pair for a
  few µs and moved cmr by 15 mV when both fell together.

| Figure | Value | Run (`signoff sim`, extracted core unless it says otherwise) |
|---|---|---|
| loop crossing, phase margin (R1, R2) | 4.3 and 3.9 kHz, 86.7° and 66.3° at tt; 2.9 and 2.6 kHz, 69.5° (R2) at ss_hot; 7.2 and 6.0 kHz, 62.7° (R2) at ff_cold | `loop` |
| channel lift, no mismatch | −3.95 mV at tt, −0.29 at ss_cold, −0.43 at ss_hot, −1.19 at ff_cold | `ac` |
| channel lift over mismatch at tt | 3.40, −0.93 and −1.98 mV in three samples; −5.0 to 3.5 mV (mean ± 3σ of five) on the schematic | `ac` |
| output common mode to 1 mV after the hold opens, and back to its level before a 2 Vpp burst at 100 kHz | 38.1 and 198.4 µs at ss_hot, 43.6 and 164.4 µs at ff_cold | `cm_recovery` |

The servo's integrator must cross well below the filter's own common-mode pole pair, near 20 kHz, so it settles
in tens of µs. We set the settling rows of `cm_recovery` at 150 µs from that: a step of 40 mV at a time constant
of about 30 µs reaches 1 mV in about 110 µs. The burst misses it, because 2 Vpp at f0 overruns the follower's
0.3 µA sink (cmr rose 0.92 V above vcm at ff_cold in a schematic run) and winds the integrator up.

## What the servo costs

With a full-scale tone running, the midpoint's average falls by about v²/(2(vg − vcm)), the pair's own even-order
term, and the servo follows it: it raises the pins' common mode by as much and settles on it over tens of µs. In
`thd50` the output common mode moved by 10.3 mV at ss_cold and 20.7 mV at ff_cold and was still drifting by 1.9 and
3.2 mV over the window, and the 50 kHz THD fell from −52.8 and −54.6 dBc (schematic, before the servos) to −50.6 and
−50.3 dBc (extracted core). Both common-mode rows stand in `signoff/pending`. The next step is a servo that reads the
pins' average rather than the midpoint, or one that freezes once the DDOFAs' imbalance has been taken out after
power-up. The first was built and run as a candidate (`doc/attempts/output_cm_shift_tone_1.md`): it took the shift
under 1 mV at every corner, but its long sense strings moved calibrated f0 at ff_cold out of the project's window.

The 514 s that `thd50` at tt took on the schematic with this servo, against 192 s with the first, simpler one, came
from a machine running many simulations at once: run again beside five others it took 256 s (`signoff sim`, schematic,
circuit of 998e510). On the extracted core
the same run takes about twice as long, mostly for the extracted DDOFA (`doc/notes.md`).
