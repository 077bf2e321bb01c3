* Level shifter, VDDD logic to VDDA, with complement
.subckt ls_up in out outb vddd vdda vss

* input inverter at VDDD
xmi1 inb in vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; kit inverter size
xmi2 inb in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; kit inverter size

* cross-coupled core
xmn1 a in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; wins against xmp1 with 1.62 V gate at ss_cold, 3.6 V VDDA
xmn2 b inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; same as xmn1
xmp1 a b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a fifth of xmn1, sized so b rises as fast as it falls
xmp2 b a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as xmp1

* outputs, both taken from b
xmo1 c b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; light load on b
xmo2 c b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on b
xmo3 out c vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; drives about 100 fF of TG gates in 1 ns
xmo4 out c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; drives about 100 fF of TG gates in 1 ns
xmo5 outb b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; same drive as xmo3
xmo6 outb b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; same drive as xmo4

* wire-load estimates
cw1 inb vss 1f
cw2 a vss 2f
cw3 b vss 2f
cw4 c vss 1f
cw5 out vss 2f
cw6 outb vss 2f
.ends ls_up
