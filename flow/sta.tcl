# Timing of the routed block at one Liberty corner with its extracted parasitics, in OpenSTA
# env: OVARC_LIB, OVARC_RESULTS, OVARC_SDC

read_liberty $::env(OVARC_LIB)
read_verilog $::env(OVARC_RESULTS)/6_final.v
link_design ovarc_cal
read_sdc $::env(OVARC_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(OVARC_RESULTS)/6_final.spef

# Stop on any gap in the constraints, so that an untimed path never reads as a pass.
if { ![check_setup -verbose] } {
  puts "constraints incomplete"
  exit 1
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# figures for run.sh
set setup_slack [sta::worst_slack -max]
set hold_slack [sta::worst_slack -min]
if { abs($setup_slack) > 1e6 || abs($hold_slack) > 1e6 } {
  puts "no constrained path"
  exit 1
}
set drv_count [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
                     + [sta::max_fanout_violation_count]}]
puts "setup_slack_ns = [format %.3f $setup_slack]"
puts "hold_slack_ns = [format %.3f $hold_slack]"
puts "drv_violations = $drv_count"
