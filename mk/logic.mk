# Calibration logic: d_cosim library and Icarus benches

LOGIC_DIR      := build/logic
COSIM_DIR      := build/cosim
CAL_RTL        := rtl/ovarc_cal.sv
COSIM_RTL      := rtl/ovarc_cal_cosim.sv
IVERILOG       ?= iverilog
VVP            ?= vvp
NGSPICE        ?= ngspice
IVERILOG_FLAGS := -g2012 -Wall -Wno-timescale

.PHONY: cosim logic-bench reset-test

cosim: $(COSIM_DIR)/ovarc_cal_cosim.so

# vlnggen names its library after the first argument ending in .v, so the wrapper goes in under
# that name and -sv makes Verilator read it as SystemVerilog. vlnggen quits with status 0 even
# when Verilator fails, so the library's presence is the test.
$(COSIM_DIR)/ovarc_cal_cosim.so: $(COSIM_RTL) $(CAL_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(abspath $(COSIM_RTL)) $(COSIM_DIR)/ovarc_cal_cosim.v
	cd $(COSIM_DIR) && $(NGSPICE) -- vlnggen ovarc_cal_cosim.v -sv \
		--top-module ovarc_cal_cosim $(abspath $(CAL_RTL)) > vlnggen.log 2>&1 || true
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

# The benches print their own counts (failures, unknowns) and the rows judge them. Make fails
# only when a bench did not run to its count.
logic-bench: $(LOGIC_DIR)/ovarc_cal_tb.vvp
	$(VVP) -n $< | tee $(LOGIC_DIR)/ovarc_cal_tb.log
	@grep -q '^failures = [0-9]' $(LOGIC_DIR)/ovarc_cal_tb.log

reset-test: $(LOGIC_DIR)/ovarc_cal_reset_tb.vvp
	$(VVP) -n $< | tee $(LOGIC_DIR)/ovarc_cal_reset_tb.log
	@grep -q '^unknowns = [0-9]' $(LOGIC_DIR)/ovarc_cal_reset_tb.log

$(LOGIC_DIR)/%.vvp: tb/%.sv $(CAL_RTL)
	mkdir -p $(LOGIC_DIR)
	$(IVERILOG) $(IVERILOG_FLAGS) -s $* -o $@ $(CAL_RTL) $<
