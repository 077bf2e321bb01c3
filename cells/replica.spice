* Replica integrator: two DDOFA halves, an R2-type pair, Crep, chopping and phase switches
.subckt replica tinp tinn tprep tpren integ integb pre preb chop chopb vg vgr crp crn vcm hold ibn5 ibn6 vdda vss

* chopper: swap the reference and precharge taps between the halves
xcap1 tinp chopb ap vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; 0.8 to 1.2 V taps, gates only
xcap2 tinp chop ap vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; chopper TG, W 2 L 0.5 for about 5 kOhm into gates only
xcap3 tinn chop ap vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; chopper TG, W 2 L 0.5 for about 5 kOhm into gates only
xcap4 tinn chopb ap vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; chopper TG, W 2 L 0.5 for about 5 kOhm into gates only
xcan1 tinn chopb an vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; chopper TG, W 2 L 0.5 for about 5 kOhm into gates only
xcan2 tinn chop an vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; chopper TG, W 2 L 0.5 for about 5 kOhm into gates only
xcan3 tinp chop an vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; chopper TG, W 2 L 0.5 for about 5 kOhm into gates only
xcan4 tinp chopb an vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; chopper TG, W 2 L 0.5 for about 5 kOhm into gates only
xcpp1 tprep chopb pp vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; precharge taps drive 2.8 pF, about 5 kOhm each way
xcpp2 tprep chop pp vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; precharge-tap chopper, about 5 kOhm into 2.9 pF settles in 0.15 us
xcpp3 tpren chop pp vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; precharge-tap chopper, about 5 kOhm into 2.9 pF settles in 0.15 us
xcpp4 tpren chopb pp vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; precharge-tap chopper, about 5 kOhm into 2.9 pF settles in 0.15 us
xcpn1 tpren chopb pn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; precharge-tap chopper, about 5 kOhm into 2.9 pF settles in 0.15 us
xcpn2 tpren chop pn vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; precharge-tap chopper, about 5 kOhm into 2.9 pF settles in 0.15 us
xcpn3 tprep chop pn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; precharge-tap chopper, about 5 kOhm into 2.9 pF settles in 0.15 us
xcpn4 tprep chopb pn vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; precharge-tap chopper, about 5 kOhm into 2.9 pF settles in 0.15 us

* integration window: inputs on the taps while integ is high, on vcm otherwise
xwp1 ap integ rinp vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; same switch and edge for start and stop
xwp2 ap integb rinp vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; window switch, matched to its partner so both edges see one delay
xwp3 vcm integb rinp vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; window switch, matched to its partner so both edges see one delay
xwp4 vcm integ rinp vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; window switch, matched to its partner so both edges see one delay
xwn1 an integ rinn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; window switch, matched to its partner so both edges see one delay
xwn2 an integb rinn vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; window switch, matched to its partner so both edges see one delay
xwn3 vcm integb rinn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; window switch, matched to its partner so both edges see one delay
xwn4 vcm integ rinn vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; window switch, matched to its partner so both edges see one delay

* precharge of the integrating capacitors
xpp1 pp pre crp vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; small, its charge injection lands on 2.8 pF
xpp2 pp preb crp vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; precharge switch, small so its charge injection stays under 0.3 mV
xpn1 pn pre crn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; precharge switch, small so its charge injection stays under 0.3 mV
xpn2 pn preb crn vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; precharge switch, small so its charge injection stays under 0.3 mV

* integrator halves, connected as the filter's integrator 2
xdp vcm rinp vcm rrp rrp crp ibn5 vdda vss ddofa
xdn vcm rinn vcm rrn rrn crn ibn6 vdda vss ddofa
xrr rrp rrn mr vg vgr vcm vcm hold vdda vss rpair_r2
xcp crp vss caprep
xcn crn vss caprep

* wire-load estimates
cwap ap vss 3f
cwan an vss 3f
cwrp rinp vss 3f
cwrn rinn vss 3f
cwcp crp vss 6f
cwcn crn vss 6f
.ends replica
