# 50 kHz THD, attempt 3: pin resistors of about 5 R, units at L 17

Change: attempt 2 moved calibrated f0 at ff_cold to 93.50 kHz (Q 0.640, code 1 with half), because each DDOFA
sends a few nA of DC into its R node, which with floating midpoints reaches vcm only through the pin resistors
(about 20 R). The filter's channels then sat 5.9 mV (R1) and 11.7 mV (R2) above vcm at ff_cold, while the
replica's channel stays centred on its taps, so the replica picked a code about 5 % low for the filter. The pin
resistors became about 5.2 R (R1 three units, R2 six) and the triode units L 17, to take up a shunt that grows
from 5 to 16 % of the conductance.

Result (DDOFA and R1 pair extracted, the rest schematic, `signoff sim` one corner each): `thd50` at tt −52.95 dBc
(code 15 with half); `calib` at ff_cold 96.40 kHz, Q 0.661, code 0 with half; at tt 98.26 kHz, Q 0.694; at ss_cold
99.72 kHz, Q 0.712; the trim search at ss_hot code 26 with half, f0 at −90° 100.83 and by the two-tone fit
97.36 kHz. The lift came from measured node voltages of an AC run at ff_cold; the DDOFA's DC output current was
inferred from it, not measured.

Reason it is not merged: ff_cold calibrates on the bottom code, so it has no room left for mismatch or a lower
overdrive, and calib at ss_hot, thd50 at the other corners, noise (the pin resistors add their own), the drawn R1
pair at L 17 and the core's loop row were not run. The 50 kHz figure at ff_cold (−43.0 dBc in attempt 2, the
triode's own third-order term at 0.30 V of overdrive) was not rerun. A common-mode reference for the filter's
channels that the replica sees too, or a DDOFA whose DC output currents balance, is the next step.
