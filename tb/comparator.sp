StrongARM comparator input offset, binary search on the differential input

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* inputs through the replica capacitor stand-in
vp psrc 0 dc 1.0
vn nsrc 0 dc 1.0
rp psrc inp 100k
rn nsrc inn 100k
cp inp 0 2.8p
cn inn 0 2.8p

* strobe: one 500 ns pulse, bridge-like source into a kit buffer and an up shifter
vstb stbsrc 0 pulse(0 {vddd} 200n 0.5n 0.5n 500n 2u)
rstb stbsrc stbr 1k
xbuf stbr 0 0 vddd vddd stbd sky130_fd_sc_hd__buf_2
xup stbd strobe strobeb vddd vdda 0 ls_up
cstbb strobeb 0 20f

* comparator under test
xdut inp inn strobe outp outn vdda 0 strongarm

* both outputs into down shifters and kit buffers, outn as a dummy
xdp outp cmp vdda vddd 0 ls_down
xdn outn cmpn vdda vddd 0 ls_down
xbp cmp 0 0 vddd vddd cmpb sky130_fd_sc_hd__buf_2
xbn cmpn 0 0 vddd vddd cmpnb sky130_fd_sc_hd__buf_2
cbp cmpb 0 5f
cbn cmpnb 0 5f

.control
let span = 0.05
let lo = -span
let hi = span
let vd = 0
let halfvdd = 0
let bad = 0

* range check, read after the strobe has fallen
* Both ends must decide their own way, otherwise no offset is printed and the row fails.
foreach side -1 1
  let vd = $side*span
  alter vp dc = 1.0 + vd/2
  alter vn dc = 1.0 - vd/2
  tran 0.2n 1u
  let halfvdd = v(vddd)[0]/2
  meas tran cmpv find v(cmp) at=950n
  meas tran strobe_late find v(strobe) at=950n
  if strobe_late > 0.1
    let bad = 1
  end
  if $side > 0
    if cmpv < halfvdd
      let bad = 1
    end
  else
    if cmpv > halfvdd
      let bad = 1
    end
  end
end

if bad > 0
  echo "comparator range check failed: no offset printed"
else

  * binary search, 13 steps of the 100 mV span
  let i = 0
  while i < 13
    let vd = (lo + hi)/2
    alter vp dc = 1.0 + vd/2
    alter vn dc = 1.0 - vd/2
    tran 0.2n 1u
    meas tran cmpv find v(cmp) at=950n
    if cmpv > halfvdd
      let hi = vd
    else
      let lo = vd
    end
    let i = i + 1
  end
  let offset_mv = 1000*(lo + hi)/2
  print offset_mv
end
.endc
.end
