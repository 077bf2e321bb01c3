* DDOFA: differential difference operational floating amplifier, g5v0d10v5 on vdda
.subckt ddofa v1 v2 v3 v4 iop ion vcm ibn vddq vdds vdda vss

* NMOS with the body on the source (xrd, xna, xnb, xca, xcb, xfa, xfb) sit in isolated p-wells; their well diodes are left out of this netlist

* input quad, shift in the sources: Ia - Ib = K (vddq - vdds) [(v2 - v1) - (v4 - v3)]
xm1 b v1 vdds vdds sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4.5 ad=6 as=6 pd=25 ps=25 ; K 84 uA/V2, Vov 0.3 at vcm, W L 54 um2 for 1/f
xm2 a v2 vdds vdds sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4.5 ad=6 as=6 pd=25 ps=25 ; same K as xm1, square terms cancel only for equal K
xm3 a v3 vdds vdds sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4.5 ad=6 as=6 pd=25 ps=25 ; as xm1
xm4 b v4 vdds vdds sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4.5 ad=6 as=6 pd=25 ps=25 ; as xm1
xm5 b v2 vddq vddq sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4.5 ad=6 as=6 pd=25 ps=25 ; Vov 0.7 at vcm, 22 uA
xm6 a v1 vddq vddq sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4.5 ad=6 as=6 pd=25 ps=25 ; as xm5
xm7 b v3 vddq vddq sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4.5 ad=6 as=6 pd=25 ps=25 ; as xm5
xm8 a v4 vddq vddq sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4.5 ad=6 as=6 pd=25 ps=25 ; as xm5

* quad replica at an eighth, gates on the same pins, so the sinks follow the quad's common-mode current
* with the signal; its current enters below xrd, which keeps the replica drains near 0.6 V
xr1 srep v1 vdds vdds sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=4.5 ad=0.75 as=0.75 pd=4 ps=4 ; xm1 at an eighth
xr2 srep v2 vdds vdds sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=4.5 ad=0.75 as=0.75 pd=4 ps=4 ; xm2 at an eighth
xr3 srep v3 vdds vdds sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=4.5 ad=0.75 as=0.75 pd=4 ps=4 ; xm3 at an eighth
xr4 srep v4 vdds vdds sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=4.5 ad=0.75 as=0.75 pd=4 ps=4 ; xm4 at an eighth
xr5 srep v2 vddq vddq sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=4.5 ad=0.75 as=0.75 pd=4 ps=4 ; xm5 at an eighth
xr6 srep v1 vddq vddq sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=4.5 ad=0.75 as=0.75 pd=4 ps=4 ; xm6 at an eighth
xr7 srep v3 vddq vddq sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=4.5 ad=0.75 as=0.75 pd=4 ps=4 ; xm7 at an eighth
xr8 srep v4 vddq vddq sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=4.5 ad=0.75 as=0.75 pd=4 ps=4 ; xm8 at an eighth
xrd rep rep srep srep sky130_fd_pr__nfet_g5v0d10v5 w=1.9 l=1 ad=0.95 as=0.95 pd=4.8 ps=4.8 ; 1 uA, the sinks' current density, sets Vgs
xpf rep pb spf vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9 ; 1 uA into xrd, half of xpo
xrpf vdda spf vss sky130_fd_pr__res_high_po w=0.35 l=600 ; 0.6 V like xrot
xrrd srep vss vss sky130_fd_pr__res_high_po w=0.35 l=40.8 ; 3.7 x xrsa, not 4: the narrow replica runs 10 % rich; a sink carries half the quad plus 5 uA

* folding sinks, degenerated 0.6 V for low noise
xna a rep sa sa sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=50 as=50 pd=201 ps=201 ; 53 uA near weak inversion, so Vgs moves little with the common-mode current
xnb b rep sb sb sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=50 as=50 pd=201 ps=201 ; as xna
xrsa sa vss vss sky130_fd_pr__res_high_po w=0.35 l=10.4 ; 0.6 V at 53 uA, noise 4kT/R
xrsb sb vss vss sky130_fd_pr__res_high_po w=0.35 l=10.4 ; as xrsa

* folded cascodes
xca oa nbc a a sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9 ; 5 uA, holds a near 1.3 V
xcb ob nbc b b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9 ; as xca

* cascoded loads, current set by the CMFB
xla la cmp pla vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9 ; 5 uA, 0 to 11 uA under the CMFB
xlb lb cmp plb vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9 ; as xla
xrla vdda pla vss sky130_fd_pr__res_high_po w=0.35 l=100 ; 0.5 V at 5 uA
xrlb vdda plb vss sky130_fd_pr__res_high_po w=0.35 l=100 ; as xrla
xpca oa pbc la vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9 ; 5 uA
xpcb ob pbc lb vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9 ; as xpca

* keep-alive sinks: with the cascodes cut off, oa and ob would float to vdda, starve the output tail and latch
xka oa ibn ska vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9 ; 0.5 uA, long for output resistance
xrka ska vss vss sky130_fd_pr__res_high_po w=0.35 l=1000 ; 0.5 V
xkb ob ibn skb vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9 ; as xka
xrkb skb vss vss sky130_fd_pr__res_high_po w=0.35 l=1000 ; as xrka

* compensation
xcca za vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; 1.5 pF, sets the loop crossing into R2
xccb zb vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; as xcca
xrza oa za vss sky130_fd_pr__res_high_po w=0.35 l=50 ; zero at 2 MHz against the pole of R2 and its node
xrzb ob zb vss sky130_fd_pr__res_high_po w=0.35 l=50 ; as xrza

* CMFB: two pairs against ocm, the ocm-side currents drive the load mirror
xc1 vdda oa tc1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5 ; 2 uA
xc2 cmd ocm tc1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5 ; as xc1
xc3 vdda ob tc2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5 ; as xc1
xc4 cmd ocm tc2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5 ; as xc1
xct1 tc1 ibn stc1 vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=8 ad=16 as=16 pd=65 ps=65 ; 4 uA tail, the loads span 0 to 11 uA
xrct1 stc1 vss vss sky130_fd_pr__res_high_po w=0.35 l=125 ; 0.5 V
xct2 tc2 ibn stc2 vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=8 ad=16 as=16 pd=65 ps=65 ; as xct1
xrct2 stc2 vss vss sky130_fd_pr__res_high_po w=0.35 l=125 ; as xrct1
xrcm cmp cmd vss sky130_fd_pr__res_high_po w=0.35 l=2 ; splits the CMFB loop so a bench can read its current, 2 % of the diode impedance
xmd cmp cmp pmd vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=1.5 as=1.5 pd=7 ps=7 ; 4 uA at balance, 3/4 of a load's W
xrmd vdda pmd vss sky130_fd_pr__res_high_po w=0.35 l=133 ; 4/3 of xrla

* output stage: followers shift the gain stage down to the PMOS pair
xfa vdda oa fa fa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 ; follower, puts fa near 0.45 V: room below for the pair's drive, above for its 0.6 V tail
xfb vdda ob fb fb sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 ; as xfa
xfsa fa ibn sfa vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=4 as=4 pd=17 ps=17 ; about 1.5 uA sink, less degenerated than xb0
xrfa sfa vss vss sky130_fd_pr__res_high_po w=0.35 l=200 ; 0.2 V, leaves the follower room
xfsb fb ibn sfb vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=4 as=4 pd=17 ps=17 ; as xfsa
xrfb sfb vss vss sky130_fd_pr__res_high_po w=0.35 l=200 ; as xrfa

* balanced output pair, 1.25 uA a side (0.3 V on R2), degenerated for a low Gout
xoa ion fa soa st sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9 ; Io- branch
xob iop fb sob st sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9 ; Io+ branch
xrda st soa vss sky130_fd_pr__res_high_po w=0.35 l=43 ; leg degeneration
xrdb st sob vss sky130_fd_pr__res_high_po w=0.35 l=43 ; as xrda
xot st pb spt vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=5 as=5 pd=21 ps=21 ; 2.5 uA tail, W L 80 um2 for 1/f
xrot vdda spt vss sky130_fd_pr__res_high_po w=0.35 l=240 ; 0.6 V, its noise reaches ion
xop iop ibn sop vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=5 as=5 pd=21 ps=21 ; 1.25 uA output sink, an eighth of xb0
xrop sop vss vss sky130_fd_pr__res_high_po w=0.35 l=400 ; 0.5 V, its noise reaches ion
xon ion ibn son vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=5 as=5 pd=21 ps=21 ; as xop
xron son vss vss sky130_fd_pr__res_high_po w=0.35 l=400 ; as xrop

* bias from ibn, every NMOS mirror at the density of xb0 so the output sinks track the tail
xb0 ibn ibn sb0 vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=8 ad=40 as=40 pd=161 ps=161 ; 10 uA diode, 0.125 uA/um
xrb0 sb0 vss vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 0.5 V
xbp pb ibn sbp vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=8 ad=16 as=16 pd=65 ps=65 ; 4 uA into the PMOS diode, twice the tail so its noise halves there
xrbp sbp vss vss sky130_fd_pr__res_high_po w=0.35 l=125 ; 0.5 V
xpb pb pb spb vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=8 as=8 pd=33 ps=33 ; PMOS reference diode, 4 uA
xrpb vdda spb vss sky130_fd_pr__res_high_po w=0.35 l=150 ; 0.6 V like xrot
xbc pbc ibn sbc vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=8 as=8 pd=33 ps=33 ; 2 uA for the cascode bias
xrbc sbc vss vss sky130_fd_pr__res_high_po w=0.35 l=250 ; 0.5 V
xpbc pbc pbc spbc vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.5 as=0.5 pd=3 ps=3 ; with xrpbc, puts the load drains 0.85 V under vdda
xrpbc vdda spbc vss sky130_fd_pr__res_high_po w=0.35 l=400 ; 0.8 V, leaves the loads 0.5 V
xpo ocm pb spo vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=4 as=4 pd=17 ps=17 ; 2 uA for ocm, returned through xn2
xrpo vdda spo vss sky130_fd_pr__res_high_po w=0.35 l=300 ; as xrot
xro ocm n1 vss sky130_fd_pr__res_high_po w=0.35 l=300 ; ocm 0.6 V over n1, so the gain stage sits a fixed step above a and b
xpn nbc pb spn vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=4 as=4 pd=17 ps=17 ; 2 uA for nbc
xrpn vdda spn vss sky130_fd_pr__res_high_po w=0.35 l=300 ; as xrot
xn1 nbc nbc n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17 ; gm/ID 12, puts a and b near 1.3 V
xn2 n1 n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=1.25 as=1.25 pd=6 ps=6 ; 4 uA with xpo's, n1 near 1.1 V

* wire-load estimates
cwa a vss 5f
cwb b vss 5f
cwoa oa vss 3f
cwob ob vss 3f
cwfa fa vss 2f
cwfb fb vss 2f
cwst st vss 2f
cwrep rep vss 3f
cwcmp cmp vss 3f
cwnb ibn vss 3f
.ends ddofa
