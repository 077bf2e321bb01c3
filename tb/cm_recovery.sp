* OVARC common-mode recovery: hold release after start-up, then a 2x full-scale burst at f0
.include $ROOT/cells/biquad.spice
.include $ROOT/cells/replica.spice
.include $ROOT/cells/ovarc_analog.spice
.include $ROOT/tb/bench_supplies.inc
.include $ROOT/tb/bench_held.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hf=0 rg=0
.param supply_start=1 supply_ramp=2u

* burst of ten periods at 100 kHz, 0.5 V a side (2 Vpp differential), through the driver's 1 kOhm
* The second source starts a whole number of periods later in antiphase, so the burst stops at a zero crossing.
.param amplitude=0.5 burst_start=200u burst_stop=300u
vinp0 inp_a vcm dc 0 sin(0 {amplitude} 100k {burst_start})
vinp1 inp_src inp_a dc 0 sin(0 {-amplitude} 100k {burst_stop})
rinp inp_src vinp 1k
vinn0 inn_a vcm dc 0 sin(0 {-amplitude} 100k {burst_start})
vinn1 inn_src inn_a dc 0 sin(0 {amplitude} 100k {burst_stop})
rinn inn_src vinn 1k

.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames

* the DC loops through the C nodes defeat Newton, so operating points come from a 60 us ramp
optran 0 0 0 50n 60u 0

* replica trim search with the supplies up, which leaves the found code and half applied
source $ROOT/tb/trim_search.ngs

* then the supplies ramp from zero at that code, so the hold starts high and is released
alterparam supply_start = 0
reset
save v(vinp) v(vinn) v(voutp) v(voutn) v(vcm) v(vdda) v(xdut.holda) v(xdut.readya) v(xdut.xfilt.bpp) v(xdut.xfilt.bpn)
+ v(xdut.xfilt.m1) v(xdut.xfilt.m2)
tran 50n 700u 0 100n uic
wrdata cm_recovery.dat v(vinp) v(vinn) v(voutp) v(voutn) v(vcm) v(vdda) v(xdut.holda) v(xdut.readya) v(xdut.xfilt.bpp)
+ v(xdut.xfilt.bpn) v(xdut.xfilt.m1) v(xdut.xfilt.m2)
.endc
.end
