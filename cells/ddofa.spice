* DDOFA, second cut: tailed PMOS pairs with cross-coupled drains, folded cascode, class-A balanced output
.subckt ddofa v1 v2 v3 v4 iop ion ibn vdda vss

* NMOS with the body on the source (xca, xcb, xn1, xnc, xfa, xfb) sit in isolated p-wells; their well diodes are left
* out of this netlist.

* input pairs, drains crossed so that Ia - Ib = gm [(v2 - v1) - (v4 - v3)]
xm1 a v1 sa sa sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3 ad=5.8 as=5.8 pd=41 ps=41 ; 4 uA, gm/ID 10, 60 um2 for offset and 1/f
xm2 b v2 sa sa sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3 ad=5.8 as=5.8 pd=41 ps=41 ; as xm1
xm3 b v3 sb sb sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3 ad=5.8 as=5.8 pd=41 ps=41 ; as xm1
xm4 a v4 sb sb sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3 ad=5.8 as=5.8 pd=41 ps=41 ; as xm1
xta sa pt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=64 l=2 ad=18.6 as=18.6 pd=129 ps=129 ; 8 uA tail, no degeneration: 0.25 V of room at 3.0 V, ss_cold
xtb sb pt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=64 l=2 ad=18.6 as=18.6 pd=129 ps=129 ; as xta

* folding sinks, 0.4 V on wide poly so the sinks refer under 1 mV to the input
xna a ibn sna vss sky130_fd_pr__nfet_g5v0d10v5 w=54.4 l=4 ad=15.8 as=15.8 pd=110 ps=110 ; 17 uA, above the 16 uA that both pairs can steer into one node
xrna sna vss vss sky130_fd_pr__res_high_po w=2 l=143.5 ; 23.5 kOhm, 0.1 % matching
xnb b ibn snb vss sky130_fd_pr__nfet_g5v0d10v5 w=54.4 l=4 ad=15.8 as=15.8 pd=110 ps=110 ; as xna
xrnb snb vss vss sky130_fd_pr__res_high_po w=2 l=143.5 ; as xrna

* folded cascodes
xca oa nbc a a sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 ad=3.5 as=3.5 pd=25 ps=25 ; 9 uA, holds a one diode above vss
xcb ob nbc b b sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 ad=3.5 as=3.5 pd=25 ps=25 ; as xca

* cascoded loads, current set by the CMFB
xla la cmp pla vdda sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 ad=7 as=7 pd=49 ps=49 ; 9.8 uA: 9 folded and the keep-alive sink
xrla vdda pla vss sky130_fd_pr__res_high_po w=1.4 l=223.5 ; 0.5 V at 9.5 uA, W 1.4: 0.4 mV of input offset
xlb lb cmp plb vdda sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 ad=7 as=7 pd=49 ps=49 ; as xla
xrlb vdda plb vss sky130_fd_pr__res_high_po w=1.4 l=223.5 ; as xrla
xpca oa pbc la vdda sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.5 as=3.5 pd=25 ps=25 ; 9.5 uA
xpcb ob pbc lb vdda sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.5 as=3.5 pd=25 ps=25 ; as xpca

* keep-alive sinks: with the cascodes cut off, oa and ob would float to vdda and latch the output stage
xka oa ibn ska vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.2 as=0.2 pd=1.7 ps=1.7 ; 0.75 uA, minimum width
xrka ska vss vss sky130_fd_pr__res_high_po w=0.35 l=300.1 ; 0.15 V
xkb ob ibn skb vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.2 as=0.2 pd=1.7 ps=1.7 ; as xka
xrkb skb vss vss sky130_fd_pr__res_high_po w=0.35 l=300.1 ; as xrka

* compensation, to vss: a Miller capacitor on the outputs would sit across R and C
xcca za vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; 1.5 pF
xccb zb vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as xcca
xrza oa za vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 50 kOhm, zero near 2 MHz against the r-node pole, raises the R1 loop's crossing
xrzb ob zb vss sky130_fd_pr__res_high_po w=0.35 l=50 ; as xrza

* CMFB: two NMOS pairs against ocm, the ocm-side currents drive the load diode
xc1 vdda oa tc1 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.6 as=4.6 pd=33 ps=33 ; 2 uA, wide so tc1 keeps the tail in saturation
xc2 cmd ocm tc1 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.6 as=4.6 pd=33 ps=33 ; as xc1
xc3 vdda ob tc2 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.6 as=4.6 pd=33 ps=33 ; as xc1
xc4 cmd ocm tc2 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.6 as=4.6 pd=33 ps=33 ; as xc1
xct1 tc1 ibn stc1 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=4 ad=0.9 as=0.9 pd=7 ps=7 ; 5.3 to 5.9 uA over the corners with the 0.15 V of degeneration that fits under tc1
xrct1 stc1 vss vss sky130_fd_pr__res_high_po w=0.35 l=36.7 ; 0.15 V
xct2 tc2 ibn stc2 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=4 ad=0.9 as=0.9 pd=7 ps=7 ; as xct1
xrct2 stc2 vss vss sky130_fd_pr__res_high_po w=0.35 l=36.7 ; as xrct1
xrcm cmp cmd vss sky130_fd_pr__res_high_po w=0.35 l=2 ; splits the CMFB loop so a bench can read its current
xmd cmp cmp pmd vdda sky130_fd_pr__pfet_g5v0d10v5 w=10.1 l=2 ad=2.9 as=2.9 pd=21 ps=21 ; 4.2 uA at balance against 9.8 uA a load
xrmd vdda pmd vss sky130_fd_pr__res_high_po w=0.35 l=124.5 ; 0.5 V at 4 uA

* output stage: P pair through followers, degenerated legs, NMOS sinks; class A
xfa vdda oa fa fa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.6 as=0.6 pd=4.6 ps=4.6 ; follower, one Vgs down to the P pair
xfsa fa ibn sfa vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 ad=0.35 as=0.35 pd=3 ps=3 ; 1.3 uA
xrfa sfa vss vss sky130_fd_pr__res_high_po w=0.35 l=199.7 ; 0.2 V
xfb vdda ob fb fb sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.6 as=0.6 pd=4.6 ps=4.6 ; as xfa
xfsb fb ibn sfb vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 ad=0.35 as=0.35 pd=3 ps=3 ; as xfsa
xrfb sfb vss vss sky130_fd_pr__res_high_po w=0.35 l=199.7 ; as xrfa
xpoa ion fa soa soa sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=21 ps=21 ; pushes into ion as oa falls
xpob iop fb sob sob sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=21 ps=21 ; as xpoa
xrda st soa vss sky130_fd_pr__res_high_po w=0.35 l=99.4 ; 0.2 V, sets the output gm to about 1/(100 kOhm) for the loop
xrdb st sob vss sky130_fd_pr__res_high_po w=0.35 l=99.4 ; as xrda
xtp st pd stp vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.6 as=4.6 pd=33 ps=33 ; 3.6 uA at tt, a quarter of xpda to xpdd, L 8 for 1/f
xrtp vdda stp vss sky130_fd_pr__res_high_po w=0.35 l=124.5 ; 0.5 V
xsa ion ibn ssa vss sky130_fd_pr__nfet_g5v0d10v5 w=6.4 l=8 ad=1.9 as=1.9 pd=14 ps=14 ; 1.8 uA at tt, the peak output current
xrsa ssa vss vss sky130_fd_pr__res_high_po w=0.35 l=199.7 ; 0.4 V
xsb iop ibn ssb vss sky130_fd_pr__nfet_g5v0d10v5 w=6.4 l=8 ad=1.9 as=1.9 pd=14 ps=14 ; as xsa
xrsb ssb vss vss sky130_fd_pr__res_high_po w=0.35 l=199.7 ; as xrsa

* The tail copies both sinks through one diode, so Io+ + Io- = I(xsa) + I(xsb) - I(xtp) stays near zero. Tail noise
* is common to both outputs and reaches the C node in full, so the copies, the diode and its P pair copy are four
* units of what they copy, at four times the current: their noise reaches the tail at a quarter of the power.
xnp1a dnp ibn snp1 vss sky130_fd_pr__nfet_g5v0d10v5 w=6.4 l=8 ad=1.9 as=1.9 pd=14 ps=14 ; copy of xsa, unit for unit
xnp1b dnp ibn snp1 vss sky130_fd_pr__nfet_g5v0d10v5 w=6.4 l=8 ad=1.9 as=1.9 pd=14 ps=14 ; as xnp1a
xnp1c dnp ibn snp1 vss sky130_fd_pr__nfet_g5v0d10v5 w=6.4 l=8 ad=1.9 as=1.9 pd=14 ps=14 ; as xnp1a
xnp1d dnp ibn snp1 vss sky130_fd_pr__nfet_g5v0d10v5 w=6.4 l=8 ad=1.9 as=1.9 pd=14 ps=14 ; as xnp1a
xrnp1a snp1 vss vss sky130_fd_pr__res_high_po w=0.35 l=199.7 ; as xrsa, four in parallel
xrnp1b snp1 vss vss sky130_fd_pr__res_high_po w=0.35 l=199.7 ; as xrsa
xrnp1c snp1 vss vss sky130_fd_pr__res_high_po w=0.35 l=199.7 ; as xrsa
xrnp1d snp1 vss vss sky130_fd_pr__res_high_po w=0.35 l=199.7 ; as xrsa
xnp2a dnp ibn snp2 vss sky130_fd_pr__nfet_g5v0d10v5 w=6.4 l=8 ad=1.9 as=1.9 pd=14 ps=14 ; copy of xsb, unit for unit
xnp2b dnp ibn snp2 vss sky130_fd_pr__nfet_g5v0d10v5 w=6.4 l=8 ad=1.9 as=1.9 pd=14 ps=14 ; as xnp2a
xnp2c dnp ibn snp2 vss sky130_fd_pr__nfet_g5v0d10v5 w=6.4 l=8 ad=1.9 as=1.9 pd=14 ps=14 ; as xnp2a
xnp2d dnp ibn snp2 vss sky130_fd_pr__nfet_g5v0d10v5 w=6.4 l=8 ad=1.9 as=1.9 pd=14 ps=14 ; as xnp2a
xrnp2a snp2 vss vss sky130_fd_pr__res_high_po w=0.35 l=199.7 ; as xrsb, four in parallel
xrnp2b snp2 vss vss sky130_fd_pr__res_high_po w=0.35 l=199.7 ; as xrsb
xrnp2c snp2 vss vss sky130_fd_pr__res_high_po w=0.35 l=199.7 ; as xrsb
xrnp2d snp2 vss vss sky130_fd_pr__res_high_po w=0.35 l=199.7 ; as xrsb
xnc pd nbc dnp dnp sky130_fd_pr__nfet_g5v0d10v5 w=21.2 l=1 ad=6.1 as=6.1 pd=43 ps=43 ; folding density, so the copies sit near vcm like the sinks
xpda dpd pd spd vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.6 as=4.6 pd=33 ps=33 ; four units of xtp with its resistor
xpdb dpd pd spd vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.6 as=4.6 pd=33 ps=33 ; as xpda
xpdc dpd pd spd vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.6 as=4.6 pd=33 ps=33 ; as xpda
xpdd dpd pd spd vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.6 as=4.6 pd=33 ps=33 ; as xpda
xrpda vdda spd vss sky130_fd_pr__res_high_po w=0.35 l=124.5 ; as xrtp, four in parallel
xrpdb vdda spd vss sky130_fd_pr__res_high_po w=0.35 l=124.5 ; as xrtp
xrpdc vdda spd vss sky130_fd_pr__res_high_po w=0.35 l=124.5 ; as xrtp
xrpdd vdda spd vss sky130_fd_pr__res_high_po w=0.35 l=124.5 ; as xrtp
* the diode's drain sits on a copy of the P pair and its legs, so it sees the tail's Vds; the copy's drains
* close the diode
* The copy's gates are four times the P pair's, so they reach fa and fb through 500 kOhm, which hides them from the
* followers above about 2 MHz and keeps the loop's phase margin.
xrga fa gfa vss sky130_fd_pr__res_high_po w=0.35 l=500 ; 500 kOhm, no DC current
xrgb fb gfb vss sky130_fd_pr__res_high_po w=0.35 l=500 ; as xrga
xpraa pd gfa sra sra sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=21 ps=21 ; as xpoa, four units
xprab pd gfa sra sra sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=21 ps=21 ; as xpraa
xprac pd gfa sra sra sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=21 ps=21 ; as xpraa
xprad pd gfa sra sra sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=21 ps=21 ; as xpraa
xprba pd gfb srb srb sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=21 ps=21 ; as xpob, signal cancels on pd
xprbb pd gfb srb srb sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=21 ps=21 ; as xprba
xprbc pd gfb srb srb sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=21 ps=21 ; as xprba
xprbd pd gfb srb srb sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=21 ps=21 ; as xprba
xrraa dpd sra vss sky130_fd_pr__res_high_po w=0.35 l=99.4 ; as xrda, four in parallel
xrrab dpd sra vss sky130_fd_pr__res_high_po w=0.35 l=99.4 ; as xrda
xrrac dpd sra vss sky130_fd_pr__res_high_po w=0.35 l=99.4 ; as xrda
xrrad dpd sra vss sky130_fd_pr__res_high_po w=0.35 l=99.4 ; as xrda
xrrba dpd srb vss sky130_fd_pr__res_high_po w=0.35 l=99.4 ; as xrdb, four in parallel
xrrbb dpd srb vss sky130_fd_pr__res_high_po w=0.35 l=99.4 ; as xrdb
xrrbc dpd srb vss sky130_fd_pr__res_high_po w=0.35 l=99.4 ; as xrdb
xrrbd dpd srb vss sky130_fd_pr__res_high_po w=0.35 l=99.4 ; as xrdb

* bias from ibn: every NMOS mirror at 0.3125 uA/um, L 4
xb0 ibn ibn sb0 vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.3 as=9.3 pd=65 ps=65 ; 10 uA diode
xrb0 sb0 vss vss sky130_fd_pr__res_high_po w=1 l=121.8 ; 0.4 V
xbt pt ibn sbt vss sky130_fd_pr__nfet_g5v0d10v5 w=12.8 l=4 ad=3.7 as=3.7 pd=27 ps=27 ; 4 uA into the tail diode
xrbt sbt vss vss sky130_fd_pr__res_high_po w=0.35 l=99.4 ; 0.4 V
xpt pt pt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=32 l=2 ad=9.3 as=9.3 pd=65 ps=65 ; tail diode, half of xta
xbc pbc ibn sbc vss sky130_fd_pr__nfet_g5v0d10v5 w=6.4 l=4 ad=1.9 as=1.9 pd=14 ps=14 ; 2 uA for the PMOS cascode bias
xrbc sbc vss vss sky130_fd_pr__res_high_po w=0.35 l=199.7 ; 0.4 V
xpbc pbc pbc spbc vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; with xrpbc, puts pbc about 2.4 V under vdda
xrpbc vdda spbc vss sky130_fd_pr__res_high_po w=0.35 l=400.5 ; 0.8 V, leaves the loads 0.35 V
xpn nbc pt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.6 as=4.6 pd=33 ps=33 ; 2 uA for nbc
xn1 nbc nbc n1 n1 sky130_fd_pr__nfet_g5v0d10v5 w=2.67 l=1 ad=0.8 as=0.8 pd=6 ps=6 ; cascode density, so a and b sit on n1
xpo ocm pt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.6 as=4.6 pd=33 ps=33 ; 2 uA for ocm
xro ocm n1 vss sky130_fd_pr__res_high_po w=0.35 l=199.7 ; ocm 0.4 V over n1, so oa and ob track the NMOS Vgs
xn2 n1 n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.3 as=2.3 pd=17 ps=17 ; 4 uA, n1 one Vgs up

* drawn in layout/core.py: the wire loads come from the extraction
.ends ddofa
