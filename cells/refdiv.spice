* Replica reference divider, res_high_po between vrefp and vrefn
.subckt refdiv vrefp vrefn tinp tinn tprep tpren vss
* taps as fractions of vrefp - vrefn above vrefn: tprep 0.8226, tinp 0.75, tinn 0.25, tpren 0.1774
* inputs at vcm +/- 0.2 V (k = 1/2), precharge at vcm +/- 0.2581 V
* The precharge sits three quarters of a code step past the target swing (0.2515 V). The chopped pass
* runs with half set, so its crossing falls a quarter step past the target, and the two pass codes
* straddle the target so that their sum rounds it to the nearest half step.
xra vrefp tprep vss sky130_fd_pr__res_high_po w=1.41 l=122.05 ; 28.39 kOhm, 160 kOhm in all draws 5 uA from the bench
xrb tprep tinp vss sky130_fd_pr__res_high_po w=1.41 l=49.22 ; 11.61 kOhm, xra and xrb keep 40 kOhm
xrc1 tinp mid1 vss sky130_fd_pr__res_high_po w=1.41 l=85.64 ; 20 kOhm unit, four make the 80 kOhm centre
xrc2 mid1 mid2 vss sky130_fd_pr__res_high_po w=1.41 l=85.64 ; 20 kOhm unit
xrc3 mid2 mid3 vss sky130_fd_pr__res_high_po w=1.41 l=85.64 ; 20 kOhm unit
xrc4 mid3 tinn vss sky130_fd_pr__res_high_po w=1.41 l=85.64 ; 20 kOhm unit
xrd tinn tpren vss sky130_fd_pr__res_high_po w=1.41 l=49.22 ; matches xrb
xre tpren vrefn vss sky130_fd_pr__res_high_po w=1.41 l=122.05 ; matches xra
* wire-load estimates
cwa tprep vss 5f
cwb tinp vss 5f
cwc tinn vss 5f
cwd tpren vss 5f
.ends refdiv
