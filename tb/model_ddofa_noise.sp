OVARC model_ddofa_noise: one DDOFA in the integrator-2 connection into a noiseless 281 kOhm

.param vgate=0
.include $ROOT/tb/model_bench.inc
.include $ROOT/tb/model_bias.inc

* port A held at vcm through a noiseless 1 kOhm, and hz reads the C node current across 281 kOhm
vpz pzs vcm 0 ac 1
rpz pzs pz 1k noisy=0
xdut vcm pz vcm r ri ci ibn1 vdda 0 ddofa
viop ri r 0
rz r vcm 281k noisy=0
crz r 0 100f
vion ci c 0
hz c vcm vion 281k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
source $ROOT/tb/model_vg.ngs

* port difference as it lands on the R node, then the C node current
op
noise v(r,vcm) vpz dec 10 100 1meg
setplot previous
wrdata model_ddofa_noise_port.dat onoise_spectrum
noise v(c,vcm) vpz dec 10 100 1meg
setplot previous
wrdata model_ddofa_noise_cnode.dat onoise_spectrum
.endc
.end
