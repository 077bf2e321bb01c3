# 50 kHz THD, attempt 1: floating midpoints, a resistor from each midpoint to vcm

Change: each R1, R2 and Rrep pair became one channel between the halves' nodes with its midpoint floating, tied
to vcm through about 10.4 R of res_high_po and held on vcm by an NMOS switch until about 20 µs after `ready`.

Result (`thd50`, code from the trim search, DDOFA and R1 pair extracted, the rest schematic): −48.22 dBc at tt
(h3 sets it), output common mode shifted 22.8 mV with the tone running. The midpoints on vcm gave −38.7 dBc.

Reason it missed: the resistor holds the midpoint's average on vcm, so the pair's even-order current lifts the
band-pass common mode (27 mV) and the triode's cross term makes odd products of it again. Scratch runs with ideal
stand-ins (not committed) put the DDOFAs alone at −54.9 dBc and the pairs alone at −56.9 dBc, and the R2 pair with
the DDOFAs at −48.8 dBc.
