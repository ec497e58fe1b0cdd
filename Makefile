PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/aurtide.toml

.PHONY: all rtl rtl-synth gds layout sim crossings test check clean logic flow

all: rtl

# RTL CO-SIMULATION MODEL
RTL_CAL_SOURCES := rtl/aurtide_cal.sv rtl/aurtide_cal_cosim.sv

build/rtl/aurtide_cal.vvp: $(RTL_CAL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s aurtide_cal_cosim -o $@ $(RTL_CAL_SOURCES)

rtl: build/rtl/aurtide_cal.vvp

rtl-synth: rtl/aurtide_cal.sv
	@mkdir -p build/rtl
	yosys -q -l build/rtl/aurtide_cal_synth.log -p "read_verilog -sv rtl/aurtide_cal.sv; synth -top aurtide_cal; stat"

# DRAWN CORE
# Magic exits cleanly after a script error, so a missing GDS is the sign of one.
PDK_ROOT ?= /opt/pdk
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_CELLS := aurtide_rgc aurtide_aux aurtide_balun

gds: layout/core.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl \
		< /dev/null > build/layout/magic.log 2>&1
	@for cell in $(LAYOUT_CELLS) aurtide_core; do \
		test -s build/layout/$$cell.gds || { echo "no GDS for $$cell, see build/layout/magic.log" >&2; exit 1; }; \
	done

layout: gds
	$(KLAYOUT_PYTHON) layout/render.py build/layout/aurtide_core.gds doc/core_layout.png

# WHOLE CIRCUIT AT TT
sim: rtl
	$(SIGNOFF) sim $(CONFIG) chain --corner tt

# CROSSINGS, OUTSIDE CI
CROSSINGS_CONFIG := crossings/aurtide_crossings.toml
CROSSINGS_BENCHES := ac noise loop dac comp cal powerdown
CROSSINGS_CORNERS := ss_1v71_0c ff_1v71_100c sf fs ss_rc_low ff_rc_high
CROSSINGS_RUNS := $(foreach bench,$(CROSSINGS_BENCHES),$(foreach corner,$(CROSSINGS_CORNERS),build/crossings/$(bench)/$(corner).log))
CROSSINGS_INPUTS := $(CROSSINGS_CONFIG) $(CONFIG) signoff/aurtide.limits.toml $(wildcard spice/*.spice) $(filter-out benches/prbs7.inc,$(wildcard benches/*)) tools/noise_top.py layout/core.tcl

# A run that misses a row or crashes still leaves its log, which the report reads.
build/crossings/%.log: $(CROSSINGS_INPUTS) | gds
	@mkdir -p $(@D)
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(*D) --corner $(*F) --samples 0 -j 1 --out build/crossings/$* > $@.part 2>&1 || true
	@mv $@.part $@

$(filter build/crossings/cal/%,$(CROSSINGS_RUNS)): build/rtl/aurtide_cal.vvp

crossings: $(CROSSINGS_RUNS)
	$(PYTHON) tools/crossings_report.py $(CROSSINGS_CONFIG) build/crossings --benches $(CROSSINGS_BENCHES) \
		--skipped "chain, the whole circuit with calibration and PRBS-7, at up to 180 s a run" --output doc/crossings.md

# SEARCH LOGIC
# The testbenches compile from source, so the target has no build of its own.
logic:
	$(PYTHON) tools/logic_bench.py --work build/logic

# Stock OpenROAD flow on sky130hd, slow and fast corners, work folder under build/flow.
flow:
	$(PYTHON) flow/run.py --work build/flow

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: rtl test gds
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

benches/prbs7.inc: tools/prbs.py
	$(PYTHON) tools/prbs.py --patterns 2 --output $@

clean:
	rm -rf build
