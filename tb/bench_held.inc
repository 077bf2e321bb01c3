* Whole analog part with the logic outputs held, shared by the static whole-filter testbenches
* the deck sets b0 to b4 (the code), hf (half) and rg (range), and feeds vinp and vinn

* trial code, half and replica phases through kit buffers at vddd
vc0 c0 0 {b0*vddd}
vc1 c1 0 {b1*vddd}
vc2 c2 0 {b2*vddd}
vc3 c3 0 {b3*vddd}
vc4 c4 0 {b4*vddd}
vhf chf 0 {hf*vddd}
vrg crg 0 {rg*vddd}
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
xbrg crg 0 0 vddd vddd range sky130_fd_sc_hd__buf_2
xbpr cpre 0 0 vddd vddd pre sky130_fd_sc_hd__buf_2
xbin cint 0 0 vddd vddd integ sky130_fd_sc_hd__buf_2
xbst cstb 0 0 vddd vddd strobe sky130_fd_sc_hd__buf_2
xbch cchop 0 0 vddd vddd chop sky130_fd_sc_hd__buf_2

xdut vinp vinn voutp voutn vcm vrefp vrefn iref code0 code1 code2 code3 code4 half range pre integ strobe chop cmp ready
+ vdda vddd 0 ovarc_analog
ccmp cmp 0 2f
crdy ready 0 2f
