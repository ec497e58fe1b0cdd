PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/aurtide.toml

.PHONY: all rtl rtl-synth gds abstract layout model sim crossings modes test check datasheet clean logic flow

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

# DRAWN CELLS
# One Magic run a script in layout/, the top's last since it reads the leaves'
# GDS. Each script names the cells it writes in its write_cells line. Magic
# exits cleanly after a script error, so a missing GDS is the sign of one.
PDK_ROOT ?= /opt/pdk
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_SCRIPTS := $(sort $(filter-out layout/helpers.tcl layout/afe.tcl layout/abstract.tcl,$(wildcard layout/*.tcl))) $(wildcard layout/afe.tcl)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

gds: $(LAYOUT_SCRIPTS) layout/helpers.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.gds
	@for script in $(LAYOUT_SCRIPTS); do \
		name=$$(basename $$script .tcl); \
		echo "magic $$script"; \
		$(MAGIC) $$script < /dev/null > build/layout/$$name.log 2>&1; \
		cells=$$(sed -n 's/^write_cells {\(.*\)}/\1/p' $$script); \
		test -n "$$cells" || { echo "$$script names no cells in write_cells" >&2; exit 1; }; \
		for cell in $$cells; do \
			test -s build/layout/$$cell.gds || { echo "no GDS for $$cell, see build/layout/$$name.log" >&2; exit 1; }; \
		done; \
	done

# ABSTRACT
# Magic reads the top's GDS back, so its labels are made ports again before
# the LEF is written.
abstract: gds
	@mkdir -p build/lef
	$(MAGIC) layout/abstract.tcl < /dev/null > build/lef/abstract.log 2>&1
	@test -s build/lef/aurtide_afe.lef || { echo "no LEF for aurtide_afe, see build/lef/abstract.log" >&2; exit 1; }

layout: gds
	$(KLAYOUT_PYTHON) layout/render.py build/layout/aurtide_afe.gds doc/afe_layout.png

# BEHAVIOURAL MODEL
build/model/aurtide_tia.osdi: model/aurtide_tia.va
	@mkdir -p $(@D)
	openvaf model/aurtide_tia.va -o $@

model: build/model/aurtide_tia.osdi

# WHOLE CIRCUIT AT TT
SIM_RUN := build/signoff/aurtide.sim.chain/spec/chain/tt

sim: rtl gds model
	$(SIGNOFF) sim $(CONFIG) chain --corner tt
	$(PYTHON) tools/plots.py eye --record $(SIM_RUN)/chain_diff.txt --output build/sim/eye_prbs7.png
	$(PYTHON) tools/plots.py calibration --record $(SIM_RUN)/cal_trace.txt --output build/sim/calibration_trace.png
	@echo "plots in build/sim: eye_prbs7.png, calibration_trace.png"

# CROSSINGS, OUTSIDE CI
CROSSINGS_CONFIG := crossings/aurtide_crossings.toml
CROSSINGS_BENCHES := ac noise loop dac comp cal powerdown psrr
CROSSINGS_CORNERS := ss_1v71_0c ff_1v71_100c sf fs ss_rc_low ff_rc_high
CROSSINGS_RUNS := $(foreach bench,$(CROSSINGS_BENCHES),$(foreach corner,$(CROSSINGS_CORNERS),build/crossings/$(bench)/$(corner).log))
CROSSINGS_INPUTS := $(CROSSINGS_CONFIG) $(CONFIG) signoff/aurtide.limits.toml $(wildcard spice/*.spice) $(filter-out benches/prbs7.inc benches/runs.inc benches/prbs7_rate.inc,$(wildcard benches/*)) tools/noise_top.py $(wildcard layout/*.tcl)

# A run that misses a row or crashes still leaves its log, which the report reads.
build/crossings/%.log: $(CROSSINGS_INPUTS) | gds model
	@mkdir -p $(@D)
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(*D) --corner $(*F) --samples 0 -j 1 --out build/crossings/$* > $@.part 2>&1 || true
	@mv $@.part $@

$(filter build/crossings/cal/%,$(CROSSINGS_RUNS)): build/rtl/aurtide_cal.vvp

crossings: $(CROSSINGS_RUNS)
	$(PYTHON) tools/crossings_report.py $(CROSSINGS_CONFIG) build/crossings --benches $(CROSSINGS_BENCHES) \
		--skipped "chain, the whole circuit with calibration and PRBS-7, at up to 180 s a run" --output doc/crossings.md

# MODES, OUTSIDE CI
# Each point of the sweeps in MODES_SETTINGS is a folder NAME-VALUE+NAME-VALUE
# under build/modes, which the recipe turns back into --at options.
MODES_SETTINGS := modes/aurtide_modes.toml
MODES_BENCH := rate
MODES_RUNS := $(shell $(PYTHON) tools/modes_report.py $(MODES_SETTINGS) build/modes --list)
MODES_INPUTS := $(MODES_SETTINGS) $(CONFIG) signoff/aurtide.limits.toml $(wildcard spice/*.spice) \
	benches/$(MODES_BENCH).sp benches/prbs7_rate.inc benches/supply.inc benches/photodiode.inc benches/load.inc \
	benches/cal_logic.inc benches/startup.inc tools/eye.py tools/prbs.py $(wildcard layout/*.tcl) build/rtl/aurtide_cal.vvp

build/modes/%.log: $(MODES_INPUTS) | gds model
	@mkdir -p $(@D)
	$(SIGNOFF) sim $(CONFIG) $(MODES_BENCH) --corner $(*F) $(foreach pair,$(subst +, ,$(*D:build/modes/%=%)),--at $(subst -,=,$(pair))) \
		--samples 0 -j 1 --out build/modes/$* > $@.part 2>&1 || true
	@mv $@.part $@

modes: $(MODES_RUNS)
	$(if $(MODES_RUNS),,$(error tools/modes_report.py listed no runs))
	$(PYTHON) tools/modes_report.py $(MODES_SETTINGS) build/modes --config $(CONFIG) --bench $(MODES_BENCH) --output doc/modes.md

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

check: rtl test abstract model
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# DATASHEET
# Figures and curves come from the last whole signoff run, which is made again
# when a source is newer than its report.
RUN := build/signoff/aurtide
RUN_INPUTS := $(filter-out tools/datasheet.py tools/plots.py benches/prbs7.inc benches/runs.inc benches/prbs7_rate.inc,$(wildcard spice/*.spice benches/*.sp benches/*.inc benches/logic/*.sv rtl/*.sv layout/*.tcl model/*.va flow/*.py flow/*.mk flow/*.sdc flow/*.tcl tools/*.py)) $(CONFIGS) signoff/aurtide.limits.toml

$(RUN)/report.json: $(RUN_INPUTS)
	$(MAKE) rtl gds model
	$(SIGNOFF) run $(CONFIG)

CORE_RUN := build/signoff/core

$(CORE_RUN)/report.json: $(wildcard layout/*.tcl) $(wildcard spice/*.spice) $(wildcard benches/*.sp) signoff/core.toml signoff/core.limits.toml
	$(MAKE) gds
	$(SIGNOFF) run signoff/core.toml

AFE_RUN := build/signoff/afe

$(AFE_RUN)/report.json: $(wildcard layout/*.tcl) $(wildcard spice/*.spice) benches/ac.sp signoff/afe.toml signoff/afe.limits.toml
	$(MAKE) abstract
	$(SIGNOFF) run signoff/afe.toml

datasheet: $(RUN)/report.json $(CORE_RUN)/report.json $(AFE_RUN)/report.json abstract layout
	$(PYTHON) tools/plots.py all --run $(RUN) --output doc
	$(PYTHON) tools/datasheet.py --run $(RUN) --core-run $(CORE_RUN) --output doc/datasheet.md

benches/prbs7.inc: tools/prbs.py
	$(PYTHON) tools/prbs.py --patterns 2 --output $@

benches/runs.inc: tools/prbs.py
	$(PYTHON) tools/prbs.py --pattern runs --output $@

benches/prbs7_rate.inc: tools/prbs.py
	$(PYTHON) tools/prbs.py --parameters --lead-in 32 --patterns 1 --output $@

clean:
	rm -rf build
