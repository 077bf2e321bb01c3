* OVARC calibrated THD: 10 kHz, 1 Vpp differential, at the code that a replica trim search finds
.include $ROOT/cells/biquad.spice
.include $ROOT/cells/replica.spice
.include $ROOT/cells/ovarc_analog.spice
.include $ROOT/tb/bench_supplies.inc
.include $ROOT/tb/bench_held.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hf=0 rg=0
.param supply_start=1 supply_ramp=1u

* 10 kHz through the driver's 1 kOhm, amplitude per side (0.25 V is 1 Vpp differential)
.param amplitude=0.25
vinp0 inp_src vcm sin(0 {amplitude} 10k)
rinp inp_src vinp 1k
vinn0 inn_src vcm sin(0 {-amplitude} 10k)
rinn inn_src vinn 1k

.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames

* the DC loops through the C nodes defeat Newton, so operating points come from a 60 us ramp
optran 0 0 0 50n 60u 0

* replica trim search, which leaves the found code and half applied
source $ROOT/tb/trim_search.ngs

* The tone starts from the operating point at the found code, so 50 us of settling precede the
* two analysed periods.
save v(voutp) v(voutn)
tran 100n 250u 0 100n
wrdata thd.dat v(voutp) v(voutn)
.endc
.end
