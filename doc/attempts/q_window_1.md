# Q design window, attempt 1: C1 equal to C2, 30 kOhm zero resistors

Change: C1 and C2 equal, with the DDOFA's 1.5 pF compensation capacitor to vss through a 30 kOhm res_high_po zero
resistor (xrza, xrzb).

Result (`calib` at tt, ss_cold, ss_hot and ff_cold, DDOFA and R1 pair extracted): Q 0.709 to 0.790. The
specification's 0.6 to 0.85 is met, and the project's window 0.67 to 0.74 is missed at the high end.

Reason it missed: the DDOFA loops' excess phase raises Q by 0.05 to 0.08 above sqrt(R1/R2) = 0.707, and by
different amounts at each corner.
