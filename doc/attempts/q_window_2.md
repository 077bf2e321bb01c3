# Q design window, attempt 2: C1 equal to C2, 50 kOhm zero resistors

Change: as attempt 1, with the zero resistors raised to 50 kOhm to move the compensation zero down and
take back some of the loops' excess phase.

Result (`calib` at the four corners, DDOFA and R1 pair extracted): Q 0.712 to 0.795. The excess phase of the
loops barely moved, so Q stayed high at every corner and the window 0.67 to 0.74 is still missed.
