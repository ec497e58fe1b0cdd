PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/aurtide.toml

.PHONY: all rtl rtl-synth sim test check clean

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

# WHOLE CIRCUIT AT TT
sim: rtl
	$(SIGNOFF) sim $(CONFIG) chain --corner tt

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: rtl test
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

benches/prbs7.inc: tools/prbs.py
	$(PYTHON) tools/prbs.py --patterns 2 --output $@

clean:
	rm -rf build
