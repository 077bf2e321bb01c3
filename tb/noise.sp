* OVARC integrated output noise at the code that a replica trim search finds
.include $ROOT/cells/biquad.spice
.include $ROOT/cells/replica.spice
.include $ROOT/cells/ovarc_analog.spice
.include $ROOT/tb/bench_supplies.inc
.param b0=0 b1=0 b2=0 b3=0 b4=1 hf=0
.param supply_start=1 supply_ramp=1u

* inputs held at vcm through the driver's 1 kOhm, noiseless so only the IP is counted
vinp0 inp_src vcm dc 0 ac 1
rinp inp_src vinp 1k noisy=0
vinn0 inn_src vcm 0
rinn inn_src vinn 1k noisy=0

* logic outputs: trial code, half and replica phases through kit buffers at vddd
vc0 c0 0 {b0*vddd}
vc1 c1 0 {b1*vddd}
vc2 c2 0 {b2*vddd}
vc3 c3 0 {b3*vddd}
vc4 c4 0 {b4*vddd}
vhf chf 0 {hf*vddd}
vpre cpre 0 pwl(0 {vddd} 1u {vddd} 1.001u 0)
vint cint 0 pwl(0 0 1.2u 0 1.201u {vddd} 2.2u {vddd} 2.201u 0)
vstb cstb 0 0
vchp cchop 0 0
xbc0 c0 0 0 vddd vddd code0 sky130_fd_sc_hd__buf_2
xbc1 c1 0 0 vddd vddd code1 sky130_fd_sc_hd__buf_2
xbc2 c2 0 0 vddd vddd code2 sky130_fd_sc_hd__buf_2
xbc3 c3 0 0 vddd vddd code3 sky130_fd_sc_hd__buf_2
xbc4 c4 0 0 vddd vddd code4 sky130_fd_sc_hd__buf_2
xbhf chf 0 0 vddd vddd half sky130_fd_sc_hd__buf_2
xbpr cpre 0 0 vddd vddd pre sky130_fd_sc_hd__buf_2
xbin cint 0 0 vddd vddd integ sky130_fd_sc_hd__buf_2
xbst cstb 0 0 vddd vddd strobe sky130_fd_sc_hd__buf_2
xbch cchop 0 0 vddd vddd chop sky130_fd_sc_hd__buf_2

xdut vinp vinn voutp voutn vcm vrefp vrefn iref code0 code1 code2 code3 code4 half pre integ strobe chop cmp ready
+ vdda vddd 0 ovarc_analog
ccmp cmp 0 2f
crdy ready 0 2f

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

* replica trim search, MSB first
let code = 0
let bit = 16
while bit >= 1
  let trial = code + bit
  let t4 = floor(trial/16) - 2*floor(trial/32)
  let t3 = floor(trial/8) - 2*floor(trial/16)
  let t2 = floor(trial/4) - 2*floor(trial/8)
  let t1 = floor(trial/2) - 2*floor(trial/4)
  let t0 = trial - 2*floor(trial/2)
  alterparam b4 = $&t4
  alterparam b3 = $&t3
  alterparam b2 = $&t2
  alterparam b1 = $&t1
  alterparam b0 = $&t0
  reset
  tran 5n 3.2u
  let swing = v(xdut.crp) - v(xdut.crn)
  meas tran swing_end find swing at=3.1u
  if swing_end gt 0
    let code = trial
  end
  destroy
  let bit = bit / 2
end

* The SAR's chopped pass runs half a step up and ends on this code or the one below, so one
* more trial at the found code with half set gives the sum of both passes. The sum is made before
* the run because destroy removes what the run's plot holds.
let t4 = floor(code/16) - 2*floor(code/32)
let t3 = floor(code/8) - 2*floor(code/16)
let t2 = floor(code/4) - 2*floor(code/8)
let t1 = floor(code/2) - 2*floor(code/4)
let t0 = code - 2*floor(code/2)
alterparam b4 = $&t4
alterparam b3 = $&t3
alterparam b2 = $&t2
alterparam b1 = $&t1
alterparam b0 = $&t0
alterparam hf = 1
let total = 2 * code - 1
reset
tran 5n 3.2u
let swing = v(xdut.crp) - v(xdut.crn)
meas tran swing_end find swing at=3.1u
if swing_end gt 0
  let total = 2 * code
end
destroy
if total lt 0
  let total = 0
end
let code = floor(total/2)
let trim_half = total - 2 * code
echo "trim_code = $&code"
echo "trim_half = $&trim_half"

* operating point at the trimmed code and half
let t4 = floor(code/16) - 2*floor(code/32)
let t3 = floor(code/8) - 2*floor(code/16)
let t2 = floor(code/4) - 2*floor(code/8)
let t1 = floor(code/2) - 2*floor(code/4)
let t0 = code - 2*floor(code/2)
alterparam b4 = $&t4
alterparam b3 = $&t3
alterparam b2 = $&t2
alterparam b1 = $&t1
alterparam b0 = $&t0
alterparam hf = $&trim_half
reset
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
