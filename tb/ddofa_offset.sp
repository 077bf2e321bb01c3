OVARC ddofa_offset: DDOFA input offset, output current ratio and output common-mode current

* supplies and bench references
vdda vdda 0 {vdd}
vcmsrc vcmb 0 1.0
rcm vcmb vcm 100
iiref vdda iref 10u
vvg vgb 0 2.3
rvg vgb vg 10k
vinsrc ins 0 1.0
rina ins ina 1k

* bias block; the other DDOFA feeds, the detector and the string top end on kit diodes
xbias iref ibn1 ibn2 ibn3 ibn4 ibn5 ibn6 ibdet istr psv nsv vdda 0 bias
xl2 ibn2 ibn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.3 as=9.3 pd=65 ps=65
xl3 ibn3 ibn3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.3 as=9.3 pd=65 ps=65
xl4 ibn4 ibn4 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.3 as=9.3 pd=65 ps=65
xl5 ibn5 ibn5 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.3 as=9.3 pd=65 ps=65
xl6 ibn6 ibn6 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.3 as=9.3 pd=65 ps=65
xdet ibdet ibdet 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
xstr istr vcm 0 sky130_fd_pr__res_high_po w=0.35 l=300

* DDOFA in the integrator-2 connection, port A on ina, port B on the R2 node; the C node is held at vcm through
* an ammeter, so the loop puts the input offset on r and the output currents on the two ammeters
xdut vcm ina vcm rr rr ion ibn1 vdda 0 ddofa
vion ion vcm 0
viop rr rrs 0
xr2 rrs vcm xr2_mid vg vg vcm vcm vdda vdda 0 rpair_r2
cwr rr 0 4f

* R2 trim device on its own gate source
xrt tp tn xrt_mid vgt vgt vcm vcm vdda vdda 0 rpair_r2
vvgt vgtb 0 pwl(0 1.8 60u 1.8 84u 3.0)
rvgt vgtb vgt 10k
vtp tp vcm 0.01
vtn tn vcm -0.01

.options reltol=1e-6 abstol=1e-14
.control
set num_threads=1

* vg for 281 kOhm on the R2 device at this corner, read on a slow ramp of its own gate
tran 50n 84u
let rdev = 0.01/abs(i(vtp))
meas tran vgtrim find v(vgt) when rdev=281e3 cross=1 from=61u
let vgkeep = vgtrim
alter vvg dc = vgkeep

* offset and output common-mode current with port A at zero
op
let vos = (v(rr) - v(vcm))*1000
let iop0 = i(viop)
let ion0 = i(vion)
let icm = (iop0 + ion0)*1e9
echo "offset_mv = $&vos"
echo "icm_na = $&icm"

* ratio Io-/Io+ from port A at +/- 50 mV; each op makes a new plot, so the currents are kept as strings
alter vinsrc dc = 1.05
op
let diop = i(viop)
let dion = i(vion)
set iop1 = "$&diop"
set ion1 = "$&dion"
alter vinsrc dc = 0.95
op
let ratio_pct = (-(i(vion) - $ion1)/(i(viop) - $iop1) - 1)*100
echo "ratio_err_pct = $&ratio_pct"
.endc
.end
