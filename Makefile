# ----------------------------------------------------------------------------
# Makefile   Build, run and sign off the preselector
# ----------------------------------------------------------------------------
SYSTEM_PYTHON ?= $(firstword $(wildcard /usr/bin/python3) python3)
VENV          := .venv
PYTHON        := $(VENV)/bin/python
CONFIG        := signoff/preselector.toml
STDCELLS      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC         := build/logic
LAYOUT        := build/layout
CORES         := lna_core resonator_core
MODEL         := build/model/preselector.osdi
MAGICRC       := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PY    ?= $(or $(PYTHON_EXE),/opt/eda/bin/python)
TYPICAL       := tune tune_telemetry wake wake_ramp powerdown stability startup supply iip3 model logic flow
CONFIGS       := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS     := ss_cold_hv,ff_hot_lv,ff_cold,ss_cold_fastpass,ff_hot_slowpass

.PHONY: all build venv logic layout model typical crossings sweep hbt band-change records plots test check clean

all: build typical

build: venv logic layout model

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

# Drawn cores
# Magic runs in the layout folder, so its scratch files stay out of the tree.
layout: $(CORES:%=$(LAYOUT)/%.gds)

$(LAYOUT)/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	mkdir -p $(LAYOUT)
	rm -f $@
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl > $*.magic.log 2>&1
	$(KLAYOUT_PY) layout/extblock.py $@

# Verilog-A model
model: $(MODEL)

$(MODEL): model/preselector.va
	mkdir -p $(dir $@)
	openvaf -o $@ $<

# Macro at typical
typical: build
	signoff sim $(CONFIG) $(TYPICAL) --corner tt --out build/signoff/typical
	@cat build/signoff/typical/spec/table.md

# Macro at the aligned corner pairings, outside CI, about 30 minutes on 8 cores
crossings: build
	signoff sim benches/crossings.toml tune stability startup powerdown wake --corner $(CROSSINGS) \
	    --samples 0 --out build/signoff/crossings
	@cat build/signoff/crossings/spec/table.md

# Every combination of process, supply, temperature and passives, outside CI,
# about 45 minutes on 8 cores. The record is written even when a row fails there.
SWEEP_CORNERS := $(shell sed -n 's/^name *= *"\([a-z]*_1v[0-9]*_m\?[0-9]*_r[bw]cs_c[bw]cs\)"/\1/p' benches/sweep.toml)
SPAN_ENDS     := $(filter ff_% fs_%,$(filter %_cwcs,$(SWEEP_CORNERS))) $(filter ss_% sf_%,$(filter %_cbcs,$(SWEEP_CORNERS)))
comma         := ,
empty         :=
space         := $(empty) $(empty)

sweep: build
	status=0; \
	signoff sim benches/sweep.toml startup powerdown stability supply --samples 0 \
	    --corner $(subst $(space),$(comma),$(SWEEP_CORNERS)) --out build/signoff/sweep || status=1; \
	signoff sim benches/sweep.toml tune --samples 0 \
	    --corner $(subst $(space),$(comma),$(strip $(SPAN_ENDS))) --out build/signoff/sweep_tune || status=1; \
	{ echo "# Written by tools/results_table.py --sweep from make sweep at $$(git rev-parse --short HEAD)"; \
	  $(PYTHON) tools/results_table.py --sweep build/signoff/sweep build/signoff/sweep_tune; } > doc/records/sweep.csv; \
	exit $$status

# Supply detector at four corners and with pnpMPA's saturation current at 0.5
# and 2 times each one's value, outside CI, under a minute on 8 cores
HBT_CORNERS := $(shell sed -n 's/^name *= *"\([a-z_]*_is_[a-z]*\)"/\1/p' benches/hbt_spread.toml)

hbt: build
	signoff sim benches/hbt_spread.toml vbe supply --samples 0 \
	    --corner tt,ss_hot,ff_hot,ss_cold,$(subst $(space),$(comma),$(HBT_CORNERS)) --out build/signoff/hbt_spread
	@cat build/signoff/hbt_spread/spec/table.md

# Band change with en high at tt, main band to telemetry band, outside CI,
# about 15 minutes on one core. The design notes record its figures.
band-change: build
	signoff sim $(CONFIG) band_change --corner tt --out build/signoff/band_change

# Model records at every corner and at -20, 27 and 85 C, outside CI, about 3 minutes on 2 cores
records: build
	$(PYTHON) tools/records.py

# Datasheet plots from the last sign-off run
plots: venv
	$(PYTHON) tools/plot_datasheet.py build/signoff/preselector doc

test: venv
	$(PYTHON) -m pytest -q tests

# Every configuration runs, even after one fails, so CI prints each verdict.
# Two runs more than cores, so that the ten wake runs, the longest, share one
# wave on eight cores instead of leaving two to run after the others.
SIGNOFF_JOBS ?= $(shell echo $$(( $$(nproc) + 2 )))

check: build test
	status=0; for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || status=1; done; exit $$status

clean:
	rm -rf build
