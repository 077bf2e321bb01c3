* OVARC analog top: filter, replica, tuning, comparator, shifters, bias and supply detector
.subckt ovarc_analog vinp vinn voutp voutn vcm vrefp vrefn iref
+ code0 code1 code2 code3 code4 half range pre integ strobe chop cmp ready vdda vddd vss

* bias
xbias iref ibn1 ibn2 ibn3 ibn4 ibn5 ibn6 ibdet istr psv nsv vdda vss bias

* filter
xfilt vinp vinn voutp voutn vg vgr vcm holda boosta ibn1 ibn2 ibn3 ibn4 psv nsv vdda vss biquad

* gate voltage
xtune b0 b0b b1 b1b b2 b2b b3 b3b b4 b4b hup hupb rga rgb istr vg vgr vcm vdda vss tune

* replica and its reference taps
xdiv vrefp vrefn tinp tinn tprep tpren vss refdiv
xrep tinp tinn tprep tpren intega integb prea preb chopa chopb vg vgr crp crn vcm holda ibn5 ibn6 vdda vss replica

* comparator
xcmp crp crn strobea cmpp cmpn vdda vss strongarm

* up-shifters from the logic
xls0 code0 b0 b0b vddd vdda vss ls_up
xls1 code1 b1 b1b vddd vdda vss ls_up
xls2 code2 b2 b2b vddd vdda vss ls_up
xls3 code3 b3 b3b vddd vdda vss ls_up
xls4 code4 b4 b4b vddd vdda vss ls_up
xlsh half hup hupb vddd vdda vss ls_up
xlsr range rga rgb vddd vdda vss ls_up
xlsp pre prea preb vddd vdda vss ls_up
xlsi integ intega integb vddd vdda vss ls_up
xlss strobe strobea strobeb vddd vdda vss ls_up
xlsc chop chopa chopb vddd vdda vss ls_up

* supply detector and down-shifters to the logic
xdet vcm ibdet readya vdda vss supply_detect
xlsd1 cmpp cmp vdda vddd vss ls_down
xlsd2 readya ready vdda vddd vss ls_down

* triode pairs' midpoints held on vcm until the DDOFAs have settled
xhold readya ibdet holda boosta vdda vss rpair_hold

* wire-load estimates on the long runs
cwvg vg vss 30f
cwstb strobea vss 10f
cwint intega vss 10f
cwinb integb vss 10f
.ends ovarc_analog
