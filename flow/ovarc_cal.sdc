# Constraints of ovarc_cal, for the ORFS run and for the per-corner timing of the routed block

create_clock -name clk -period 1000 [get_ports clk]

# 5 % on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Level shifter delays from tb/ls.sp in plain ngspice at the slow end (ss, VDDA 3.0 V, VDDD 1.62 V,
# -40 and 85 C, make ls-delays). The worst case is at 85 C, with ls_down at 0.35 ns (falling) and
# ls_up at 0.92 ns (rising). Minimum delays are left at zero, because the shifters are quicker at
# the fast end and zero is the safe bound for hold.
set ls_down_ns 0.35
set ls_up_ns   0.92

# comparator and ready through ls_down, whose output stage is the size of an inv_1
set shifted_inputs [get_ports {cmp ready}]
set_input_delay -max $ls_down_ns -clock clk $shifted_inputs
set_input_delay -min 0 -clock clk $shifted_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $shifted_inputs

# reset and clock from VDDD cells of the microcontroller
set_input_delay 0 -clock clk [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n}]

# code, range and phases into ls_up, whose input sees the 5 V NMOS gate of its latch (about 20 fF)
# and the route to the analog edge. done stays at VDDD and gets the same budget.
set_output_delay -max $ls_up_ns -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.03 [all_outputs]
