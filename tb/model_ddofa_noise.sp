OVARC model_ddofa_noise: one DDOFA in the integrator-2 connection into a noiseless 281 kOhm, and the pairs' common-mode servo

.param vgate=0
.param range=1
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

* Common-mode servo with its loop closed at DC alone: smid follows the DC level of scmr through a 1 GOhm, 1 F
* low-pass, which leaves cmr where the servo's own offset puts it, and scmr sits on a 1 F capacitor that shorts it
* for the AC runs, with hold and boost low as after start-up. It is here, with a single operating point, because
* the servo's loop turns every point of a DC sweep into a gmin-stepping search.
xsv smid vcm scmr 0 0 psv nsv vdda 0 cmservo
vsm smid smids dc 0 ac 0
esm smids 0 sflt 0 1
rsf scmr sflt 1g
csf sflt 0 1
vsc scmr scs dc 0 ac 0
csc scs 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
source $ROOT/tb/model_vg.ngs

* port difference as it lands on the R node, then the C node current
op
let servo_cmr_mv = (v(scmr) - v(vcm))*1e3
echo "servo_cmr_mv = $&servo_cmr_mv"
noise v(r,vcm) vpz dec 10 100 1meg
setplot previous
wrdata model_ddofa_noise_port.dat onoise_spectrum
noise v(c,vcm) vpz dec 10 100 1meg
setplot previous
wrdata model_ddofa_noise_cnode.dat onoise_spectrum

* servo: current out of cmr into the short against mid, then the admittance into cmr with mid still
alter vpz ac = 0
alter vsm ac = 1
ac dec 10 1 10meg
wrdata model_ddofa_noise_servo_mid.dat v(smid) v(scmr) i(vsc)
alter vsm ac = 0
alter vsc ac = 1
ac dec 10 1 10meg
wrdata model_ddofa_noise_servo_cmr.dat v(scmr) v(scs) i(vsc)
.endc
.end
