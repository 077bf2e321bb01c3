* OVARC AC response at the reset code 10000, before calibration: f0 at -90 degrees and Q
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

ac dec 40 1k 1meg
let input = v(vinp) - v(vinn)
let output = v(voutp) - v(voutn)
wrdata ac.dat input output
.endc
.end
