# Drawn core

The drawn core is DDOFA1 of the + half (`ddofa`) with its R1 pair (`rpair_r1`). Both cells are written by
`layout/core.py` with gdstk, which reads every W, L and resistor size from `cells/ddofa.spice` and
`cells/rpair.spice`, so a resize only needs `make layout` again. Placement and wiring are written by hand in the
script. `make pex` extracts both cells through `signoff extract signoff/core.toml` into `build/extracted/`.
Neither the GDS nor the extraction is kept in git.

![Drawn core](core_layout.png)

The picture is generated from the GDS by `layout/plot.py` (`make doc/core_layout.png`): `ddofa` on the left,
`rpair_r1` on the right.

## rpair_r1

The pair is one channel from p to n through the floating midpoint mid. Each side has two main stacks of three
units with their gates on vg and two range stacks of four units on vgr, all units of one size (W 1 L 10 at
present). Each stack is drawn as one row of fingers in a single diffusion, so the inner
nodes of a stack (pa1, pa2 and so on) are shared diffusion between neighbouring gates and need no strap. Every row
has its pin (p or n) on the left and mid on the right, so every channel runs along x and the p and n stacks are
drawn alike. The rows are right-aligned: a three-unit row sits under the right three fingers of a four-unit row,
so the gates of all rows line up and mid is one column.

The eight rows are stacked between two dummy rows, from the bottom:

| Row | Stack | Side | Part |
|---|---|---|---|
| 1 | xpa1 to xpa3 | p | main (vg) |
| 2 | xnc1 to xnc4 | n | range (vgr) |
| 3 | xna1 to xna3 | n | main |
| 4 | xpc1 to xpc4 | p | range |
| 5 | xpd1 to xpd4 | p | range |
| 6 | xnb1 to xnb3 | n | main |
| 7 | xnd1 to xnd4 | n | range |
| 8 | xpb1 to xpb3 | p | main |

Rows 5 to 8 repeat rows 1 to 4 mirrored about the middle of the array, so each of the four groups (p main, p
range, n main, n range) has one stack at the same distance above the middle as its other stack is below it. The
p and n sides therefore share one centroid at the middle of the array, and so do the main and range parts, which
alternate from row to row except at the centre, where the two p range rows meet. Across the rows the two sides
use the same finger positions, because every row is aligned on mid. A linear gradient in either direction shifts
both sides alike, which is what the pair's balance needs.

The dummy rows at the top and bottom have four fingers, with gate, source and drain tied in li and taken in met1
to the p-well ring (vcm). The hold switch xhold sits right of the mid column, level with the middle of the array,
inside the same p-well, so its body is vcm, and its source runs to the p-well ring in met1. The triode units, the
dummies and the hold switch share one isolated p-well, tied to vcm by its own tap ring, inside the deep n-well,
whose n-well ring and tap go to vdda.

The pin columns leave to the left on met1 stubs to two met2 lines, p and n, which run up to the top edge side by
side, so that both pins see nearly the same wiring. mid is a met1 bar over the right column of every row, with a
stub to the hold switch. It leaves from the bar's top end on a met2 line to the top edge, where the common-mode
servo outside the cell reads it with a MOS gate. The gates of a row are joined by an li head above its fingers,
with one pad over the fingers that every row has, and vg and vgr are met2 lines 1 um apart from the lowest row to
the top edge.

The six Rc segments (xcp1 to xcp3 and xcn1 to xcn3) lie on the substrate below the well. Each segment is drawn as
equal straight pieces side by side, joined in li at alternate ends. The script chooses the number of pieces so
that the two chains fill the width of the well with an even number of pieces a chain, which puts both chain ends
at the top. At 262 um a segment this gives ten pieces of 26.2 um. The p chain lies left of the middle with
its p end next to the middle and its cmr end outside, and the n chain is its mirror image. p and n reach their
chain ends on met2 tracks under the well. The two cmr ends are joined by one met1 run that goes down both sides
of the resistors and across below them, and cmr leaves from the middle of that run on met2 through the bottom
edge. Drawn on met2 between the tracks and the resistors, the run lay along the n track only, and its extraction
gave 1.8 fF from n to cmr against 0.1 fF from p. Round the resistors it couples to neither pin, so both chains and
both pins stay matched. A substrate ring on vss surrounds the well and the resistors.

Note that every piece has its own two contact heads, 590 Ohm each in the kit's model, so a segment of ten pieces
extracts at 303 kOhm against 292.6 kOhm in the schematic (3.6 % more). LVS merges the pieces and compares the
summed length. The trim absorbs the difference, because its target is the resistance of a half with Rc included.

| Pin | Layer | Place |
|---|---|---|
| p, n, mid, vg, vgr, hold | met2 | top edge |
| cmr | met2 | bottom edge, middle |
| vcm | met1 | p-well ring, left side |
| vdda | met1 | n-well ring, left side |
| vss | met1 | substrate ring, left side |

The schematic carries no well or wire capacitors. Magic extracts them from the drawing:

| Capacitance | Extracted |
|---|---|
| isolated p-well to deep n-well (vcm to vdda) | 158.4 fF |
| deep n-well to substrate (vdda to vss) | 183.4 fF |
| p, all wiring | 9.6 fF |
| n, all wiring | 10.1 fF |
| p to n, included in both | 3.2 fF |
| mid, bar and line | 3.6 fF |
| cmr, run and line (11.9 fF of it to vss) | 13.5 fF |
| vg, heads and line | 37.9 fF |
| vgr, heads and line | 45.0 fF |
| hold | 1.7 fF |
| whole cell | 476.2 fF |

## ddofa

The DDOFA is drawn as seven bands stacked from the bottom, each with a wiring channel above it:

| Band | Contents |
|---|---|
| resistors | every res_high_po, in even numbers of segments of at most 50 um joined through li, so both ends come out on top; the two compensation MIMs sit over them |
| outputs | output sinks, their copies, the followers' sinks and the bias mirrors, body on vss |
| sinks | folding sinks, keep-alive sinks, CMFB pairs and tails, the bias diode |
| isolated | xfa, xca, xn1, xnc, xcb and xfb, each in a p-well island on its own source, the islands in one deep n-well |
| pair_b | xm4 and xm3 as one diffusion, ABBA, between dummies, in the n-well on sb; xpoa and the four units of its copy (xpraa to xprad) beside it |
| pair_a | xm1 and xm2 the same way in the n-well on sa; the four units of xpob's copy (xprba to xprbd) and xpob beside it |
| loads | every PMOS with its body on vdda |

The two input pairs are stacked with the same x, so the devices on a (xm1 and xm4) and on b (xm2 and xm3) share one
centroid, as do the two devices of each pair. The output-stage tail xtp sits between the four units of the diode
that it copies, two on each side, and its resistor between theirs, so tail and diode share a centroid too. Every
pin leaves upward on met1 to a met2 track of its net in the channel above. A net that appears in more than one
channel, and every port, gets a met3 spine placed near the middle of its pins. The ports are labelled on their
spines at the top edge. The output-stage PMOS each sit in an n-well on their own source. The MIMs reach their
spines (za, zb and vss) on met4 straps that run out right of the resistors.

Splitting a resistor adds one head per segment, about 0.9 kOhm each at W 0.35 um, so the extracted resistors
read up to about 2 % above the schematic (xrpbc, ten segments). LVS merges the segments and compares the summed length.

## Results

From `signoff run signoff/core.toml` on the circuit of 785e081 (extracted layout unless marked):

| Check | rpair_r1 | ddofa |
|---|---|---|
| DRC, KLayout deck and Magic full rules | clean | clean |
| LVS | 35 devices, 10 ports match | 89 devices, 9 ports match |
| Area | 3530 um2 (54.8 by 64.4 um) | 41,078 um2 |
| Extracted wiring capacitance | 476.2 fF | 2211 fF |

The core row runs `tb/core.sp`: DDOFA1 in the integrator-1 connection with C1 as four MIM units, its R1 pair with
the range part on (vgr on vg), cmr on vcm as in the replica and the hold released, trimmed to 141 kOhm a half
(channel and Rc together) on a second rpair_r1, and the - half's R1 node held at vcm through 1 kOhm. The row asks for the specification's 55 deg.
The schematic column comes from `signoff sim signoff/core.toml core --schematic`.

| Corner | Trimmed vg, extracted | Phase margin, extracted | Phase margin, schematic | Crossing, extracted | DC port tracking error, extracted |
|---|---|---|---|---|---|
| tt | 2.299 V | 82.7 deg | 87.8 deg | 1.91 MHz | -0.42 mV |
| ss_cold | 2.283 V | 91.5 deg | 96.5 deg | 2.05 MHz | -0.67 mV |
| ff_cold | 2.182 V | 79.5 deg | 84.0 deg | 2.25 MHz | -0.53 mV |

The margin is high because the loop sees R1 in series with C1, whose zero adds phase near the crossing. Note that
the loop is sensitive to the wiring on a and b (46 and 42 fF extracted) and on sa and sb (63 and 64 fF, the pair
wells included). The bands are ordered so that the folding sinks, the cascodes and the input pairs sit next to
each other, which keeps those nets short.
