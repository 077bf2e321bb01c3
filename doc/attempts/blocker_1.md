# Blocker product, attempt 1: class-AB output, first sizing

Change: the class-A output became a class-AB stage with one signal path (`doc/candidates/class_ab_ddofa.patch`): push
xpu and pull xpl drive the R node, ion gets copies of both through degenerated mirrors, a floating pair in each
folded branch sets the standing current of about 1 µA, and the compensation is 5 pF through 15 kΩ. Its drawn core
passed `signoff run signoff/core.toml` (SIGNOFF PASS).

Result (DDOFA and R1 pair extracted, the rest schematic, midpoints of the pairs on vcm, `signoff sim` of the
patch applied to 0098361): `blocker` at tt −30.17 dBc at code 16, against −32.86 dBc with the
class-A stage. `calib` at tt read 95.09 kHz with Q 0.802, and at ss_hot 87.23 kHz with Q 0.952, which breaks the
specification's f0 and Q rows, so the stage cannot be merged as it is.

Reason it missed: the compensation that gave the stage its phase margin lowered the integrators' crossings to
0.71 and 2.16 MHz at ss_hot (0.87 MHz on the drawn core's own loop bench at tt), so the loop gain at 200 kHz is
too low to linearise the stage, and the excess phase at f0 raises Q and pulls the two-tone f0 down. The peak
current at ss_hot (3.41 µA) is also under the 3.6 µA target. The next attempt needs the loop speed of the budget
(3.7 MHz at ss_hot) with the tails tracking the resistors, and compensation that holds ff_cold at 55°.
