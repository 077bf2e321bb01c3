# Q design window, attempt 3: C1 against C2 at 0.88

Change: the 50 kOhm zero resistors of attempt 2 are kept, and C1 is set to 0.88 of C2 (capc1 7.52 pF against
capc2 with its 0.5 pF load), which lowers Q by about 6 % at every corner.

Result (`calib` at tt, ss_cold, ss_hot and ff_cold, DDOFA and R1 pair extracted): Q 0.697, 0.711, 0.743 and 0.658.
This is the adopted design. The spread over the corners (0.085) is wider than the 0.07 of the window, so no
ratio of C1 to C2 can put every corner inside it, and ff_cold and ss_hot stay outside.
