Supply detector threshold on a slow VDDA ramp

* VDDD up first, VDDA ramps at 3 V/ms to the corner supply, then down to 2.6 V
vddd vddd 0 {vddd}
vdda vdda 0 pwl(0 0 {vdd/3000} {vdd} {vdd/3000+100u} {vdd} {2*vdd/3000-2.6/3000+100u} 2.6 {2*vdd/3000-2.6/3000+200u} 2.6)

* common mode from the bench
vcm vcmsrc 0 1.0
rcm vcmsrc vcm 1k

* bias block stand-in: 2 uA at 3 V, less while VDDA ramps
ribdet vdda ibdet 1meg

xdut vcm ibdet ready vdda 0 supply_detect
xdown ready rdy vdda vddd 0 ls_down
xbuf rdy 0 0 vddd vddd rdyb sky130_fd_sc_hd__buf_2
cload rdyb 0 5f

.control
tran 100n 1.6m 0 0.2u
let hd = v(vddd)[0]/2
meas tran t_rise when v(rdy)=hd rise=1
meas tran t_fall when v(rdy)=hd fall=1
meas tran ready_threshold_v find v(vdda) at=t_rise
meas tran ready_fall_v find v(vdda) at=t_fall
let early_end = t_rise - 20u
meas tran early_rdy_max max v(rdy) from=0 to=early_end
meas tran early_ready_max max v(ready) from=0 to=early_end
let hysteresis_mv = 1000*(ready_threshold_v - ready_fall_v)
let ready_glitch_v = early_rdy_max

* supply current with ready high, less the bias stand-in
meas tran vtop max v(vdda)
let t1 = vtop/3000 + 20u
let t2 = vtop/3000 + 90u
meas tran idda avg i(vdda) from=t1 to=t2
meas tran vbias find v(ibdet) at=t2
let detect_ua = 1e6*(-idda - (vtop - vbias)/1meg)
print ready_threshold_v hysteresis_mv ready_glitch_v early_ready_max detect_ua
.endc
.end
