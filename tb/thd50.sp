* OVARC THD of one 1 Vpp differential tone at 50 kHz at the code that a replica trim search finds
.include $ROOT/cells/biquad.spice
.include $ROOT/cells/replica.spice
.include $ROOT/cells/ovarc_analog.spice
.include $ROOT/tb/bench_supplies.inc
.include $ROOT/tb/bench_held.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hf=0
.param supply_start=1 supply_ramp=1u

* 50 kHz through the driver's 1 kOhm, amplitude per side (0.25 V is 1 Vpp differential)
.param amplitude=0.25
vinp0 inp_src vcm dc 0 sin(0 {amplitude} 50k)
rinp inp_src vinp 1k
vinn0 inn_src vcm dc 0 sin(0 {-amplitude} 50k)
rinn inn_src vinn 1k

.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames

* the DC loops through the C nodes defeat Newton, so operating points come from a 60 us ramp
optran 0 0 0 50n 60u 0

source $ROOT/tb/trim_search.ngs

* The tone runs 300 us before the last 100 us that the post script reads, so that the halves' common mode has
* settled.
save v(voutp) v(voutn) v(vcm) v(xdut.xfilt.bpp) v(xdut.xfilt.bpn)
tran 100n 400u 0 100n
wrdata thd50.dat v(voutp) v(voutn) v(vcm) v(xdut.xfilt.bpp) v(xdut.xfilt.bpn)
.endc
.end
