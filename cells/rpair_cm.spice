* Common-mode paths of the triode pairs, and their start-up hold

.subckt rpair_cm_r1 p n mid vcm hold vss
* Rc of about 21 R1 from each pin of the pair to vcm, in 294 kOhm units
* The pair's midpoint floats, so the pair carries no common-mode current and its square-law term stays in the
* channel. Rc sets the halves' common mode and shunts R1 by a linear 5 %, which the trim search takes up.
xrp1 p p1 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrp2 p1 p2 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrp3 p2 p3 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrp4 p3 p4 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrp5 p4 p5 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrp6 p5 p6 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrp7 p6 p7 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrp8 p7 p8 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrp9 p8 p9 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrp10 p9 vcm vss sky130_fd_pr__res_high_po w=0.35 l=300
xrn1 n n1 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrn2 n1 n2 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrn3 n2 n3 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrn4 n3 n4 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrn5 n4 n5 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrn6 n5 n6 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrn7 n6 n7 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrn8 n7 n8 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrn9 n8 n9 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrn10 n9 vcm vss sky130_fd_pr__res_high_po w=0.35 l=300

* start-up hold, in the pair's p-well with its body on vcm so it has no body effect at 1 V
xsw mid hold vcm vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 10 kOhm on, far below R1

* wire-load estimates
cwp p vss 2f
cwn n vss 2f
cwm mid vss 1f
cwh hold vss 2f
.ends rpair_cm_r1

.subckt rpair_cm_r2 p n mid vcm hold vss
* Rc of about 21 R2, twice R1's, so both pairs are shunted in the same ratio and Q holds
xrp1 p p1 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrp2 p1 p2 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrp3 p2 p3 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrp4 p3 p4 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrp5 p4 p5 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrp6 p5 p6 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrp7 p6 p7 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrp8 p7 p8 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrp9 p8 p9 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrp10 p9 p10 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrp11 p10 p11 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrp12 p11 p12 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrp13 p12 p13 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrp14 p13 p14 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrp15 p14 p15 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrp16 p15 p16 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrp17 p16 p17 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrp18 p17 p18 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrp19 p18 p19 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrp20 p19 vcm vss sky130_fd_pr__res_high_po w=0.35 l=300
xrn1 n n1 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrn2 n1 n2 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrn3 n2 n3 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrn4 n3 n4 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrn5 n4 n5 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrn6 n5 n6 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrn7 n6 n7 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrn8 n7 n8 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrn9 n8 n9 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrn10 n9 n10 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrn11 n10 n11 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrn12 n11 n12 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrn13 n12 n13 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrn14 n13 n14 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrn15 n14 n15 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrn16 n15 n16 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrn17 n16 n17 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrn18 n17 n18 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrn19 n18 n19 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrn20 n19 vcm vss sky130_fd_pr__res_high_po w=0.35 l=300

* start-up hold
xsw mid hold vcm vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 10 kOhm on, far below R2

* wire-load estimates
cwp p vss 2f
cwn n vss 2f
cwm mid vss 1f
cwh hold vss 2f
.ends rpair_cm_r2

.subckt rpair_hold ready ibdet hold vdda vss
* hold stays high until about 20 us after ready, when every DDOFA has settled
* Released at ready itself, the filter's common mode would start from wherever the DDOFAs left it and settle
* with the Rc pole near 4.8 kHz, about 47 us a time constant.

* delay: 1.4 pF from vdda, discharged by a copy of the detector's bias current once ready is high
* The capacitor hangs from vdda, not vss, so dl follows a fast supply ramp even when ready rises early in it.
xpre dl ready vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds dl on vdda while ready is low
xen dl ready ds vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; no fight with xpre
xsink ds ibdet vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 1/19 of the detector's W 4 L 4 diode at 2 uA, about 105 nA
xcd vdda dl sky130_fd_pr__cap_mim_m3_1 w=26 l=26 ; about 1.4 pF, 20 us down to the first inverter's trip at 3.3 V

* two inverters; the first is long so that its shoot-through on the slow ramp stays small
xi1p dlb dl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; a few uA at most while dl crosses
xi1n dlb dl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; trips near mid-supply
xi2p hold dlb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives three switch gates
xi2n hold dlb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives three switch gates

* wire-load estimates
cwd dl vss 2f
cwb dlb vss 2f
cwh hold vss 10f
.ends rpair_hold
