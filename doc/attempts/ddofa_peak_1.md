# DDOFA peak output current, attempt 1: class-AB output

Change: the class-AB stage of `doc/candidates/class_ab_ddofa.patch`, first as written ( push and pull W 20 L 2 and
W 2 L 8 on 100 and 130 kΩ) and then sized for headroom, as in the patch ( push W 8 L 8 on 65 kΩ at gm/ID 9, pull L 10
on 100 kΩ, copy cascodes four times wider, the CMFB weighted three to one toward oa).

Result (`ddofa_peak`, schematic, `signoff sim --samples 0`): the first read 3.91 µA at tt; the sized stage read 5.11 µA at
tt, 4.28 at ss_cold, 3.41 at ss_hot and 6.49 at ff_cold. An intermediate sizing with only the compensation changed
read 1.21 µA at ss_cold (the pull drove oa onto a) and 3.40 µA at ss_hot.

Reason it missed: at ss_hot the pull copy into ion is the limit (ion in 3.41 µA, iop in 3.80 µA); its cascode runs
out of room at 85 °C with the resistors at their high end. Less pull degeneration, or a cascode bias for xclc that
follows iop, are the next steps. The second cut's class-A stage gave 1.8 µA.
