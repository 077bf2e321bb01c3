* Triode resistor pairs of the biquad and replica, isolated p-well on vcm over deep n-well on vdda

.subckt rpair_r1 p n vg vcm vdda vss
* R1 pair: twice the R2 width, so Q = sqrt(R1/R2) = 0.707
* two R2 units in parallel a side, so the 1:2 ratio holds whatever the narrow-width effect
xa1 p vg vcm vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=14 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; R2 unit, 141 kOhm with xa2 at vg 2.30 V (tt)
xa2 p vg vcm vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=14 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; R2 unit
xb1 vcm vg n vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=14 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; R2 unit, drains driven out of phase to xa
xb2 vcm vg n vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=14 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; R2 unit
* drawn in layout/core.py: the well junctions and wire loads come from the extraction
.ends rpair_r1

.subckt rpair_r2 p n vg vcm vdda vss
* R2 pair, also the replica's Rrep
xa p vg vcm vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=14 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; 281 kOhm at vg 2.30 V (tt), L 14 for low 1/f and matching
xb vcm vg n vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=14 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; matched to xa
* well junctions as their capacitance, since the kit's parasitic well diodes stall the transient
cwell vcm vdda 35f ; isolated p-well to deep n-well, 110 um2
cdnw vdda vss 55f ; deep n-well to substrate, 190 um2
* wire-load estimates
cwp p vss 4f
cwn n vss 4f
cwg vg vss 3f
.ends rpair_r2
