* OVARC AC response at the code that a replica trim search finds: f0 three ways, and Q
.include $ROOT/cells/biquad.spice
.include $ROOT/cells/replica.spice
.include $ROOT/cells/ovarc_analog.spice
.include $ROOT/tb/bench_supplies.inc
.include $ROOT/tb/bench_held.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hf=0 rg=0
.param supply_start=1 supply_ramp=1u

* differential drive around vcm through the driver's 1 kOhm
vinp0 inp_src vcm dc 0 ac 0.5
rinp inp_src vinp 1k
vinn0 inn_src vcm dc 0 ac 0.5 180
rinn inn_src vinn 1k

.control
set wr_singlescale
set wr_vecnames

* the DC loops through the C nodes defeat Newton, so operating points come from a 60 us ramp
optran 0 0 0 50n 60u 0

source $ROOT/tb/trim_search.ngs

* each pair's channel common mode above vcm at the operating point, the lift that the replica does not share
op
let lift_r1 = 1e3*((v(xdut.xfilt.r1p) + v(xdut.xfilt.r1n))/2 - v(vcm))
let lift_r2 = 1e3*((v(xdut.xfilt.r2p) + v(xdut.xfilt.r2n))/2 - v(vcm))
let lift = lift_r1
if abs(lift_r2) > abs(lift_r1)
  let lift = lift_r2
end
echo "lift_r1_mv = $&lift_r1"
echo "lift_r2_mv = $&lift_r2"
echo "lift_mv = $&lift"

ac dec 40 1k 1meg
let input = v(vinp) - v(vinn)
let output = v(voutp) - v(voutn)
wrdata ac.dat input output
.endc
.end
