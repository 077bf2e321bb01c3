* Bench supplies and references, shared by the whole-circuit testbenches
* supplies with their source resistance and board decoupling; a deck sets supply_start (0 ramps them
* up from zero over supply_ramp, 1 holds them up from the start)
vsa vdda_src 0 pwl(0 {vdd*supply_start} {supply_ramp} {vdd})
rsa vdda_src vdda 0.5
csa vdda 0 100n
vsd vddd_src 0 pwl(0 {vddd*supply_start} {supply_ramp} {vddd})
rsd vddd_src vddd 0.5
csd vddd 0 100n

* common mode and replica reference from a buffered bench source, brought up with the supply because
* the isolated p-wells sit on vcm and would forward-bias into the deep n-well if vcm led vdda
vcm0 vcm_src 0 pwl(0 {1.0*supply_start} {supply_ramp} 1.0)
rcm vcm_src vcm 50
vrp0 vrefp_src 0 pwl(0 {1.4*supply_start} {supply_ramp} 1.4)
rrp vrefp_src vrefp 50
vrn0 vrefn_src 0 pwl(0 {0.6*supply_start} {supply_ramp} 0.6)
rrn vrefn_src vrefn 50

* 10 uA reference current with a 10 MOhm source
iref0 0 iref 10u
rref iref 0 10meg
cref iref 0 1p

* ADC input load on each output (the rest of C2 is on chip)
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p
