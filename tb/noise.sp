* OVARC integrated output noise at the code that a replica trim search finds
.include $ROOT/cells/biquad.spice
.include $ROOT/cells/replica.spice
.include $ROOT/cells/ovarc_analog.spice
.include $ROOT/tb/bench_supplies.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hf=0 rg=0
.param supply_start=1 supply_ramp=1u

* inputs held at vcm through the driver's 1 kOhm, noiseless so only the IP is counted
vinp0 inp_src vcm dc 0 ac 1
rinp inp_src vinp 1k noisy=0
vinn0 inn_src vcm 0
rinn inn_src vinn 1k noisy=0

.include $ROOT/tb/bench_held.inc

* lone R2 unit on the trimmed vg, for the kit's triode noise against 4kT gds
xtest tdrain xdut.vg vcm vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=14 ad=0.6 as=0.6 pd=3.2 ps=3.2
itest vcm tdrain dc 0 ac 0

* transfer from each resistor node to the output, for the same correction
ir1p vcm xdut.xfilt.r1p dc 0 ac 0
ir1n vcm xdut.xfilt.r1n dc 0 ac 0
ir2p vcm xdut.xfilt.r2p dc 0 ac 0
ir2n vcm xdut.xfilt.r2n dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* the DC loops through the C nodes defeat Newton, so operating points come from a 60 us ramp
optran 0 0 0 50n 60u 0

* replica trim search, which leaves the found code and half applied
source $ROOT/tb/trim_search.ngs
op

* output noise, 100 Hz to 1 MHz, in V^2/Hz so that the kit's negative triode noise stays visible
set sqrnoise
noise v(voutp,voutn) vinp0 dec 40 100 1meg
setplot noise1
wrdata noise.dat onoise_spectrum
setplot noise2
print onoise_total

* kit noise of the lone triode unit at 100 kHz (a one-point sweep leaves no spectrum), and its resistance
alter itest ac = 1
noise v(tdrain,vcm) itest lin 2 90k 100k
setplot previous
let triode_psd = onoise_spectrum[1]
echo "triode_psd = $&triode_psd"
ac lin 1 1k 1k
let triode_ohm = mag(v(tdrain))
echo "triode_ohm = $&triode_ohm"
alter itest ac = 0

* transfer from the resistor nodes
alter ir1p ac = 1
ac dec 40 100 1meg
wrdata z_r1p.dat v(voutp,voutn)
alter ir1p ac = 0
alter ir1n ac = 1
ac dec 40 100 1meg
wrdata z_r1n.dat v(voutp,voutn)
alter ir1n ac = 0
alter ir2p ac = 1
ac dec 40 100 1meg
wrdata z_r2p.dat v(voutp,voutn)
alter ir2p ac = 0
alter ir2n ac = 1
ac dec 40 100 1meg
wrdata z_r2n.dat v(voutp,voutn)
.endc
.end
