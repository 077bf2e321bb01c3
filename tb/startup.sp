* OVARC start-up: both supplies ramp from zero, the logic held in reset
.include $ROOT/cells/biquad.spice
.include $ROOT/cells/replica.spice
.include $ROOT/cells/ovarc_analog.spice
.param supply_start=0 supply_ramp=2u
.include $ROOT/tb/bench_supplies.inc

* inputs at vcm through the driver's 1 kOhm
rinp vcm vinp 1k
rinn vcm vinn 1k

* logic in reset: code 10000, half, range and every phase low
xbc0 0 0 0 vddd vddd code0 sky130_fd_sc_hd__buf_2
xbc1 0 0 0 vddd vddd code1 sky130_fd_sc_hd__buf_2
xbc2 0 0 0 vddd vddd code2 sky130_fd_sc_hd__buf_2
xbc3 0 0 0 vddd vddd code3 sky130_fd_sc_hd__buf_2
xbc4 vddd 0 0 vddd vddd code4 sky130_fd_sc_hd__buf_2
xbhf 0 0 0 vddd vddd half sky130_fd_sc_hd__buf_2
xbrg 0 0 0 vddd vddd range sky130_fd_sc_hd__buf_2
xbpr 0 0 0 vddd vddd pre sky130_fd_sc_hd__buf_2
xbin 0 0 0 vddd vddd integ sky130_fd_sc_hd__buf_2
xbst 0 0 0 vddd vddd strobe sky130_fd_sc_hd__buf_2
xbch 0 0 0 vddd vddd chop sky130_fd_sc_hd__buf_2

xdut vinp vinn voutp voutn vcm vrefp vrefn iref code0 code1 code2 code3 code4 half range pre integ strobe chop cmp ready
+ vdda vddd 0 ovarc_analog
ccmp cmp 0 2f
crdy ready 0 2f

.control
set wr_singlescale
set wr_vecnames
tran 20n 60u uic
linearize
wrdata startup.dat v(xdut.xfilt.bpp) v(xdut.xfilt.bpn) v(voutp) v(voutn) v(xdut.xfilt.r1p) v(xdut.xfilt.r1n)
+ v(xdut.xfilt.r2p) v(xdut.xfilt.r2n) v(xdut.xrep.rrp) v(xdut.xrep.rrn) v(xdut.xfilt.m1) v(xdut.xfilt.m2)
+ v(xdut.xrep.mr) v(vdda) v(vddd)
.endc
.end
