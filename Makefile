# ----------------------------------------------------------------------------
# Makefile   Build, run and sign off the preselector
# ----------------------------------------------------------------------------
SYSTEM_PYTHON ?= $(firstword $(wildcard /usr/bin/python3) python3)
VENV          := .venv
PYTHON        := $(VENV)/bin/python
CONFIG        := signoff/preselector.toml
STDCELLS      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC         := build/logic
TYPICAL       := tune wake powerdown stability startup iip3

.PHONY: all build venv logic typical test check clean

all: build typical

build: venv logic

# Python environment
venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Sequencer netlists
logic: $(LOGIC)/wake_sequencer.spice $(LOGIC)/wake_sequencer.vvp

$(LOGIC)/wake_sequencer.spice $(LOGIC)/wake_sequencer.v &: rtl/wake_sequencer.sv synth/wake_sequencer.tcl synth/stubs.v
	mkdir -p $(LOGIC)
	yosys -q -l $(LOGIC)/yosys.log -c synth/wake_sequencer.tcl

# The kit's cell models print 'sorry: ifnone' for their specify blocks; the build goes on.
$(LOGIC)/wake_sequencer.vvp: $(LOGIC)/wake_sequencer.v
	iverilog -g2012 -s wake_sequencer -o $@ $< $(STDCELLS)/verilog/sg13g2_stdcell.v \
	    $(STDCELLS)/verilog/sg13g2_udp.v > $(LOGIC)/iverilog.log 2>&1

# Macro at typical
typical: build
	signoff sim $(CONFIG) $(TYPICAL) --corner tt --out build/signoff/typical
	@cat build/signoff/typical/spec/table.md

test: venv
	$(PYTHON) -m pytest -q tests

check: build test
	signoff run $(CONFIG)

clean:
	rm -rf build
