* OVARC THD of one 1 Vpp differential tone at 50 kHz at the code that a replica trim search finds
.include $ROOT/cells/biquad.spice
.include $ROOT/cells/replica.spice
.include $ROOT/cells/ovarc_analog.spice
.include $ROOT/tb/bench_supplies.inc
.include $ROOT/tb/bench_held.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hf=0 rg=0
.param supply_start=1 supply_ramp=1u

* 50 kHz through the driver's 1 kOhm, amplitude per side (0.25 V is 1 Vpp differential); the datasheet
* sweeps the tone over multiples of 10 kHz, so the analysed window always holds whole periods
.param amplitude=0.25 tone=50k
.csparam tone_hz={tone}
vinp0 inp_src vcm dc 0 sin(0 {amplitude} {tone})
rinp inp_src vinp 1k
vinn0 inn_src vcm dc 0 sin(0 {-amplitude} {tone})
rinn inn_src vinn 1k

.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames

* the DC loops through the C nodes defeat Newton, so operating points come from a 60 us ramp
optran 0 0 0 50n 60u 0

source $ROOT/tb/trim_search.ngs
echo "tone_hz = $&tone_hz"

* 50 us of settling at the found code, then the window that the post script reads: 100 us, or two periods
* below 20 kHz, at 200 steps a period or finer
let window = max(100e-6, 2 / tone_hz)
let tstop = 50e-6 + window
let tstep = min(100e-9, 1 / (200 * tone_hz))
save v(voutp) v(voutn) v(vcm) v(xdut.xfilt.bpp) v(xdut.xfilt.bpn)
tran $&tstep $&tstop 0 $&tstep
wrdata thd50.dat v(voutp) v(voutn) v(vcm) v(xdut.xfilt.bpp) v(xdut.xfilt.bpn)

* overdrive of the main units beside the midpoint at the end of the run, R2 pair and replica
let ov_r2 = @m.xdut.xfilt.xr2.xpa3.msky130_fd_pr__nfet_g5v0d10v5[vgs] - @m.xdut.xfilt.xr2.xpa3.msky130_fd_pr__nfet_g5v0d10v5[vth]
let ov_rep = @m.xdut.xrep.xrr.xpa3.msky130_fd_pr__nfet_g5v0d10v5[vgs] - @m.xdut.xrep.xrr.xpa3.msky130_fd_pr__nfet_g5v0d10v5[vth]
let overdrive = min(ov_r2, ov_rep)
echo "overdrive_v = $&overdrive"
.endc
.end
