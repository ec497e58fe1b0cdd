PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/aurtide.toml

.PHONY: all rtl rtl-synth gds layout sim test check clean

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
