* Integrating capacitors, cap_mim_m3_1 with the bottom plate on vss

.subckt cap8p top vss
* C1, four 2.0 pF units for a common-centroid array
xu1 top vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2.0 pF unit at 2.0 fF/um2 plus edge
xu2 top vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2.0 pF unit at 2.0 fF/um2 plus edge
xu3 top vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2.0 pF unit at 2.0 fF/um2 plus edge
xu4 top vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2.0 pF unit at 2.0 fF/um2 plus edge
cw top vss 10f ; wire-load estimate
.ends cap8p

.subckt cap7p5 top vss
* C2 less the 0.5 pF output load
xu1 top vss sky130_fd_pr__cap_mim_m3_1 w=30.5 l=30.5 ; 1.88 pF unit
xu2 top vss sky130_fd_pr__cap_mim_m3_1 w=30.5 l=30.5 ; 1.88 pF unit
xu3 top vss sky130_fd_pr__cap_mim_m3_1 w=30.5 l=30.5 ; 1.88 pF unit
xu4 top vss sky130_fd_pr__cap_mim_m3_1 w=30.5 l=30.5 ; 1.88 pF unit
cw top vss 10f ; wire-load estimate
.ends cap7p5

.subckt caprep top vss
* Crep, 3.07 pF: Rrep Crep = 0.795 us with Rrep an R2 device, plus 9 % for the filter's excess phase and node capacitance (calib with the second-cut DDOFA read f0 3.7 to 7.7 % high with 2.92 pF)
xu1 top vss sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 ; 1.53 pF unit
xu2 top vss sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 ; 1.53 pF unit
cw top vss 6f ; wire-load estimate
.ends caprep
