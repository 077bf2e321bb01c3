* Level shifter, VDDA to VDDD logic
.subckt ls_down in out vdda vddd vss

* thick-oxide inverter on VDDD, its gates see VDDA
xm1 a in vddd vddd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; only 1.62 V of gate drive at ss_cold, so wide
xm2 a in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; full VDDA gate drive

* thin-oxide output inverter
xm3 out a vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; kit inverter size, drives a cell input
xm4 out a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; kit inverter size

* wire-load estimates
cw1 a vss 1f
cw2 out vss 2f
.ends ls_down
