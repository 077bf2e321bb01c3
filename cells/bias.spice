* Bias block: iref mirrors to the DDOFAs, the supply detector and the tuning string
.subckt bias iref ibn1 ibn2 ibn3 ibn4 ibn5 ibn6 ibdet istr psv nsv vdda vss

* iref input diode
xn0 iref iref sn0 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41 ; 10 uA, 0.5 uA/um
xrn0 sn0 vss vss sky130_fd_pr__res_high_po w=0.35 l=30 ; 0.3 V, evens out Vgs mismatch

* NMOS sinks off iref
xnp pm iref snp vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41 ; 10 uA into the PMOS master
xrnp snp vss vss sky130_fd_pr__res_high_po w=0.35 l=30 ; as xrn0
xns pstr iref sns vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21 ; 5 uA into the istr diode
xrns sns vss vss sky130_fd_pr__res_high_po w=0.35 l=60 ; as xrn0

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

* istr mirror, no degeneration and 0.1 V saturation for the top of the tuning string
xps pstr pstr vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20 as=20 pd=81 ps=81 ; 5 uA diode, 0.125 uA/um
xpst istr pstr vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20 as=20 pd=81 ps=81 ; 5 uA, saturated down to about 0.15 V

* gate lines of the common-mode servos: 1 uA off iref into a PMOS diode, and its copy into an NMOS diode
* The servos copy both undegenerated, like the diodes, so their ratios rest on W/L alone; their 21 nA tails would
* need 15 MOhm of degeneration.
xnsv psv iref snsv vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 ; 1 uA, a tenth of xn0
xrnsv snsv vss vss sky130_fd_pr__res_high_po w=0.35 l=300 ; as xrn0
xpsv psv psv vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 ; 1 uA diode
xpsn nsv psv vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 ; 1 uA copy
xnsn nsv nsv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 ; 1 uA diode

* wire-load estimates
cwref iref vss 5f
cwpm pm vss 5f
.ends bias
