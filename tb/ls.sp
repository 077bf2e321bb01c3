Level shifters, up and down, delays and skew

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vtg tgch 0 1.0

* clock through a series R into a kit buffer, as a bridge output would be
vclk clksrc 0 pulse(0 {vddd} 20n 0.5n 0.5n 49.5n 100n)
rclk clksrc clkr 1k
xbuf clkr 0 0 vddd vddd lsin sky130_fd_sc_hd__buf_2

* up shifter under test
xup lsin out outb vddd vdda 0 ls_up

* TG gate load, 16 switches a side as at the deepest level of the tuning tree
xtn1 tgch out tgch 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn2 tgch out tgch 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn3 tgch out tgch 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn4 tgch out tgch 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn5 tgch out tgch 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn6 tgch out tgch 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn7 tgch out tgch 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn8 tgch out tgch 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn9 tgch out tgch 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn10 tgch out tgch 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn11 tgch out tgch 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn12 tgch out tgch 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn13 tgch out tgch 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn14 tgch out tgch 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn15 tgch out tgch 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn16 tgch out tgch 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp1 tgch outb tgch vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp2 tgch outb tgch vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp3 tgch outb tgch vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp4 tgch outb tgch vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp5 tgch outb tgch vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp6 tgch outb tgch vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp7 tgch outb tgch vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp8 tgch outb tgch vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp9 tgch outb tgch vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp10 tgch outb tgch vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp11 tgch outb tgch vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp12 tgch outb tgch vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp13 tgch outb tgch vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp14 tgch outb tgch vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp15 tgch outb tgch vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp16 tgch outb tgch vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* routing to the far end of the tree
cwire1 out 0 20f
cwire2 outb 0 20f

* down shifter, fed from the up shifter, into a kit buffer
xdown out dout vdda vddd 0 ls_down
xload dout 0 0 vddd vddd dload sky130_fd_sc_hd__buf_2
cload dload 0 5f

.control
tran 10p 240n
let hd = v(vddd)[0]/2
let ha = v(vdda)[0]/2

meas tran up_rise trig v(lsin) val=hd rise=2 targ v(out) val=ha rise=2
meas tran up_fall trig v(lsin) val=hd fall=2 targ v(out) val=ha fall=2
meas tran upb_fall trig v(lsin) val=hd rise=2 targ v(outb) val=ha fall=2
meas tran upb_rise trig v(lsin) val=hd fall=2 targ v(outb) val=ha rise=2
meas tran down_rise trig v(out) val=ha rise=2 targ v(dout) val=hd rise=2
meas tran down_fall trig v(out) val=ha fall=2 targ v(dout) val=hd fall=2

let up_rise_ns = up_rise*1e9
let up_fall_ns = up_fall*1e9
let upb_rise_ns = upb_rise*1e9
let upb_fall_ns = upb_fall*1e9
let down_rise_ns = down_rise*1e9
let down_fall_ns = down_fall*1e9
let skew_out = abs(up_rise - up_fall)*1e9
let skew_outb = abs(upb_rise - upb_fall)*1e9
let ls_skew_ns = skew_out
if skew_outb > skew_out
  let ls_skew_ns = skew_outb
end
print up_rise_ns up_fall_ns upb_rise_ns upb_fall_ns down_rise_ns down_fall_ns ls_skew_ns
.endc
.end
