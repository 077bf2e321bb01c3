* Integrating capacitors, cap_mim_m3_1 with the bottom plate on vss

.subckt capc1 top vss
* C1, four 1.88 pF units for a common-centroid array; C1 against C2 sets Q 6 % under sqrt(R1/R2) to take out the
* DDOFAs' excess phase (calib read Q 0.71 to 0.79 with C1 = C2)
xu1 top vss sky130_fd_pr__cap_mim_m3_1 w=30.5 l=30.5 ; 1.88 pF unit at 2.0 fF/um2 plus edge
xu2 top vss sky130_fd_pr__cap_mim_m3_1 w=30.5 l=30.5 ; 1.88 pF unit
xu3 top vss sky130_fd_pr__cap_mim_m3_1 w=30.5 l=30.5 ; 1.88 pF unit
xu4 top vss sky130_fd_pr__cap_mim_m3_1 w=30.5 l=30.5 ; 1.88 pF unit
cw top vss 10f ; wire-load estimate
.ends capc1

.subckt capc2 top vss
* C2 less the 0.5 pF output load, 8.55 pF in all, so that C1 C2 stays 64 pF2
xu1 top vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 ; 2.01 pF unit
xu2 top vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 ; 2.01 pF unit
xu3 top vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 ; 2.01 pF unit
xu4 top vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 ; 2.01 pF unit
cw top vss 10f ; wire-load estimate
.ends capc2

.subckt caprep top vss
* Crep, 2.66 pF: Rrep Crep = 0.795 us with Rrep an R2 device, less 6 % for the filter's excess phase and node capacitance; calibrated f0 follows Crep, and with the second-cut DDOFA on the extracted core 3.07 pF read 109.6 to 115.4 kHz
xu1 top vss sky130_fd_pr__cap_mim_m3_1 w=25.7 l=25.7 ; 1.33 pF unit
xu2 top vss sky130_fd_pr__cap_mim_m3_1 w=25.7 l=25.7 ; 1.33 pF unit
cw top vss 6f ; wire-load estimate
.ends caprep
