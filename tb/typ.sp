* OVARC typical run: calibration, then passband gain, f0, Q and supply current from three tones
.include $ROOT/cells/biquad.spice
.include $ROOT/cells/replica.spice
.include $ROOT/cells/ovarc_analog.spice
.param supply_start=0 supply_ramp=2u reset_release=2.2u
.include $ROOT/tb/bench_supplies.inc
.include $ROOT/tb/bench_logic.inc

* 10, 50 and 150 kHz, 0.2 Vpp differential each, through the driver's 1 kOhm
vinp_a inp_a vcm sin(0 0.05 10k)
vinp_b inp_b inp_a sin(0 0.05 50k)
vinp_c inp_c inp_b sin(0 0.05 150k)
rinp inp_c vinp 1k
vinn_a inn_a vcm sin(0 -0.05 10k)
vinn_b inn_b inn_a sin(0 -0.05 50k)
vinn_c inn_c inn_b sin(0 -0.05 150k)
rinn inn_c vinn 1k

* d_cosim makes ngspice drop trtol to 1 for the whole circuit, so xtrtol puts back the usual 7. On the
* calib deck it left the pass codes, f0 and Q unchanged at tt, ss_hot and ff_cold.
.options reltol=1e-4 xtrtol=7
.control
set wr_singlescale
set wr_vecnames
save v(vinp) v(vinn) v(voutp) v(voutn) v(clk) v(rst_n) v(done) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(half) v(range) i(vsa) i(vsd)
tran 10n 200u 0 20n uic
linearize
wrdata typ.dat v(vinp) v(vinn) v(voutp) v(voutn) v(clk) v(rst_n) v(done) v(code4) v(code3) v(code2) v(code1)
+ v(code0) v(half) v(range) i(vsa) i(vsd)
.endc
.end
