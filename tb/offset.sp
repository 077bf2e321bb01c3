* OVARC untrimmed differential output offset, one operating point per mismatch sample
.include $ROOT/cells/biquad.spice
.include $ROOT/cells/replica.spice
.include $ROOT/cells/ovarc_analog.spice
.include $ROOT/tb/bench_supplies.inc
.include $ROOT/tb/bench_held.inc

* The reset code 10000 is held with no trim search, so each sample costs one operating point. The code
* barely moves the offset, because the DDOFA input offsets dominate it and the DC gain is unity at every
* code (tt sample 2 reads -136.7, -138.6 and -140.1 mV at codes 8, 16 and 24, schematic).
.param b0=0 b1=0 b2=0 b3=0 b4=1 hf=0 rg=0
.param supply_start=1 supply_ramp=1u

* inputs held at vcm through the driver's 1 kOhm
vinp0 inp_src vcm 0
rinp inp_src vinp 1k
vinn0 inn_src vcm 0
rinn inn_src vinn 1k

.control
* the DC loops through the C nodes defeat Newton, so the operating point comes from a 60 us ramp
optran 0 0 0 50n 60u 0
op
let vos = 1000 * (v(voutp) - v(voutn))
let vocm = (v(voutp) + v(voutn)) / 2
echo "vos_mv = $&vos"
echo "vocm_v = $&vocm"
.endc
.end
