* Triode resistor pairs of the biquad and replica, isolated p-well on vcm over deep n-well on vdda

.subckt rpair_r1 p n mid vg vgr vcm cmr hold vdda vss
* R1 pair: two R2 stacks in parallel a side, so Q = sqrt(R1/R2) = 0.707 in both range settings
* One channel from p to n through the floating midpoint: the square-law terms of the two sides cancel in the one
* current, and mid carries no current once the hold is released. Every unit is W 1 L 10. The main part (gates on
* vg) is a stack of three units a side, the range part (gates on vgr) a stack of four, so turning the range part
* off divides the channel's conductance by 1 + 3/4 = 1.75.

* p side, main part
xpa1 p vg pa1 vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; stack of three, 141 kOhm with Rc and the range part at vg 2.30 V (tt)
xpa2 pa1 vg pa2 vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; unit
xpa3 pa2 vg mid vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; unit
xpb1 p vg pb1 vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; second stack for twice the R2 width
xpb2 pb1 vg pb2 vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; unit
xpb3 pb2 vg mid vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; unit

* p side, range part
xpc1 p vgr pc1 vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; stack of four, 3/4 of the main part's conductance
xpc2 pc1 vgr pc2 vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; unit
xpc3 pc2 vgr pc3 vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; unit
xpc4 pc3 vgr mid vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; unit
xpd1 p vgr pd1 vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; second stack
xpd2 pd1 vgr pd2 vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; unit
xpd3 pd2 vgr pd3 vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; unit
xpd4 pd3 vgr mid vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; unit

* n side, main part, driven out of phase to the p side
xna1 mid vg na1 vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; matched to xpa3
xna2 na1 vg na2 vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; unit
xna3 na2 vg n vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; unit
xnb1 mid vg nb1 vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; second stack
xnb2 nb1 vg nb2 vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; unit
xnb3 nb2 vg n vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; unit

* n side, range part
xnc1 mid vgr nc1 vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; matched to xpc4
xnc2 nc1 vgr nc2 vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; unit
xnc3 nc2 vgr nc3 vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; unit
xnc4 nc3 vgr n vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; unit
xnd1 mid vgr nd1 vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; second stack
xnd2 nd1 vgr nd2 vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; unit
xnd3 nd2 vgr nd3 vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; unit
xnd4 nd3 vgr n vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; unit

* Rc from each pin to cmr, about 5 R1, in 292 kOhm segments
* With the midpoint floating the pair gives the halves' common mode no path, so Rc does. Each DDOFA's DC output
* imbalance flows through Rc alone, so in the filter cmr is driven by a servo that holds mid on vcm (cmservo),
* and in the replica, whose pins sit on the reference taps, cmr is vcm. Rc's linear shunt is part of R1 and of
* the trim.
xcp1 p cp1 vss sky130_fd_pr__res_high_po_0p35 l=262 ; 292 kOhm, the fixed-width model that the extraction reads
xcp2 cp1 cp2 vss sky130_fd_pr__res_high_po_0p35 l=262 ; segment
xcp3 cp2 cmr vss sky130_fd_pr__res_high_po_0p35 l=262 ; segment
xcn1 n cn1 vss sky130_fd_pr__res_high_po_0p35 l=262 ; matched to xcp1
xcn2 cn1 cn2 vss sky130_fd_pr__res_high_po_0p35 l=262 ; segment
xcn3 cn2 cmr vss sky130_fd_pr__res_high_po_0p35 l=262 ; segment

* start-up hold, in the pair's p-well with its body on vcm so it has no body effect at 1 V
xhold mid hold vcm vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 10 kOhm on, far below R1
* drawn in layout/core.py: the well junctions and wire loads come from the extraction
.ends rpair_r1

.subckt rpair_r2 p n mid vg vgr vcm cmr hold vdda vss
* R2 pair, also the replica's Rrep: one stack of each part a side, the same units as R1

* p side
xpa1 p vg pa1 vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; main stack of three, 281 kOhm with Rc and the range part at vg 2.30 V (tt)
xpa2 pa1 vg pa2 vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; unit
xpa3 pa2 vg mid vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; unit
xpc1 p vgr pc1 vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; range stack of four
xpc2 pc1 vgr pc2 vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; unit
xpc3 pc2 vgr pc3 vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; unit
xpc4 pc3 vgr mid vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; unit

* n side
xna1 mid vg na1 vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; matched to xpa3
xna2 na1 vg na2 vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; unit
xna3 na2 vg n vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; unit
xnc1 mid vgr nc1 vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; matched to xpc4
xnc2 nc1 vgr nc2 vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; unit
xnc3 nc2 vgr nc3 vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; unit
xnc4 nc3 vgr n vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; unit

* Rc to cmr, about 5 R2, twice R1's, so both pairs are shunted in one ratio and Q holds
xcp1 p cp1 vss sky130_fd_pr__res_high_po_0p35 l=262 ; 292 kOhm segment, six a pin
xcp2 cp1 cp2 vss sky130_fd_pr__res_high_po_0p35 l=262 ; segment
xcp3 cp2 cp3 vss sky130_fd_pr__res_high_po_0p35 l=262 ; segment
xcp4 cp3 cp4 vss sky130_fd_pr__res_high_po_0p35 l=262 ; segment
xcp5 cp4 cp5 vss sky130_fd_pr__res_high_po_0p35 l=262 ; segment
xcp6 cp5 cmr vss sky130_fd_pr__res_high_po_0p35 l=262 ; segment
xcn1 n cn1 vss sky130_fd_pr__res_high_po_0p35 l=262 ; matched to xcp1
xcn2 cn1 cn2 vss sky130_fd_pr__res_high_po_0p35 l=262 ; segment
xcn3 cn2 cn3 vss sky130_fd_pr__res_high_po_0p35 l=262 ; segment
xcn4 cn3 cn4 vss sky130_fd_pr__res_high_po_0p35 l=262 ; segment
xcn5 cn4 cn5 vss sky130_fd_pr__res_high_po_0p35 l=262 ; segment
xcn6 cn5 cmr vss sky130_fd_pr__res_high_po_0p35 l=262 ; segment

* start-up hold
xhold mid hold vcm vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 10 kOhm on, far below R2

* well junctions as their capacitance, since the kit's parasitic well diodes stall the transient
cwell vcm vdda 80f ; isolated p-well to deep n-well, 250 um2
cdnw vdda vss 110f ; deep n-well to substrate, 380 um2
* wire-load estimates: the stacks' gates and the long Rc runs
cwp p vss 6f
cwn n vss 6f
cwm mid vss 4f
cwg vg vss 5f
cwr vgr vss 5f
.ends rpair_r2
