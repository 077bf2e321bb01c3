# OVARC: benches through signoff, logic builds, model and checks

SIGNOFF ?= signoff
CONFIG := signoff/ovarc.toml
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CORNER ?= tt
VDD ?=
TEMP ?=

.PHONY: all typ calib thd blocker noise ac spread offset loop startup comparator model crossings crossings-blocks ramp-1ms gmid tune-step layout pex datasheet datasheet-runs check test signoff cosim clean

all: cosim

-include mk/logic.mk
-include mk/flow.mk

# one bench at one corner; CORNER takes a process (tt ss ff) or a corner name
define bench_at_corner
	@corner=$$($(PYTHON) tools/pick_corner.py signoff/ovarc.limits.toml $(CORNER) $(if $(TEMP),--temp $(TEMP))) && \
	$(SIGNOFF) sim $(CONFIG) $(1) --corner $$corner $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))
endef

typ: cosim
	$(SIGNOFF) sim $(CONFIG) typ --corner tt

calib: cosim
	$(call bench_at_corner,calib)

thd:
	$(call bench_at_corner,thd)

blocker:
	$(call bench_at_corner,blocker)

noise:
	$(call bench_at_corner,noise)

ac:
	$(call bench_at_corner,ac)

spread:
	$(call bench_at_corner,spread)

offset:
	$(call bench_at_corner,offset)

loop:
	$(call bench_at_corner,loop)

startup:
	$(call bench_at_corner,startup)

comparator:
	$(call bench_at_corner,comparator)

# model at tt with its own whole-circuit THD run; spectrum, sweep and the datasheet's sweep table
model: layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/model
	$(PYTHON) tools/plot_model.py build/model/spec/model/tt build/model/sweep.csv doc/model_spectrum.png doc/model_sweep.png

crossings: cosim layout
	$(SIGNOFF) sim tb/crossings.toml calib --corner ss_hot_reslow,ff_hot_3v0 --samples 0 --out build/crossings/calib
	$(SIGNOFF) sim tb/crossings.toml calib --corner ss_hot,ff_cold --samples 5 --out build/crossings/mismatch
	$(SIGNOFF) sim tb/crossings.toml ramp --corner tt --out build/crossings/ramp

crossings-blocks: layout
	$(SIGNOFF) sim tb/crossings.toml ddofa_offset loop comparator --corner ss_hot_reslow,ff_hot_3v0 --samples 0 --out build/crossings/blocks

ramp-1ms: cosim layout
	$(SIGNOFF) sim tb/crossings.toml ramp --corner tt_ramp_1ms --out build/crossings/ramp_1ms

gmid:
	mkdir -p build/gmid
	cd build/gmid && ngspice -b ../../tb/gmid.sp > gmid.log 2>&1
	$(PYTHON) tools/gmid_table.py build/gmid > doc/gmid.md

# half step against the code step on the tuning string alone, plain ngspice; the kit's process sections
# carry nominal res and cap
TUNE_STEP_CASES := tt:27:3.3 tt:-40:3.3 ss:85:3.0 ss:-40:3.0 ff:-40:3.6 ff:85:3.0

tune-step: cells/tune.spice
	mkdir -p build/tune_step
	@for case in $(TUNE_STEP_CASES); do \
	  set -- $$(echo $$case | tr : ' '); \
	  sed -e "s/@PROCESS@/$$1/" -e "s/@TEMP@/$$2/" -e "s/@VDD@/$$3/" tb/tune_step.sp > build/tune_step/$$1_$$2.sp; \
	  (cd build/tune_step && ngspice -b $$1_$$2.sp > $$1_$$2.log 2>&1) || exit 1; \
	done
	$(PYTHON) tools/tune_step.py $(foreach case,$(TUNE_STEP_CASES),build/tune_step/$(word 1,$(subst :, ,$(case)))_$(word 2,$(subst :, ,$(case))).log)

cells/tune.spice: tools/gen_tune.py
	$(PYTHON) tools/gen_tune.py > $@

# drawn core: GDS into build/gds, Magic's extraction into build/extracted
layout:
	$(PYTHON) layout/core.py rpair_r1 ddofa

pex: layout
	$(SIGNOFF) extract signoff/core.toml

doc/core_layout.png: layout/plot.py layout
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/ddofa.gds build/gds/rpair_r1.gds $@

# datasheet curves and figures: AC and f0 before calibration at the four corners, THD against amplitude,
# noise, calibration and untrimmed offset at tt
DATASHEET_DIR := build/datasheet
DATASHEET_CORES ?= 8
DATASHEET_RUNS := $(foreach bench,thd thd50 calib noise ac spread offset,$(DATASHEET_DIR)/$(bench)/spec/values.csv)
MODEL_SWEEP := build/model/sweep.csv

# 1 Vpp differential tones across the band and to f0, at tt and ff_cold
THD_TONES := 10k,20k,30k,50k,70k,100k

# -20, -10, -6 and 0 dB re 1 Vpp differential, as the amplitude of each side
THD_AMPLITUDES := 0.025,0.0790569,0.125297,0.25

# With eight cores four commands run at once (THD four runs, AC two, calib and noise one each) and spread
# and offset follow the first to finish, so the THD transients set the time. With fewer cores the commands
# run one after another on DATASHEET_CORES runs each.
ifeq ($(shell test $(DATASHEET_CORES) -ge 8 && echo wide),wide)
DATASHEET_COMMANDS := 4
THD_CORES := 4
AC_CORES := 2
else
DATASHEET_COMMANDS := 1
THD_CORES := $(DATASHEET_CORES)
AC_CORES := $(DATASHEET_CORES)
endif

datasheet: cosim layout doc/core_layout.png
	rm -rf $(DATASHEET_DIR)
	$(MAKE) --no-print-directory -j$(DATASHEET_COMMANDS) datasheet-runs
	$(PYTHON) tools/plot_datasheet.py $(DATASHEET_DIR) doc --model $(MODEL_SWEEP)

datasheet-runs: $(DATASHEET_RUNS)

$(DATASHEET_DIR)/ac/spec/values.csv:
	$(SIGNOFF) sim $(CONFIG) ac --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j $(AC_CORES) --out $(DATASHEET_DIR)/ac

$(DATASHEET_DIR)/thd/spec/values.csv:
	$(SIGNOFF) sim $(CONFIG) thd --corner tt --samples 0 -j $(THD_CORES) --at amplitude=$(THD_AMPLITUDES) \
	  --out $(DATASHEET_DIR)/thd

$(DATASHEET_DIR)/thd50/spec/values.csv:
	$(SIGNOFF) sim $(CONFIG) thd50 --corner tt,ff_cold --samples 0 -j $(THD_CORES) --at tone=$(THD_TONES) \
	  --out $(DATASHEET_DIR)/thd50

$(DATASHEET_DIR)/calib/spec/values.csv:
	$(SIGNOFF) sim $(CONFIG) calib --corner tt --samples 0 -j 1 --out $(DATASHEET_DIR)/calib

$(DATASHEET_DIR)/noise/spec/values.csv:
	$(SIGNOFF) sim $(CONFIG) noise --corner tt --samples 0 -j 1 --out $(DATASHEET_DIR)/noise

$(DATASHEET_DIR)/spread/spec/values.csv:
	$(SIGNOFF) sim $(CONFIG) spread --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j $(AC_CORES) \
	  --out $(DATASHEET_DIR)/spread

$(DATASHEET_DIR)/offset/spec/values.csv:
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 10 -j $(AC_CORES) --out $(DATASHEET_DIR)/offset

test:
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf build
