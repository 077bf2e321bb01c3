OVARC loop: DDOFA and CMFB phase margins in integrator 1, integrator 2 and the replica

* supplies and bench references
vdda vdda 0 {vdd}
vcmsrc vcmb 0 1.0
rcm vcmb vcm 100
iiref vdda iref 10u
vvg vgb 0 2.3
rvg vgb vg 10k
vinsrc insrc 0 1.0
rinp insrc inp 1k
rinn insrc inn 1k
vrsrc rsrc 0 1.0
rrinp rsrc rinp 5k
rrinn rsrc rinn 5k

* bias block with stand-ins for the detector diode and the top of the tuning string
xbias iref ibn1 ibn2 ibn3 ibn4 ibn5 ibn6 ibdet istr psv nsv vdda 0 bias
xdet ibdet ibdet 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
xstr istr vcm 0 sky130_fd_pr__res_high_po w=0.35 l=300

* biquad + half: probes in series with the port B pins of both integrators
xd1p outp inp bpp3 r1p4 r1p bpp ibn1 vdda 0 ddofa
vz1a r1p4 r1p dc 0 ac 0
vz1b bpp3 bpp dc 0 ac 0
xd2p vcm bpp vcm r2p4 r2p outp ibn2 vdda 0 ddofa
vz2 r2p4 r2p dc 0 ac 0
iz2 0 r2p4 dc 0 ac 0

* biquad - half
xd1n outn inn bpn r1n r1n bpn ibn3 vdda 0 ddofa
xd2n vcm bpn vcm r2n r2n outn ibn4 vdda 0 ddofa

* biquad passives, the 0.5 pF output loads and wire loads
xr1 r1p r1n m1 vg vg vcm cr1 hold vdda 0 rpair_r1
xr2 r2p r2n m2 vg vg vcm cr2 hold vdda 0 rpair_r2

* common-mode servos, probes between each servo's follower (cs) and its Rc ends (cr)
* Every operating point here comes from a 60 us transient, and the servos' integrators slew at 21 nA into 8 pF,
* so a hold that falls about 20 us into it presets them, as the hold block does in the IP
chold vdda hold 2p
rhold hold 0 10meg
xs1 m1 vcm cs1 hold hold psv nsv vdda 0 cmservo
vzs1 cr1 cs1 dc 0 ac 0
izs1 0 cr1 dc 0 ac 0
xs2 m2 vcm cs2 hold hold psv nsv vdda 0 cmservo
vzs2 cr2 cs2 dc 0 ac 0
izs2 0 cr2 dc 0 ac 0
xc1p bpp 0 capc1
xc1n bpn 0 capc1
xc2p outp 0 capc2
xc2n outn 0 capc2
cloadp outp 0 0.5p
cloadn outn 0 0.5p
cwbp bpp 0 8f
cwbn bpn 0 8f
cwop outp 0 8f
cwon outn 0 8f

* replica integrator, window switches stood in by their on resistance
xdrp vcm rinp vcm rrp4 rrp crp ibn5 vdda 0 ddofa
vzr rrp4 rrp dc 0 ac 0
izr 0 rrp4 dc 0 ac 0
xdrn vcm rinn vcm rrn rrn crn ibn6 vdda 0 ddofa
xrr rrp rrn xrr_mid vg vg vcm vcm 0 vdda 0 rpair_r2
xcrp crp 0 caprep
xcrn crn 0 caprep

* the Crep nodes in the precharge state, through the switch resistance
vcrp crp crpb 0
rcrp crpb vcm 5k
vcrn crn crnb 0
rcrn crnb vcm 5k

* CMFB probes: current injected into the node ahead of each DDOFA's split resistor
icm1 0 xd1p.cmd dc 0 ac 0
icm2 0 xd2p.cmd dc 0 ac 0
icmr 0 xdrp.cmd dc 0 ac 0

* R2 trim device on its own gate source, and a copy of the split resistor, both read at DC
xrt tp tn xrt_mid vgt vgt vcm vcm vdda vdda 0 rpair_r2
vvgt vgtb 0 pwl(0 1.8 60u 1.8 84u 3.0)
rvgt vgtb vgt 10k
vtp tp vcm 0.01
vtn tn vcm -0.01
xrs rs 0 0 sky130_fd_pr__res_high_po w=0.35 l=2
vrs rs 0 1

* starting point for the operating point
.nodeset v(inp)=1 v(inn)=1 v(bpp)=1 v(bpn)=1 v(outp)=1 v(outn)=1 v(r1p)=1 v(r1n)=1 v(r2p)=1 v(r2n)=1
.nodeset v(rrp)=1 v(rrn)=1 v(crp)=1 v(crn)=1
.nodeset v(xd1p.a)=1.0 v(xd1p.b)=1.0 v(xd1p.oa)=1.45 v(xd1p.ob)=1.45 v(xd1p.fa)=0.5 v(xd1p.fb)=0.5 v(xd1p.sp)=1.6 v(xd1p.sn)=0.48 v(xd1p.cmp)=1.3
.nodeset v(xd2p.a)=1.0 v(xd2p.b)=1.0 v(xd2p.oa)=1.45 v(xd2p.ob)=1.45 v(xd2p.fa)=0.5 v(xd2p.fb)=0.5 v(xd2p.sp)=1.6 v(xd2p.sn)=0.48 v(xd2p.cmp)=1.3
.nodeset v(xd1n.a)=1.0 v(xd1n.b)=1.0 v(xd1n.oa)=1.45 v(xd1n.ob)=1.45 v(xd1n.fa)=0.5 v(xd1n.fb)=0.5 v(xd1n.sp)=1.6 v(xd1n.sn)=0.48 v(xd1n.cmp)=1.3
.nodeset v(xd2n.a)=1.0 v(xd2n.b)=1.0 v(xd2n.oa)=1.45 v(xd2n.ob)=1.45 v(xd2n.fa)=0.5 v(xd2n.fb)=0.5 v(xd2n.sp)=1.6 v(xd2n.sn)=0.48 v(xd2n.cmp)=1.3
.nodeset v(xdrp.a)=1.0 v(xdrp.b)=1.0 v(xdrp.oa)=1.45 v(xdrp.ob)=1.45 v(xdrp.fa)=0.5 v(xdrp.fb)=0.5 v(xdrp.sp)=1.6 v(xdrp.sn)=0.48 v(xdrp.cmp)=1.3
.nodeset v(xdrn.a)=1.0 v(xdrn.b)=1.0 v(xdrn.oa)=1.45 v(xdrn.ob)=1.45 v(xdrn.fa)=0.5 v(xdrn.fb)=0.5 v(xdrn.sp)=1.6 v(xdrn.sn)=0.48 v(xdrn.cmp)=1.3

.control
set num_threads=1

* vg for 281 kOhm on the R2 device at this corner, read on a slow ramp of its own gate
tran 50n 84u uic
let rdev = 0.01/abs(i(vtp))
meas tran vgtrim find v(vgt) when rdev=281e3 cross=1 from=61u
let vgkeep = vgtrim
alter vvg dc = vgkeep

* the nested DC loops through the C nodes defeat Newton, so the operating point comes from a 60 us transient
optran 0 0 0 50n 60u 0
op
let rsplit = 1/abs(i(vrs))
echo "vg_trim_v = $&tran1.vgkeep"

* integrator 2, double injection at v4
alter @vz2[acmag] = 1
ac dec 40 10k 100meg
let tv = -v(r2p)/v(r2p4)
alter @vz2[acmag] = 0
alter @iz2[acmag] = 1
ac dec 40 10k 100meg
let ti = i(vz2)/(1 - i(vz2))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac f2 when tdb=0 fall=last
set f2_s = "$&f2"
meas ac ph2 find tph at=f2
let pm2 = 180 + ph2
if pm2 > 180
  let pm2 = pm2 - 360
end
set pm2_s = "$&pm2"
alter @iz2[acmag] = 0

* integrator 1, differential injection at v3 and v4: both feedback paths leave the one output stage, so both pins
* are broken; voltage injection alone, which reads high by about the ratio of the r1 node impedance to the v4 gate load
alter @vz1a[acmag] = 0.5
alter @vz1b[acmag] = -0.5
ac dec 40 10k 100meg
let t = -(v(r1p) - v(bpp))/(v(r1p4) - v(bpp3))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac f1 when tdb=0 fall=last
set f1_s = "$&f1"
meas ac ph1 find tph at=f1
let pm1 = 180 + ph1
if pm1 > 180
  let pm1 = pm1 - 360
end
set pm1_s = "$&pm1"
alter @vz1a[acmag] = 0
alter @vz1b[acmag] = 0

* replica, double injection at v4
alter @vzr[acmag] = 1
ac dec 40 10k 100meg
let tv = -v(rrp)/v(rrp4)
alter @vzr[acmag] = 0
alter @izr[acmag] = 1
ac dec 40 10k 100meg
let ti = i(vzr)/(1 - i(vzr))
let t = (ac4.tv*ti - 1)/(ac4.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fr when tdb=0 fall=last
set fr_s = "$&fr"
meas ac phr find tph at=fr
let pmr = 180 + phr
if pmr > 180
  let pmr = pmr - 360
end
set pmr_s = "$&pmr"
alter @izr[acmag] = 0

* CMFB loops, current injection ahead of the split resistor
alter @icm1[acmag] = 1
ac dec 40 10k 100meg
let t = -1/((v(xd1p.cmp) - v(xd1p.cmd))/op1.rsplit) - 1
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc1 when tdb=0 fall=last
meas ac phc1 find tph at=fc1
let pmc1 = 180 + phc1
if pmc1 > 180
  let pmc1 = pmc1 - 360
end
set pmc1_s = "$&pmc1"
alter @icm1[acmag] = 0
alter @icm2[acmag] = 1
ac dec 40 10k 100meg
let t = -1/((v(xd2p.cmp) - v(xd2p.cmd))/op1.rsplit) - 1
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc2 when tdb=0 fall=last
meas ac phc2 find tph at=fc2
let pmc2 = 180 + phc2
if pmc2 > 180
  let pmc2 = pmc2 - 360
end
set pmc2_s = "$&pmc2"
alter @icm2[acmag] = 0
alter @icmr[acmag] = 1
ac dec 40 10k 100meg
let t = -1/((v(xdrp.cmp) - v(xdrp.cmd))/op1.rsplit) - 1
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fcr when tdb=0 fall=last
meas ac phcr find tph at=fcr
let pmcr = 180 + phcr
if pmcr > 180
  let pmcr = pmcr - 360
end
set pmcr_s = "$&pmcr"

alter @icmr[acmag] = 0

* common-mode servos, double injection at cmr; their loops cross in the low kHz
alter @vzs1[acmag] = 1
ac dec 40 10 10meg
let tv = -v(cs1)/v(cr1)
alter @vzs1[acmag] = 0
alter @izs1[acmag] = 1
ac dec 40 10 10meg
let ti = i(vzs1)/(1 - i(vzs1))
let t = (ac9.tv*ti - 1)/(ac9.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fs1 when tdb=0 fall=last
set fs1_s = "$&fs1"
meas ac phs1 find tph at=fs1
let pms1 = 180 + phs1
if pms1 > 180
  let pms1 = pms1 - 360
end
set pms1_s = "$&pms1"
alter @izs1[acmag] = 0
alter @vzs2[acmag] = 1
ac dec 40 10 10meg
let tv = -v(cs2)/v(cr2)
alter @vzs2[acmag] = 0
alter @izs2[acmag] = 1
ac dec 40 10 10meg
let ti = i(vzs2)/(1 - i(vzs2))
let t = (ac11.tv*ti - 1)/(ac11.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fs2 when tdb=0 fall=last
set fs2_s = "$&fs2"
meas ac phs2 find tph at=fs2
let pms2 = 180 + phs2
if pms2 > 180
  let pms2 = pms2 - 360
end
set pms2_s = "$&pms2"

echo "integrator 1: $pm1_s deg at $f1_s Hz, integrator 2: $pm2_s deg at $f2_s Hz, replica: $pmr_s deg at $fr_s Hz"
echo "CMFB: $pmc1_s, $pmc2_s, $pmcr_s deg"
echo "servos: $pms1_s deg at $fs1_s Hz, $pms2_s deg at $fs2_s Hz"
let pm = min(min($pm1_s, $pm2_s), $pmr_s)
let cpm = min(min($pmc1_s, $pmc2_s), $pmcr_s)
echo "pm_deg = $&pm"
echo "cmfb_pm_deg = $&cpm"
let spm = min($pms1_s, $pms2_s)
echo "servo_pm_deg = $&spm"
.endc
.end
