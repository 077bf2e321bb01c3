# 50 kHz THD, attempt 2: a resistor from each pin to vcm, units at L 15

Change: the midpoints float fully apart from the start-up switch, and each pin of a pair has about 21 R of
res_high_po to vcm (`cells/rpair_cm.spice`), so the pair carries no common-mode current. The resistors shunt R by
about 5 %. With L 14 units the trim search at ff_cold ended at code 0 (−41.58 dBc at ff_cold, −51.14 at tt), so
the units went to L 15.

Result (`thd50`, DDOFA and R1 pair extracted, the rest schematic): −51.95 dBc at tt (code 15), −52.81 at ss_hot
(code 25 with half), −43.00 at ff_cold (code 2). The output common mode moves 2.2 to 5.7 mV with the tone and does
not drift. ss_cold and the other rows at the other corners were not run in this attempt.

Reason it missed at ff_cold: the triode's own third-order term at the smallest overdrive (0.30 V). The R2 pair's
fitted k3 is 0.44/V² at ff_cold against 0.12/V² at tt, and the pairs alone (ideal DDOFAs, scratch) read
−48.6 dBc there. Longer units would gain about 1.5 dB at most, because ss_hot already sits at code 25 of 31.
Raising the overdrive at ff_cold needs the tuning string's range, or more DDOFA loop gain near 150 kHz, which the
class-AB stage brings.
The 10 kHz THD in the model bench's own whole-circuit run read −70.70 dBc at tt, against −75.73 dBc with the
midpoints on vcm; its cause was not looked into.
