* Supplies, references and tuning line of the model's block decks
* the deck sets vgate, or 0 for the deck to trim the R2 device to 281 kOhm itself, and range (1 puts vgr on vg)
.csparam vgfix={vgate}

vdda vdda 0 {vdd}
vcmsrc vcmb 0 1.0
rcm vcmb vcm 100
vvg vgb 0 2.3
rvg vgb vg 10k
bvgr vgr 0 v = {range}*v(vg)

* R2 trim device on its own gate source
xrt tp tn xrt_mid vgt vgrt vcm vcm vdda vdda 0 rpair_r2
vvgt vgtb 0 pwl(0 1.8 60u 1.8 84u 3.0)
rvgt vgtb vgt 10k
bvgrt vgrt 0 v = {range}*v(vgt)
vtp tp vcm 0.01
vtn tn vcm -0.01
