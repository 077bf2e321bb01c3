* Replica reference divider, res_high_po between vrefp and vrefn
.subckt refdiv vrefp vrefn tinp tinn tprep tpren vss
* taps as fractions of vrefp - vrefn above vrefn: tprep 0.8171, tinp 0.75, tinn 0.25, tpren 0.1829
* inputs at vcm +/- 0.2 V (k = 1/2), precharge at vcm +/- 0.2537 V, a quarter code step past the target swing
xra vrefp tprep vss sky130_fd_pr__res_high_po w=1.41 l=125.85 ; 29.26 kOhm, 160 kOhm in all draws 5 uA from the bench
xrb tprep tinp vss sky130_fd_pr__res_high_po w=1.41 l=45.43 ; 10.74 kOhm
xrc1 tinp mid1 vss sky130_fd_pr__res_high_po w=1.41 l=85.64 ; 20 kOhm unit, four make the 80 kOhm centre
xrc2 mid1 mid2 vss sky130_fd_pr__res_high_po w=1.41 l=85.64 ; 20 kOhm unit
xrc3 mid2 mid3 vss sky130_fd_pr__res_high_po w=1.41 l=85.64 ; 20 kOhm unit
xrc4 mid3 tinn vss sky130_fd_pr__res_high_po w=1.41 l=85.64 ; 20 kOhm unit
xrd tinn tpren vss sky130_fd_pr__res_high_po w=1.41 l=45.43 ; matches xrb
xre tpren vrefn vss sky130_fd_pr__res_high_po w=1.41 l=125.85 ; matches xra
* wire-load estimates
cwa tprep vss 5f
cwb tinp vss 5f
cwc tinn vss 5f
cwd tpren vss 5f
.ends refdiv
