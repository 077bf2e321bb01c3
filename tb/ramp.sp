* OVARC calibration with VDDA ramping after reset release, VDDD and the clock already up
.include $ROOT/cells/biquad.spice
.include $ROOT/cells/replica.spice
.include $ROOT/cells/ovarc_analog.spice
.param supply_start=0 supply_ramp=2u reset_release=2.2u

* VDDA from 0 to its corner value over ramp_time (a corner parameter), starting after reset release
vsa vdda_src 0 pwl(0 0 5u 0 {5u+ramp_time} {vdd})
rsa vdda_src vdda 0.5
csa vdda 0 100n
vsd vddd_src 0 pwl(0 0 {supply_ramp} {vddd})
rsd vddd_src vddd 0.5
csd vddd 0 100n

* bench references follow VDDA, so vcm never leads it
vcm0 vcm_src 0 pwl(0 0 5u 0 {5u+0.3*ramp_time} 1.0)
rcm vcm_src vcm 50
vrp0 vrefp_src 0 pwl(0 0 5u 0 {5u+0.3*ramp_time} 1.4)
rrp vrefp_src vrefp 50
vrn0 vrefn_src 0 pwl(0 0 5u 0 {5u+0.3*ramp_time} 0.6)
rrn vrefn_src vrefn 50
iref0 0 iref 10u
rref iref 0 10meg
cref iref 0 1p
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

.include $ROOT/tb/bench_logic.inc

* 50 kHz and 150 kHz tones, 0.2 Vpp differential each, through the driver's 1 kOhm
vinp_a inp_a vcm sin(0 0.05 50k)
vinp_b inp_b inp_a sin(0 0.05 150k)
rinp inp_b vinp 1k
vinn_a inn_a vcm sin(0 -0.05 50k)
vinn_b inn_b inn_a sin(0 -0.05 150k)
rinn inn_b vinn 1k

.options reltol=1e-4
.tran 10n {ramp_time+140u} 0 20n uic
.control
set wr_singlescale
set wr_vecnames
save v(vinp) v(vinn) v(voutp) v(voutn) v(clk) v(rst_n) v(done) v(chop) v(strobe) v(integ) v(pre) v(cmp)
+ v(code4) v(code3) v(code2) v(code1) v(code0) v(half) v(range) v(xdut.crp) v(xdut.crn) v(vdda) v(ready)
run
linearize
wrdata calib.dat v(vinp) v(vinn) v(voutp) v(voutn) v(clk) v(rst_n) v(done) v(chop) v(strobe) v(integ) v(pre)
+ v(cmp) v(code4) v(code3) v(code2) v(code1) v(code0) v(half) v(range) v(xdut.crp) v(xdut.crn) v(vdda) v(ready)
meas tran ready_at when v(ready)=0.9 rise=1
meas tran vdda_at_ready find v(vdda) at=ready_at
.endc
.end
