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

The four R2 units run as horizontal strips, all with their channel in the same direction and vcm on the left,
in the order xa1, xb1, xb2, xa2 from the bottom, so both halves share one centroid. A dummy strip with gate,
source and drain on vcm sits above and below. The strips sit in one isolated p-well, tied to vcm by its own tap
ring, inside the deep n-well, whose n-well ring and tap go to vdda. A substrate ring on vss surrounds it. vg, p
and n leave on met2 to the top and bottom edges.

The schematic no longer carries the well capacitors or the wire loads. Magic extracts them from the drawn wells at 0.12 fF/um2,
which gives less than the old estimates:

| Junction | Estimate (removed) | Extracted |
|---|---|---|
| isolated p-well to deep n-well (vcm to vdda) | 50 fF | 42.3 fF |
| deep n-well to substrate (vdda to vss) | 70 fF | 55.9 fF |

## ddofa

The DDOFA is drawn as seven bands stacked from the bottom, each with a wiring channel above it:

| Band | Contents |
|---|---|
| resistors | every res_high_po, in even numbers of segments of at most 50 um joined through li, so both ends come out on top; the two compensation MIMs sit over them |
| outputs | output sinks, their copies, the followers' sinks and the bias mirrors, body on vss |
| sinks | folding sinks, keep-alive sinks, CMFB pairs and tails, the bias diode |
| isolated | xfa, xca, xn1, xnc, xcb and xfb, each in a p-well island on its own source, the islands in one deep n-well |
| pair_b | xm4 and xm3 as one diffusion, ABBA, between dummies, in the n-well on sb; xpoa and xpra beside it |
| pair_a | xm1 and xm2 the same way in the n-well on sa; xprb and xpob beside it |
| loads | every PMOS with its body on vdda |

The two input pairs are stacked with the same x, so the devices on a (xm1 and xm4) and on b (xm2 and xm3) share
one centroid, as do the two devices of each pair. Every pin leaves upward on met1 to a met2 track of its net in
the channel above. A net that appears in more than one channel, and every port, gets a met3 spine placed near
the middle of its pins. The ports are labelled on their spines at the top edge. The output-stage PMOS each sit
in an n-well on their own source. The MIMs reach their spines (za, zb and vss) on met4 straps that run out right
of the resistors.

Splitting a resistor adds one head per segment, about 0.9 kOhm each at W 0.35 um, so the extracted resistors
read up to about 2 % above the schematic (xrpbc, ten segments). LVS merges the segments and compares the summed length.

## Results

From `signoff run signoff/core.toml` (extracted layout unless marked):

| Check | rpair_r1 | ddofa |
|---|---|---|
| DRC, KLayout deck and Magic full rules | clean | clean |
| LVS | 4 devices, 6 ports match | 71 devices, 9 ports match |
| Area | 530 um2 | 26,586 um2 |
| Extracted wiring capacitance | 114.5 fF | 1556 fF |

The core row runs `tb/core.sp`: DDOFA1 in the integrator-1 connection with C1 as four MIM units, its R1 pair
trimmed to 141 kOhm on a second rpair_r1, and the - half's R1 node held at vcm through 1 kOhm. The row asks for
the specification's 55 deg.

| Corner | Phase margin, extracted | Phase margin, schematic | Crossing, extracted | DC port tracking error, extracted |
|---|---|---|---|---|
| tt | 101.4 deg | 103.1 deg | 1.56 MHz | -0.43 mV |
| ss_cold | 107.4 deg | 108.5 deg | 1.53 MHz | -0.69 mV |
| ff_cold | 100.5 deg | 102.5 deg | 2.16 MHz | -0.51 mV |

The margin is above 90 deg because the loop sees R1 in series with C1, whose zero adds phase near the crossing.
Note that the loop is sensitive to the wiring on a and b (41 and 42 fF extracted) and on sa and sb (61 and
63 fF, the pair wells included). The bands are ordered so that the folding sinks, the cascodes and the input
pairs sit next to each other, which keeps those nets short.
