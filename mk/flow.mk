# Calibration logic through the OpenROAD flow, and the level shifter delays of its SDC

FLOW_DIR  := build/flow
LS_CASES  := -40 85
NGSPICE   ?= ngspice

.PHONY: flow-bench ls-delays

flow-bench:
	flow/run.sh

# tb/ls.sp at the slow end (ss, VDDA 3.0 V, VDDD 1.62 V) in plain ngspice, for flow/ovarc_cal.sdc
ls-delays:
	mkdir -p $(FLOW_DIR)/ls
	echo "set num_threads=1" > $(FLOW_DIR)/ls/.spiceinit
	@for temp in $(LS_CASES); do \
	  sed -e '1a .lib $$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss' \
	      -e '1a .include $$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice' \
	      -e '1a .include ../../../cells/ls_up.spice' \
	      -e '1a .include ../../../cells/ls_down.spice' \
	      -e "1a .param vdd=3.0 vddd=1.62" \
	      -e "1a .temp $$temp" tb/ls.sp > $(FLOW_DIR)/ls/ss_$$temp.sp; \
	  (cd $(FLOW_DIR)/ls && $(NGSPICE) -b ss_$$temp.sp > ss_$$temp.log 2>&1) || exit 1; \
	  echo "ss, $$temp C:"; grep '_ns = ' $(FLOW_DIR)/ls/ss_$$temp.log || exit 1; \
	done
