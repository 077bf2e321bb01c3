OVARC model_passives: triode pairs R1 and R2 driven about vcm out of phase and in common mode, and the integrating capacitors

.param vgate=0
.param range=1
.include $ROOT/tb/model_bench.inc

* p at vcm + c + x and n at vcm + c - x, each through 1 kOhm and an ammeter
vc xc vcm 0
vx xp xc 0
bxn xn xc v = -v(xp, xc)

* pairs as the biquad uses them, midpoints floating, with their common-mode resistors and the hold off
rr1p xp r1ps 1k
vm1p r1ps r1p 0
rr1n xn r1ns 1k
vm1n r1ns r1n 0
xr1 r1p r1n xr1_mid vg vgr vcm vcm 0 vdda 0 rpair_r1
rr2p xp r2ps 1k
vm2p r2ps r2p 0
rr2n xn r2ns 1k
vm2n r2ns r2n 0
xr2 r2p r2n xr2_mid vg vgr vcm vcm 0 vdda 0 rpair_r2

* Copies with the hold switch on read the balance: it puts each midpoint on vcm, whereas a floating midpoint
* carries the same current through both sides and would hide a mismatch between them.
rs1p xp s1ps 1k
vs1p s1ps s1p 0
rs1n xn s1ns 1k
vs1n s1ns s1n 0
xs1 s1p s1n xs1_mid vg vgr vcm vcm vdda vdda 0 rpair_r1
rs2p xp s2ps 1k
vs2p s2ps s2p 0
rs2n xn s2ns 1k
vs2n s2ns s2n 0
xs2 s2p s2n xs2_mid vg vgr vcm vcm vdda vdda 0 rpair_r2

* C1 and C2 on vcm through an AC source
vc1 c1 vcm dc 0 ac 0
xc1 c1 0 capc1
vc2 c2 vcm dc 0 ac 0
xc2 c2 0 capc2

.options reltol=1e-6 abstol=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
source $ROOT/tb/model_vg.ngs

* Pin currents and midpoints over x = -0.4 to 0.4 V at seven common-mode offsets. The midpoint is read because
* each side's current depends on its pin and the midpoint together, and the model fits the sides one by one.
dc vx -0.4 0.4 0.01 vc -0.15 0.15 0.05
wrdata model_passives_pairs.dat v(vcm) v(r1p) v(r1n) v(xr1_mid) i(vm1p) i(vm1n) v(r2p) v(r2n) v(xr2_mid)
+ i(vm2p) i(vm2n)

* common mode alone, where the channel carries nothing and each pin's current is its Rc's
dc vc -0.4 0.4 0.01
wrdata model_passives_cm.dat v(vcm) v(r1p) v(r1n) i(vm1p) i(vm1n) v(r2p) v(r2n) i(vm2p) i(vm2n)

* small-signal conductance of each pin at x = 0, and the balance of the two sides with the midpoints on vcm
dc vx -0.005 0.005 0.01
let g1p = (i(vm1p)[1] - i(vm1p)[0])/(v(r1p)[1] - v(r1p)[0])
let g1n = (i(vm1n)[1] - i(vm1n)[0])/(v(r1n)[1] - v(r1n)[0])
let g2p = (i(vm2p)[1] - i(vm2p)[0])/(v(r2p)[1] - v(r2p)[0])
let g2n = (i(vm2n)[1] - i(vm2n)[0])/(v(r2n)[1] - v(r2n)[0])
let h1p = (i(vs1p)[1] - i(vs1p)[0])/(v(s1p)[1] - v(s1p)[0])
let h1n = (i(vs1n)[1] - i(vs1n)[0])/(v(s1n)[1] - v(s1n)[0])
let h2p = (i(vs2p)[1] - i(vs2p)[0])/(v(s2p)[1] - v(s2p)[0])
let h2n = (i(vs2n)[1] - i(vs2n)[0])/(v(s2n)[1] - v(s2n)[0])
let r1_kohm = 2/(g1p + g1n)/1e3
let r2_kohm = 2/(g2p + g2n)/1e3
let r1_balance_pct = 200*(h1p - h1n)/(h1p + h1n)
let r2_balance_pct = 200*(h2p - h2n)/(h2p + h2n)
echo "r1_kohm = $&r1_kohm"
echo "r2_kohm = $&r2_kohm"
echo "r1_balance_pct = $&r1_balance_pct"
echo "r2_balance_pct = $&r2_balance_pct"

* capacitors at 10 kHz
alter vc1 ac = 1
alter vc2 ac = 1
ac lin 1 10k 10k
wrdata model_passives_caps.dat i(vc1) i(vc2)
let c1_pf = mag(i(vc1))/(2*pi*10e3)*1e12
let c2_pf = mag(i(vc2))/(2*pi*10e3)*1e12
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
.endc
.end
