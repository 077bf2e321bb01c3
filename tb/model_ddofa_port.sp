OVARC model_ddofa_port: one DDOFA in the integrator-1 connection, port A swept in common mode and difference

.param vgate=0
.param range=1
.include $ROOT/tb/model_bench.inc
.include $ROOT/tb/model_bias.inc

* port A on pa1 (v1, the lp pin) and pa2 (v2, the input pin), with vca setting the common mode and vda the
* difference; the R1 pair's p side loads the R node, and the C node (also v3) is held on vcm through an ammeter
vca pa1s 0 1.0
rpa1 pa1s pa1 1k
vda pa2s pa1s 0 ac 0
rpa2 pa2s pa2 1k
xdut pa1 pa2 c r ri ci ibn1 vdda 0 ddofa
viop ri r 0
vion ci c 0
vc c vcm 0
xr1 r vcm xr1_mid vg vgr vcm vcm vdda vdda 0 rpair_r1

.options reltol=1e-6 abstol=1e-14
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
source $ROOT/tb/model_vg.ngs

* common mode over vcm +/- 0.6 V at five differences
dc vca 0.4 1.6 0.02 vda -0.08 0.08 0.04
wrdata model_ddofa_port.dat v(vcm) v(pa1) v(pa2) v(c) v(r) i(viop) i(vion)

* port A difference against the R node and the output current, 1 kHz to 10 MHz
op
alter vda ac = 1
ac dec 10 1k 10meg
wrdata model_ddofa_port_ac.dat v(pa1) v(pa2) v(c) v(r) i(viop) i(vion)
.endc
.end
