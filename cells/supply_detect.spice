* Supply detector, asserts ready once VDDA is high enough for the comparator and SAR
.subckt supply_detect vcm ibdet ready vdda vss

* bias from ibdet
xmb0 ibdet ibdet vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 11 at 2 uA, L 4 for matching
xmb1 pb ibdet vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1:1 copy of xmb0
xmb2 pb pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; gm/ID 8 at 2 uA, L 4 for matching
xmb3 tail pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2 uA tail, 0.25 V saturation drop

* comparator, divided VDDA against vcm
xma da div tail tail sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; gm/ID 14 at 1 uA, 4 mV pair sigma
xmb o1 vcm tail tail sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to xma
xmc da da vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gm/ID 10 at 1 uA, L 4 for matching
xmd o1 da vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to xmc

* gain stage, o2 follows VDDA until o1 rises
xme o2 o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; beats xmk several times over once o1 is up
xmf o2 vss vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; about 1 uA pull-up, needs no bias
* xmk holds o2 up while ready is low, so o2 is driven before the bias has started.
xmk o2 ready vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; L 2 keeps it weaker than xme

* output inverter
xmg ready o2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives one down shifter
xmh ready o2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds ready low from VDDA of about 1 V

* ramp coupling, o2 towards VDDA and ready towards vss
* Below about 1 V every device is off and the nodes follow their capacitance. Without these ready reached 0.6 V on a 1 ms ramp.
xco o2 vdda sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; about 35 fF, three times the gate load of o2
xcr ready vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; about 35 fF against the drain and gate coupling to VDDA

* hysteresis, shorts the bottom segment while ready is low
xms h o2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 1 kOhm, small against the 10 kOhm segment

* divider, 20 kOhm units, 19 above div and 10 below, half a unit for the hysteresis
* Equal units keep the ratio free of the head resistance, so the threshold is 29/10 of vcm.
xrt1 vdda t1 vss sky130_fd_pr__res_high_po w=0.5 l=30 ; 20 kOhm unit, 5 uA at 3 V
xrt2 t1 t2 vss sky130_fd_pr__res_high_po w=0.5 l=30 ; 20 kOhm unit, 5 uA at 3 V
xrt3 t2 t3 vss sky130_fd_pr__res_high_po w=0.5 l=30 ; 20 kOhm unit, 5 uA at 3 V
xrt4 t3 t4 vss sky130_fd_pr__res_high_po w=0.5 l=30 ; 20 kOhm unit, 5 uA at 3 V
xrt5 t4 t5 vss sky130_fd_pr__res_high_po w=0.5 l=30 ; 20 kOhm unit, 5 uA at 3 V
xrt6 t5 t6 vss sky130_fd_pr__res_high_po w=0.5 l=30 ; 20 kOhm unit, 5 uA at 3 V
xrt7 t6 t7 vss sky130_fd_pr__res_high_po w=0.5 l=30 ; 20 kOhm unit, 5 uA at 3 V
xrt8 t7 t8 vss sky130_fd_pr__res_high_po w=0.5 l=30 ; 20 kOhm unit, 5 uA at 3 V
xrt9 t8 t9 vss sky130_fd_pr__res_high_po w=0.5 l=30 ; 20 kOhm unit, 5 uA at 3 V
xrt10 t9 t10 vss sky130_fd_pr__res_high_po w=0.5 l=30 ; 20 kOhm unit, 5 uA at 3 V
xrt11 t10 t11 vss sky130_fd_pr__res_high_po w=0.5 l=30 ; 20 kOhm unit, 5 uA at 3 V
xrt12 t11 t12 vss sky130_fd_pr__res_high_po w=0.5 l=30 ; 20 kOhm unit, 5 uA at 3 V
xrt13 t12 t13 vss sky130_fd_pr__res_high_po w=0.5 l=30 ; 20 kOhm unit, 5 uA at 3 V
xrt14 t13 t14 vss sky130_fd_pr__res_high_po w=0.5 l=30 ; 20 kOhm unit, 5 uA at 3 V
xrt15 t14 t15 vss sky130_fd_pr__res_high_po w=0.5 l=30 ; 20 kOhm unit, 5 uA at 3 V
xrt16 t15 t16 vss sky130_fd_pr__res_high_po w=0.5 l=30 ; 20 kOhm unit, 5 uA at 3 V
xrt17 t16 t17 vss sky130_fd_pr__res_high_po w=0.5 l=30 ; 20 kOhm unit, 5 uA at 3 V
xrt18 t17 t18 vss sky130_fd_pr__res_high_po w=0.5 l=30 ; 20 kOhm unit, 5 uA at 3 V
xrt19 t18 div vss sky130_fd_pr__res_high_po w=0.5 l=30 ; 20 kOhm unit, 5 uA at 3 V
xrb1 div u1 vss sky130_fd_pr__res_high_po w=0.5 l=30 ; 20 kOhm unit
xrb2 u1 u2 vss sky130_fd_pr__res_high_po w=0.5 l=30 ; 20 kOhm unit
xrb3 u2 u3 vss sky130_fd_pr__res_high_po w=0.5 l=30 ; 20 kOhm unit
xrb4 u3 u4 vss sky130_fd_pr__res_high_po w=0.5 l=30 ; 20 kOhm unit
xrb5 u4 u5 vss sky130_fd_pr__res_high_po w=0.5 l=30 ; 20 kOhm unit
xrb6 u5 u6 vss sky130_fd_pr__res_high_po w=0.5 l=30 ; 20 kOhm unit
xrb7 u6 u7 vss sky130_fd_pr__res_high_po w=0.5 l=30 ; 20 kOhm unit
xrb8 u7 u8 vss sky130_fd_pr__res_high_po w=0.5 l=30 ; 20 kOhm unit
xrb9 u8 u9 vss sky130_fd_pr__res_high_po w=0.5 l=30 ; 20 kOhm unit
xrb10 u9 h vss sky130_fd_pr__res_high_po w=0.5 l=30 ; 20 kOhm unit
xrh h vss vss sky130_fd_pr__res_high_po w=0.5 l=15 ; half unit, about 90 mV of hysteresis

* wire-load estimates
cw1 pb vss 2f
cw2 tail vss 2f
cw3 da vss 2f
cw4 o1 vss 2f
cw5 o2 vss 2f
cw6 div vss 2f
cw7 h vss 2f
.ends supply_detect
