* Common-mode path of the triode pairs' floating midpoints, and its start-up hold

.subckt rpair_cm_r1 mid vcm hold vss
* Rm of 10.4 R1 in 147 kOhm units, W 0.35 for the least area per ohm
xrm1 mid m1 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrm2 m1 m2 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrm3 m2 m3 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrm4 m3 m4 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrm5 m4 m5 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrm6 m5 m6 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrm7 m6 m7 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrm8 m7 m8 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrm9 m8 m9 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrm10 m9 vcm vss sky130_fd_pr__res_high_po w=0.35 l=150

* start-up hold, in the pair's p-well with its body on vcm so it has no body effect at 1 V
xsw mid hold vcm vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 10 kOhm on, far below R1/2

* wire-load estimates
cwm mid vss 3f
cwh hold vss 2f
.ends rpair_cm_r1

.subckt rpair_cm_r2 mid vcm hold vss
* Rm of 10.4 R2, twice R1's, so the common-mode loop keeps the differential Q
xrm1 mid m1 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrm2 m1 m2 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrm3 m2 m3 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrm4 m3 m4 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrm5 m4 m5 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrm6 m5 m6 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrm7 m6 m7 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrm8 m7 m8 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrm9 m8 m9 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrm10 m9 m10 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrm11 m10 m11 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrm12 m11 m12 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrm13 m12 m13 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrm14 m13 m14 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrm15 m14 m15 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrm16 m15 m16 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrm17 m16 m17 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrm18 m17 m18 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrm19 m18 m19 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrm20 m19 vcm vss sky130_fd_pr__res_high_po w=0.35 l=150

* start-up hold
xsw mid hold vcm vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 10 kOhm on, far below R2/2

* wire-load estimates
cwm mid vss 3f
cwh hold vss 2f
.ends rpair_cm_r2

.subckt rpair_hold ready ibdet hold vdda vss
* hold stays high until about 20 us after ready, when every DDOFA has settled
* Released at ready itself, the filter's common mode would start from wherever the DDOFAs left it and settle
* with the Rm pole near 4.6 kHz, about 47 us a time constant.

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
