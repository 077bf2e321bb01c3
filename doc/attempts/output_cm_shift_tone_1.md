# Output common mode with a tone, attempt 1: the servo reads the pins' average

Change (`doc/candidates/servo_sense.patch`, branch i16-sense): each filter pair gets two matched sense resistors
from its pins to a common node (`cells/cmsense.spice`), and the servo's input gate reads that node instead of the
floating midpoint. The replica's Rrep carries the same resistors, so the shunt that they add across the pins is in
the replica too. The servo's preset current flows only while `hold` is high, and the model takes the sense
conductance and reads the pins' average (a test checks both on a synthetic pair).

Three sizings were run, each with `signoff sim`, one bench and one corner a run, extracted core, on a machine
running up to ten runs at once:

| Sizing | Share of a pin's conductance | Result |
|---|---|---|
| res_xhigh_po, 3.9 MΩ a side on R2 (1.95 on R1) | 7 % | output common mode with 1 Vpp at 50 kHz −0.67 mV (tt), −0.96 mV (ss_cold), −0.96 mV (ff_cold), drift 0.10 to 0.23 mV; 50 kHz THD −53.7, −52.4, −54.3 dBc; but ff_cold trimmed 2.5 codes lower, to 0.445 V of overdrive |
| res_xhigh_po, 7.8 MΩ a side on R2 | 3.5 % | servo margin 59.8° at ff_cold; calib at ff_cold 101.24 kHz, Q 0.656; but three of five runs with operating points at the cold corners stopped on "out of range for ^" from a sense segment of the replica (`doc/notes.md`) |
| res_high_po, 8.3 MΩ a side on R2 (4.15 on R1), sixteen and eight 520 kΩ segments | 3.3 % | table below |

The last sizing, on this circuit:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| output common mode with the tone, shift and drift (mV) | −0.68, 0.08 | −0.97, 0.21 | −0.16, −1.11 | −0.86, 0.12 |
| 50 kHz THD (dBc), smallest overdrive (V) | −53.9, 0.489 | −52.6, 0.758 | −53.6, 0.813 | −54.7, 0.452 |
| common mode after the hold, after a 2 Vpp burst (µs) | | | 24.5, 159.7 | 45.0, 116.5 |
| servo loop margin | | | | 58.6° |
| calib f0 (kHz), Q | | | | 102.53, 0.643 |
| f0 at −90°, `ac` at the trim-search code (kHz) | 102.81 | 107.27 | | |
| channel lift, nominal and over five mismatch samples at tt (mV) | −0.35; −13.7 to 4.7 | −0.29 | | |

Against the first servo, which read the midpoint, the shift with the tone fell from 10 to 21 mV to under 1 mV at
every corner, the 50 kHz THD gained 2 to 4 dB, and the burst settling at ff_cold came within its 150 µs (164.4 µs
before).

Reasons it is not merged:

- Calibrated f0 at ff_cold rose from 100.30 to 102.53 kHz, over the project's window of 102.5 kHz, and Q fell from
  0.659 to 0.643. The res_high_po strings are 8.4 mm long a side on R2, so they carry about 0.3 pF to the substrate
  each, and at f0 their admittance has an imaginary part of the order of their conductance, which the filter's
  pins see and the replica, integrating a DC reference, does not. The 2 kΩ/sq poly has a fifth of the
  capacitance (101.24 kHz at ff_cold) but its model does not converge reliably.
- The lift over five mismatch samples at tt read −13.2 and −13.7 mV (R1, R2) in sample 1 and 4.4 and 4.7 mV in
  sample 2, against 3.40 and −0.93 mV for the first servo in the same samples. The cause was not found; the lift
  is now the servo's own offset and the sense resistors' mismatch against the pins' DC difference, and neither
  should reach 13 mV, so a servo driven out of its range in that sample is suspected and was not checked.
- At ss_hot the drift over the window is −1.11 mV, over its 1 mV: the slowest servo still settles from the tone's
  start.
- Not run with the last sizing: calib at tt, ss_cold and ss_hot and over mismatch, `thd` at 10 kHz, `noise`,
  `blocker`, `startup`, `typ`, the model. Runs of the earlier sizings: `typ` at tt 0.508 mA and −0.03 dB,
  `startup` at ss_hot 19.03 µs, `blocker` at ss_hot −27.8 dBc, the model at tt 1.33 dB from the transistors'
  THD, 74.0 dB of dynamic range.

Next: a sense network with less capacitance per ohm that the simulator handles (the 2 kΩ/sq poly behind a
series element that keeps the first Newton steps bounded, or shorter strings with the Rc share lowered to keep the
total), and the lift over mismatch explained before the merge.
