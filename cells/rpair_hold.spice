* Start-up hold of the triode pairs' midpoints

.subckt rpair_hold ready ibdet hold boost vdda vss
* hold stays high until about 20 us after ready, when every DDOFA has settled
* Released at ready itself, the filter's common mode would start from wherever the DDOFAs left it and settle
* with the Rc pole near 16 kHz, about 10 us a time constant.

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

* boost: falls about 6 us before hold, from an inverter that trips high on the same ramp
* The common-mode servos run a start-up boost while it is high, and it must be gone, with their pairs settled on
* their own tails, before the preset on their integrators opens.
xi3p boostb dl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up, so it trips near 2 V
xi3n boostb dl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, little shoot-through on the ramp
xi4p boost boostb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two boost switch gates
xi4n boost boostb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two boost switch gates

* wire-load estimates
cwd dl vss 2f
cwb dlb vss 2f
cwh hold vss 10f
cwo boost vss 5f
.ends rpair_hold
