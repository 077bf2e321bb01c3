OVARC core: DDOFA1 of the + half with its R1 pair, integrator-1 loop gain and DC port tracking

* supplies and bench references
vdda vdda 0 {vdd}
vcmsrc vcmb 0 1.0
rcm vcmb vcm 100
vvg vgb 0 2.3
rvg vgb vg 10k

* 10 uA into the DDOFA's bias diode, as the bias block's mirror gives it, with a 10 MOhm source
iibn 0 ibn 10u
ribn ibn 0 10meg

* port A: the input 100 mV above the low-pass node, both through 1 kOhm; the - half's R1 node held at vcm
vinsrc ins 0 1.1
rin ins inp 1k
vlpsrc lps 0 1.0
rlp lps lp 1k
vrnsrc rns 0 1.0
rrn rns r1n 1k

* integrator 1 with probes in series with both port B pins
xdut lp inp bp3 r1p4 r1p bp ibn vdda 0 ddofa
vz1a r1p4 r1p dc 0 ac 0
vz1b bp3 bp dc 0 ac 0
* R1 pair with its range part on vg and the hold released
xr1 r1p r1n xr1_mid vg vg vcm vcm 0 vdda 0 rpair_r1
* C1 as the four MIM units of capc1
xc1a bp 0 sky130_fd_pr__cap_mim_m3_1 w=30.5 l=30.5
xc1b bp 0 sky130_fd_pr__cap_mim_m3_1 w=30.5 l=30.5
xc1c bp 0 sky130_fd_pr__cap_mim_m3_1 w=30.5 l=30.5
xc1d bp 0 sky130_fd_pr__cap_mim_m3_1 w=30.5 l=30.5

* R1 trim device on its own gate source, read at DC, set up as the loop's pair
xrt tp tn xrt_mid vgt vgt vcm vcm 0 vdda 0 rpair_r1
vvgt vgt 0 2.3
vtp tp vcm 0.01
vtn tn vcm -0.01

.nodeset v(bp)=0.9 v(r1p)=1.0 v(xdut.a)=1.0 v(xdut.b)=1.0 v(xdut.oa)=1.45 v(xdut.ob)=1.45 v(xdut.fa)=0.5 v(xdut.fb)=0.5
.nodeset v(xdut.sp)=1.6 v(xdut.sn)=0.48 v(xdut.cmp)=1.3

.control
set num_threads=1

* vg for 141 kOhm a half on the R1 pair at this corner, channel and Rc together
dc vvgt 1.8 3.2 0.005
let rdev = 0.01/abs(i(vtp))
meas dc vgtrim find v(vgt) when rdev=141e3 cross=1
let vgkeep = vgtrim
alter vvg dc = vgkeep
echo "vg_trim_v = $&vgkeep"

* the DC loop through the C node defeats Newton, so the operating point comes from a 60 us transient
optran 0 0 0 50n 60u 0
op
let track = ((v(r1p) - v(bp)) - (v(inp) - v(lp)))*1000
echo "track_mv = $&track"

* loop gain, differential injection at v3 and v4: both feedback paths leave the one output stage, so both pins
* are broken; voltage injection alone, which reads high by about the ratio of the r1 node impedance to the v4 gate load
alter @vz1a[acmag] = 0.5
alter @vz1b[acmag] = -0.5
ac dec 40 10k 100meg
let t = -(v(r1p) - v(bp))/(v(r1p4) - v(bp3))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac f_cross when tdb=0 fall=last
meas ac phase find tph at=f_cross
let pm = 180 + phase
if pm > 180
  let pm = pm - 360
end
let f_mhz = f_cross/1e6
echo "pm_deg = $&pm"
echo "crossing_mhz = $&f_mhz"
.endc
.end
