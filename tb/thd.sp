* OVARC calibrated THD: 10 kHz, 1 Vpp differential, SAR in d_cosim, two whole periods after settling
.include $ROOT/cells/biquad.spice
.include $ROOT/cells/replica.spice
.include $ROOT/cells/ovarc_analog.spice
.param supply_start=0 supply_ramp=2u reset_release=2.2u
.include $ROOT/tb/bench_supplies.inc
.include $ROOT/tb/bench_logic.inc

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
save v(voutp) v(voutn) v(clk) v(rst_n) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(half)
tran 100n 300u 0 100n uic
wrdata thd.dat v(voutp) v(voutn) v(clk) v(rst_n) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(half)
.endc
.end
