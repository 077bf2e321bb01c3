* Replica integrator: two DDOFA halves, an R2-type pair, Crep, chopping and phase switches
.subckt replica tinp tinn tprep tpren integ integb pre preb chop chopb vg crp crn vcm ibn5 ibn6 vddq vdds vdda vss

* chopper: swap the reference and precharge taps between the halves
xcap1 tinp chopb ap vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; 0.8 to 1.2 V taps, gates only
xcap2 tinp chop ap vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xcap3 tinn chop ap vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xcap4 tinn chopb ap vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xcan1 tinn chopb an vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xcan2 tinn chop an vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xcan3 tinp chop an vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xcan4 tinp chopb an vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xcpp1 tprep chopb pp vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; precharge taps drive 2.8 pF, about 5 kOhm each way
xcpp2 tprep chop pp vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xcpp3 tpren chop pp vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xcpp4 tpren chopb pp vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xcpn1 tpren chopb pn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xcpn2 tpren chop pn vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xcpn3 tprep chop pn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xcpn4 tprep chopb pn vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* integration window: inputs on the taps while integ is high, on vcm otherwise
xwp1 ap integ rinp vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; same switch and edge for start and stop
xwp2 ap integb rinp vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xwp3 vcm integb rinp vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xwp4 vcm integ rinp vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xwn1 an integ rinn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xwn2 an integb rinn vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xwn3 vcm integb rinn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xwn4 vcm integ rinn vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* precharge of the integrating capacitors
xpp1 pp pre crp vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; small, its charge injection lands on 2.8 pF
xpp2 pp preb crp vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpn1 pn pre crn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpn2 pn preb crn vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* integrator halves, connected as the filter's integrator 2
xdp vcm rinp vcm rrp rrp crp vcm ibn5 vddq vdds vdda vss ddofa
xdn vcm rinn vcm rrn rrn crn vcm ibn6 vddq vdds vdda vss ddofa
xrr rrp rrn vg vcm vdda vss rpair_r2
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
