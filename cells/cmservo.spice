* Common-mode servo of a floating triode pair: holds the pair's midpoint on vcm by driving the far end of its Rc

.subckt cmservo mid vcm cmr hold boost psv nsv vdda vss
* Every DDOFA sends a few nA of DC imbalance (22 nA sigma over mismatch) into its R node, and with the midpoint
* floating it leaves only through Rc, so the channel would sit that current times Rc above vcm, where the
* replica's channel does not. The midpoint carries no current, so a gate reads the channel's common mode there.
* The integrator crosses well below the filter's common-mode pole pair (near 20 kHz), and a follower delivers the
* DDOFAs' current into cmr, which the integrator's 21 nA could not.

* tail, 21 nA: two W 0.42 L 20 in series off the bias block's 1 uA W 2 L 4 diode
xta1 ts psv vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.2 as=0.2 pd=1.8 ps=1.8 ; W/L 0.42/40
xta2 tl psv ts vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.2 as=0.2 pd=1.8 ps=1.8 ; second of the pair

* start-up boost: 0.2 uA more tail while boost is high, which ends a few us before hold
* At 21 nA the tail, the mirror and the cascode nodes would take most of 100 us to charge after power-up, and the
* output would run away while they did. Both sides share the boost, so x, held by the preset, does not move. A
* larger boost upsets the pair more when it turns off (1 uA moved x by 15 mV at release, ff_cold).
xtb1 tb psv vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 0.21 uA, copy of the diode
xtb2 tl boostb tb vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; on while boost is high
xbp boostb boost vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; boost inverter
xbn boostb boost vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; boost inverter

* input pair in weak inversion, body on its tail; mid on the output side, so x falls as mid rises
xpa ca vcm tl tl sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=41 ps=41 ; 400 um2 for about 0.6 mV of threshold sigma
xpb cb mid tl tl sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=41 ps=41 ; matched to xpa

* Cascodes on da put both input drains one PMOS gate voltage above da. Without them the output side, about 0.6 V
* higher than da, shifted the pair's currents by 3 mV of input offset (tt).
xca da da ca tl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; in the pair's n-well
xcb x da cb tl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to xca

* mirror load, its threshold refers to the input one to one in weak inversion
xna da da vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=21 ps=21 ; 200 um2
xnb x da vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=21 ps=21 ; matched to xna

* integrating capacitor: 0.29 uS into 8 pF crosses near 6 kHz
xci1 x vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 ; 2 pF unit
xci2 x vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 ; 2 pF unit
xci3 x vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 ; 2 pF unit
xci4 x vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 ; 2 pF unit

* native follower into cmr on a 0.3 uA sink
* A native device keeps x about 0.35 V over cmr, which leaves the pair and its cascodes their headroom at 3.0 V;
* a g5v0d10v5 follower would put x near 1.9 V, above the tail's reach at ss_cold. The sink sets how much current
* the DDOFAs may push into cmr (two of them, 3 sigma about 130 nA).
xnf vdda x cmr vss sky130_fd_pr__nfet_05v0_nvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; weak inversion
xns cmr nsv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=4 ad=0.17 as=0.17 pd=1.78 ps=1.78 ; 0.3 uA, copy of the bias block's W 2 L 4 diode

* preset: while hold is high, x sits on a diode copy of the follower with its source on vcm
* The integrator could only slew x up from 0 V at 21 nA into 8 pF, about half a millisecond, so the hold puts it
* where the follower leaves cmr on vcm. The copy is ten units of the follower at ten times its current, so it
* charges the capacitor in a few us at the follower's own density.
xnr1 xp xp vcm vss sky130_fd_pr__nfet_05v0_nvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; ten units of xnf, one draw each
xnr2 xp xp vcm vss sky130_fd_pr__nfet_05v0_nvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit
xnr3 xp xp vcm vss sky130_fd_pr__nfet_05v0_nvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit
xnr4 xp xp vcm vss sky130_fd_pr__nfet_05v0_nvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit
xnr5 xp xp vcm vss sky130_fd_pr__nfet_05v0_nvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit
xnr6 xp xp vcm vss sky130_fd_pr__nfet_05v0_nvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit
xnr7 xp xp vcm vss sky130_fd_pr__nfet_05v0_nvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit
xnr8 xp xp vcm vss sky130_fd_pr__nfet_05v0_nvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit
xnr9 xp xp vcm vss sky130_fd_pr__nfet_05v0_nvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit
xnr10 xp xp vcm vss sky130_fd_pr__nfet_05v0_nvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit
xpr xp psv vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 3 uA
xsn xp hold x vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; preset TG, NMOS side
xsp xp holdb x vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; PMOS side
xip holdb hold vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; hold inverter
xin holdb hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; hold inverter

* wire-load estimates
cwt tl vss 5f
cwd da vss 5f
cwa ca vss 2f
cwb cb vss 2f
cwx x vss 5f
cwc cmr vss 10f
cwm mid vss 5f
cwp xp vss 3f
.ends cmservo
