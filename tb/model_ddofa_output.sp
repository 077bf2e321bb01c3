OVARC model_ddofa_output: one DDOFA in the integrator-2 connection, its C node swept

.param vgate=0
.param range=1
.include $ROOT/tb/model_bench.inc
.include $ROOT/tb/model_bias.inc

* port A on vcm and pb (v2, the bp pin), the R2 pair's p side on the R node, and the C node (the lp pin) set by vo
* through an ammeter, where vo's sine stays flat until the transient
vpb pbs 0 1.0 ac 0
rpb pbs pb 1k
xdut vcm pb vcm r ri ci ibn1 vdda 0 ddofa
viop ri r 0
vion ci c 0
vo c 0 dc 1.0 ac 0 sin(1.0 0 10k)
xr2 r vcm xr2_mid vg vgr vcm vcm vdda vdda 0 rpair_r2

.options reltol=1e-6 abstol=1e-14
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
source $ROOT/tb/model_vg.ngs

* C node over vcm +/- 0.6 V at three port A levels
dc vo 0.4 1.6 0.02 vpb 0.96 1.04 0.04
wrdata model_ddofa_output.dat v(vcm) v(pb) v(c) v(r) i(viop) i(vion)

* C node admittance, then port A against the R node with the R2 load
op
alter vo ac = 1
ac dec 10 1k 10meg
wrdata model_ddofa_output_ac.dat v(c) v(r) i(viop) i(vion)
alter vo ac = 0
alter vpb ac = 1
ac dec 10 1k 10meg
wrdata model_ddofa_gm_ac.dat v(pb) v(r) i(viop) i(vion)
alter vpb ac = 0

* C node swung 0.25 V at 10 kHz with port A on vcm, three periods, for the output's nonlinear capacitance
alter @vo[sin] = [ 1.0 0.25 10k ]
tran 20n 300u 0 20n
wrdata model_ddofa_output_tran.dat v(vcm) v(pb) v(c) v(r) i(viop) i(vion)
.endc
.end
