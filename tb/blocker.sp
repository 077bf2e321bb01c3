* OVARC two-tone blocker above the band: 200 and 210 kHz, third-order product at 190 kHz
.include $ROOT/cells/biquad.spice
.include $ROOT/cells/replica.spice
.include $ROOT/cells/ovarc_analog.spice
.include $ROOT/tb/bench_supplies.inc
.include $ROOT/tb/bench_held.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hf=0 rg=0
.param supply_start=1 supply_ramp=1u

* 200 and 210 kHz, 0.5 Vpp differential each, through the driver's 1 kOhm
vinp_a inp_a vcm sin(0 0.125 200k)
vinp_b inp_b inp_a sin(0 0.125 210k)
rinp inp_b vinp 1k
vinn_a inn_a vcm sin(0 -0.125 200k)
vinn_b inn_b inn_a sin(0 -0.125 210k)
rinn inn_b vinn 1k

.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames

* the DC loops through the C nodes defeat Newton, so operating points come from a 60 us ramp
optran 0 0 0 50n 60u 0

* replica trim search, which leaves the found code and half applied
source $ROOT/tb/trim_search.ngs

* 50 us of settling, then one 100 us period of the 10 kHz grid that the tones and the product share
save v(vinp) v(vinn) v(voutp) v(voutn)
tran 20n 150u 0 20n
wrdata blocker.dat v(vinp) v(vinn) v(voutp) v(voutn)
.endc
.end
