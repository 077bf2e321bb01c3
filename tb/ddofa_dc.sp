OVARC ddofa_dc: port A sweep in the integrator-2 connection, input-referred noise and supply current

* supplies and bench references
vdda vdda 0 {vdd}
vcmsrc vcmb 0 1.0
rcm vcmb vcm 100
iiref vdda iref 10u
vvg vgb 0 2.3
rvg vgb vg 10k
vinsrc ins 0 dc 1.0 ac 1 pwl(0 1.0 40u 1.0 50u 0.7 450u 1.3)
rina ins ina 1k

* bias block with stand-ins for the detector diode and the top of the tuning string
xbias iref ibn1 ibn2 ibn3 ibn4 ibn5 ibn6 ibdet istr psv nsv vdda 0 bias
xdet ibdet ibdet 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
xstr istr vcm 0 sky130_fd_pr__res_high_po w=0.35 l=300

* DDOFA under test, integrator 2: port A on ina, port B on r2; the C node is held at vcm through an ammeter
xdut vcm ina vcm r2p r2p ionp ibm vam 0 ddofa
vamm vdda vam 0
vbmm ibn1 ibm 0
vionp ionp vcm 0
xr2 r2p r2n xr2_mid vg vg vcm vcm vdda vdda 0 rpair_r2
xdn vcm vcm vcm r2n r2n ionn ibn2 vdda 0 ddofa
vionn ionn vcm 0
cwr2p r2p 0 4f

* noise copy: the same connection into a noiseless 281 kOhm, so only the DDOFA's own noise is read
xdnz vcm ina vcm rz rz ionz ibn3 vdda 0 ddofa
vionz ionz ionzm 0
hionz ionzm vcm vionz 281k
rz rz vcm 281k noisy=0
crz rz 0 100f

* the other three DDOFAs on the rails, quiet
xq4 vcm vcm vcm r4 r4 i4 ibn4 vdda 0 ddofa
r4 r4 vcm 281k
vi4 i4 vcm 0
xq5 vcm vcm vcm r5 r5 i5 ibn5 vdda 0 ddofa
r5 r5 vcm 281k
vi5 i5 vcm 0
xq6 vcm vcm vcm r6 r6 i6 ibn6 vdda 0 ddofa
r6 r6 vcm 281k
vi6 i6 vcm 0

* R2 trim device on its own gate source
xrt tp tn xrt_mid vgt vgt vcm vcm vdda vdda 0 rpair_r2
vvgt vgtb 0 pwl(0 1.8 60u 1.8 84u 3.0)
rvgt vgtb vgt 10k
vtp tp vcm 0.01
vtn tn vcm -0.01

.control
set num_threads=1

* vg for 281 kOhm on the R2 device at this corner, read on a slow ramp of its own gate
tran 50n 84u
let rdev = 0.01/abs(i(vtp))
meas tran vgtrim find v(vgt) when rdev=281e3 cross=1 from=61u
let vgkeep = vgtrim
alter vvg dc = vgkeep

* idle supply current over 30 to 40 us: the DUT's own pins, and the rest taken as the bias block's
* then port A from vcm - 0.3 V to vcm + 0.3 V in 400 us, slow enough that the loop lag is under 0.1 mV
tran 50n 450u
let iddut = i(vamm) + i(vbmm)
meas tran ddofa_a avg iddut from=30u to=40u
meas tran total_a avg i(vdda) from=30u to=40u
let err = abs((v(r2p) - v(vcm)) - (v(ina) - v(vcm)))*1000
meas tran port_a_err_mv max err from=50u to=450u
meas tran port_a_err_250_mv max err from=83.4u to=416.6u
let ddofa_ua = ddofa_a*1e6
let bias_ua = -total_a*1e6 - 6*ddofa_ua
echo "ddofa_idd_ua = $&ddofa_ua"
echo "bias_idd_ua = $&bias_ua"

* input-referred noise into the noiseless load, 1 kHz to 200 kHz (the integrated plot comes first)
op
noise v(ionzm,vcm) vinsrc dec 20 1k 200k
let navg = inoise_total/sqrt(199e3)*1e9
set vn_s = "$&navg"
setplot previous
let s = inoise_spectrum*1e9
let s10k = s[20]
let s100k = s[40]
echo "vn_10k_nv = $&s10k"
echo "vn_100k_nv = $&s100k"
echo "vn_in_nv = $vn_s"
.endc
.end
