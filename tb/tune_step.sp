* Half step of the tuning string against one code step, read on a lone R2 triode unit at vg
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice @PROCESS@
.include ../../cells/tune.spice
.param vdd=@VDD@ b0=0 b1=0 b2=0 b3=0 b4=0 hf=0 rg=1
.temp @TEMP@

* supply, vcm through the bench's 50 Ohm, string current as the bias block gives it
vdda vdda 0 {vdd}
vcm0 vcm_src 0 1.0
rcm vcm_src vcm 50
ist vdda istr 5u

* static code and half at VDDA levels, as the up-shifters hold them after done
vb0 b0 0 {b0*vdd}
vb0b b0b 0 {(1-b0)*vdd}
vb1 b1 0 {b1*vdd}
vb1b b1b 0 {(1-b1)*vdd}
vb2 b2 0 {b2*vdd}
vb2b b2b 0 {(1-b2)*vdd}
vb3 b3 0 {b3*vdd}
vb3b b3b 0 {(1-b3)*vdd}
vb4 b4 0 {b4*vdd}
vb4b b4b 0 {(1-b4)*vdd}
vh half 0 {hf*vdd}
vhb halfb 0 {(1-hf)*vdd}
vr range 0 {rg*vdd}
vrb rangeb 0 {(1-rg)*vdd}

xtune b0 b0b b1 b1b b2 b2b b3 b3b b4 b4b half halfb range rangeb istr vg vgr vcm vdda 0 tune

* triode unit at 10 mV, body and source on vcm
vt tdrain vcm 10m
xtest tdrain vg vcm vcm sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2

.control
set num_threads=1
let code = 0
while code le 31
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
  alterparam hf = 0
  reset
  op
  let conductance = -i(vt)/0.01
  echo "low $&code $&v(vg) $&conductance"
  alterparam hf = 1
  reset
  op
  let conductance = -i(vt)/0.01
  echo "high $&code $&v(vg) $&conductance"
  let code = code + 1
end
.endc
.end
