* Bias block: iref mirrors and the two quad source rails
.subckt bias iref ibn1 ibn2 ibn3 ibn4 ibn5 ibn6 ibdet istr vddq vdds vcm vdda vss

* iref input diode
xn0 iref iref sn0 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41 ; 10 uA, 0.5 uA/um
xrn0 sn0 vss vss sky130_fd_pr__res_high_po w=0.35 l=30 ; 0.3 V, evens out Vgs mismatch

* NMOS sinks off iref
xnp pm iref snp vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41 ; 10 uA into the PMOS master
xrnp snp vss vss sky130_fd_pr__res_high_po w=0.35 l=30 ; as xrn0
xns pstr iref sns vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21 ; 5 uA into the istr diode
xrns sns vss vss sky130_fd_pr__res_high_po w=0.35 l=60 ; as xrn0
xnfs ds iref snfs vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17 ; 4 uA, FVF sink of the vdds rail
xrnfs snfs vss vss sky130_fd_pr__res_high_po w=0.35 l=75 ; as xrn0
xnfq dq iref snfq vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17 ; 4 uA, FVF sink of the vddq rail
xrnfq snfq vss vss sky130_fd_pr__res_high_po w=0.35 l=75 ; as xrn0

* PMOS master and the sourced bias currents
xpm pm pm spm vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17 ; 10 uA, 1.25 uA/um
xrpm vdda spm vss sky130_fd_pr__res_high_po w=0.35 l=30 ; 0.3 V
xp1 ibn1 pm sp1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17 ; 10 uA to DDOFA 1
xrp1 vdda sp1 vss sky130_fd_pr__res_high_po w=0.35 l=30 ; as xrpm
xp2 ibn2 pm sp2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17 ; 10 uA to DDOFA 2
xrp2 vdda sp2 vss sky130_fd_pr__res_high_po w=0.35 l=30 ; as xrpm
xp3 ibn3 pm sp3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17 ; 10 uA to DDOFA 3
xrp3 vdda sp3 vss sky130_fd_pr__res_high_po w=0.35 l=30 ; as xrpm
xp4 ibn4 pm sp4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17 ; 10 uA to DDOFA 4
xrp4 vdda sp4 vss sky130_fd_pr__res_high_po w=0.35 l=30 ; as xrpm
xp5 ibn5 pm sp5 vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17 ; 10 uA to replica DDOFA 5
xrp5 vdda sp5 vss sky130_fd_pr__res_high_po w=0.35 l=30 ; as xrpm
xp6 ibn6 pm sp6 vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17 ; 10 uA to replica DDOFA 6
xrp6 vdda sp6 vss sky130_fd_pr__res_high_po w=0.35 l=30 ; as xrpm
xpd ibdet pm spd vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=4 ad=0.8 as=0.8 pd=4.2 ps=4.2 ; 2 uA to the supply detector
xrpd vdda spd vss sky130_fd_pr__res_high_po w=0.35 l=150 ; as xrpm
xpg gq pm spg vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=4 ad=0.8 as=0.8 pd=4.2 ps=4.2 ; 2 uA through xrg
xrpg vdda spg vss sky130_fd_pr__res_high_po w=0.35 l=150 ; as xrpm

* istr mirror, no degeneration and 0.1 V saturation for the top of the tuning string
xps pstr pstr vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20 as=20 pd=81 ps=81 ; 5 uA diode, 0.125 uA/um
xpst istr pstr vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20 as=20 pd=81 ps=81 ; 5 uA, saturated down to about 0.15 V

* vddq gate reference: vcm plus dV
xrg gq vcm vss sky130_fd_pr__res_high_po w=0.35 l=200 ; 0.4 V at 2 uA sets dV

* vdds rail: flipped voltage follower, xfs1 is a quad device at the quad's vdds-side current
xfs1 ds vcm vdds vdds sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4.5 ad=6 as=6 pd=25 ps=25 ; 4 uA, same W L as the quad, so vdds = vcm + Vsg
xfs2 vdds ds vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=8 as=8 pd=33 ps=33 ; pass device, 120 uA, Vov 0.5 keeps xfs1 saturated at ff_cold
xcds ds vdda sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pF, dominant pole of the FVF loop
xcs vdds vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2 pF decoupling

* vddq rail: same follower with the gate dV higher
xfq1 dq gq vddq vddq sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4.5 ad=6 as=6 pd=25 ps=25 ; matches xfs1, so vddq - vdds = dV
xfq2 vddq dq vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=40 as=40 pd=161 ps=161 ; pass device, 610 uA for six quads, in triode at ss_cold where vddq sits near vdda
xcdq dq vdda sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pF, dominant pole
xcq vddq vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2 pF decoupling

* wire-load estimates
cwref iref vss 5f
cwpm pm vss 5f
cwds ds vss 3f
cwdq dq vss 3f
cwgq gq vss 3f
cwvq vddq vss 20f
cwvs vdds vss 20f
.ends bias
