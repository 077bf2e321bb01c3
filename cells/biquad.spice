* Pseudo-differential DDOFA MOS-C biquad, low-pass output on the C2 nodes
.subckt biquad inp inn outp outn vg vgr vcm hold boost ibn1 ibn2 ibn3 ibn4 psv nsv vdda vss

* + half: integrator 1 forces r1 - bp = in - lp, integrator 2 forces r2 = bp
xd1p outp inp bpp r1p r1p bpp ibn1 vdda vss ddofa
xd2p vcm bpp vcm r2p r2p outp ibn2 vdda vss ddofa

* - half
xd1n outn inn bpn r1n r1n bpn ibn3 vdda vss ddofa
xd2n vcm bpn vcm r2n r2n outn ibn4 vdda vss ddofa

* resistor pairs across the halves, midpoints floating, Rc from each pin to a servo that holds mid on vcm
xr1 r1p r1n m1 vg vgr vcm cmr1 hold vdda vss rpair_r1
xr2 r2p r2n m2 vg vgr vcm cmr2 hold vdda vss rpair_r2
xs1 m1 vcm cmr1 hold boost psv nsv vdda vss cmservo
xs2 m2 vcm cmr2 hold boost psv nsv vdda vss cmservo

* C1 on bp, C2 on lp (the 0.5 pF output load makes up C2)
xc1p bpp vss capc1
xc1n bpn vss capc1
xc2p outp vss capc2
xc2n outn vss capc2

* wire-load estimates
cwbp bpp vss 8f
cwbn bpn vss 8f
cwop outp vss 8f
cwon outn vss 8f
.ends biquad
