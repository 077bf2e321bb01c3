* StrongARM comparator, PMOS input, NOR SR latch
.subckt strongarm inp inn strobe outp outn vdda vss

* strobe inverter
xms1 strobeb strobe vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives tail and four reset gates, about 20 fF
xms2 strobeb strobe vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; min length, edge speed only

* tail switch
xmt tail strobeb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.28 mA peak at tt, decides 1 mV in 5 to 10 ns

* input pair
xm1 d1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; W.L 90 um2, 1.8 mV pair sigma at 12 mV.um
xm2 d2 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; matched to xm1

* cross-coupled PMOS
xm3 xn xp d1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; W.L 18, 2.8 mV each before the pair gain
xm4 xp xn d2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; matched to xm3

* cross-coupled NMOS
xm5 xn xp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; W.L 12, 2.4 mV each, regenerates late
xm6 xp xn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matched to xm5

* reset to vss
xmr1 xn strobeb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clears 30 fF in a few ns
xmr2 xp strobeb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as xmr1
xmr3 d1 strobeb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clears the pair drains
xmr4 d2 strobeb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as xmr3

* buffers, so that the latch state never loads xp and xn unequally
xmb1 xnb xn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; min size, light load on xn
xmb2 xnb xn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; min size, light load on xn
xmb3 xpb xp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror of xmb1
xmb4 xpb xp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; mirror of xmb2
xmb5 rst xnb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives one NOR input
xmb6 rst xnb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives one NOR input
xmb7 set xpb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror of xmb5
xmb8 set xpb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror of xmb6

* NOR latch, outp side
xml1 l1 outn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, twice the NMOS width
xml2 outp rst l1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, twice the NMOS width
xml3 outp rst vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; min size
xml4 outp outn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; min size

* NOR latch, outn side
xml5 l2 outp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror of xml1
xml6 outn set l2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror of xml2
xml7 outn set vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror of xml3
xml8 outn outp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror of xml4

* wire-load estimates
cw1 strobeb vss 3f
cw2 tail vss 3f
cw3 d1 vss 2f
cw4 d2 vss 2f
cw5 xp vss 3f
cw6 xn vss 3f
cw7 l1 vss 1f
cw8 l2 vss 1f
cw9 outp vss 2f
cw10 outn vss 2f
cw11 xpb vss 1f
cw12 xnb vss 1f
cw13 set vss 1f
cw14 rst vss 1f
.ends strongarm
