* gm/ID sweeps of the g5v0d10v5 devices
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option scale=1e-6
.param lch=1
.temp 27

* nfet, source and body grounded
vdn dn 0 1.0
vgn gn 0 0
xn dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l={lch} ad=2.9 as=2.9 pd=20.58 ps=20.58

* pfet, source and body on 3.3 V
vsp sp 0 3.3
vdp dp 0 2.3
vgp gp 0 3.3
xp dp gp sp sp sky130_fd_pr__pfet_g5v0d10v5 w=10 l={lch} ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set wr_singlescale
set wr_vecnames
foreach len 0.5 1 2 4 8
  alterparam lch = $len
  reset
  alter vdn dc = 1.0
  alter vdp dc = 2.3
  dc vgn 0 3.3 0.01
  wrdata nfet_l{$len}_a.csv i(vdn)
  alter vdn dc = 1.1
  alter vdp dc = 2.2
  dc vgn 0 3.3 0.01
  wrdata nfet_l{$len}_b.csv i(vdn)
  dc vgp 3.3 0 -0.01
  wrdata pfet_l{$len}_b.csv i(vdp)
  alter vdp dc = 2.3
  dc vgp 3.3 0 -0.01
  wrdata pfet_l{$len}_a.csv i(vdp)
end
.endc
.end
