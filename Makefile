# rubtsense build

SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := regulator ptat_ring comp_bias comp_ring
NETLISTS := $(CELLS:%=build/netlist/%.spice)
VENV := build/venv
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all build netlists cosim logic flow venv conversion layout plots datasheet crossings records trims check clean

all: build
	$(MAKE) --no-print-directory conversion

build: netlists cosim venv logic flow layout

# PYTHON
venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# XSCHEM NETLISTS
netlists: $(NETLISTS)

# xschem runs that share a HOME at once break each other's start-up, so the cells are
# netlisted one after another in one recipe, also under make -j.
$(NETLISTS) &: $(CELLS:%=xschem/%.sch)
	@mkdir -p build/netlist $(HOME)/.xschem
	@for cell in $(CELLS); do \
	  echo "xschem xschem/$$cell.sch"; \
	  xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -n -s -q -x -o $(CURDIR)/build/netlist -N $$cell.spice xschem/$$cell.sch || exit 1; \
	  grep -qi "^\.subckt $$cell " build/netlist/$$cell.spice || \
	    { echo "no subcircuit $$cell in build/netlist/$$cell.spice"; rm -f build/netlist/$$cell.spice; exit 1; }; \
	done

# D_COSIM MODEL
# vlnggen names its library after the first .v file and passes every option to
# ngspice, so the RTL is joined into one .v file for it.
VLNGGEN := $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen
RTL := rtl/rubtsense_ctrl.sv rtl/rubtsense_cosim.sv

cosim: build/cosim/rubtsense_cosim.so

build/cosim/rubtsense_cosim.so: $(RTL)
	@test -f $(VLNGGEN) || { echo "no vlnggen at $(VLNGGEN)"; exit 1; }
	rm -rf build/cosim && mkdir -p build/cosim
	cat $(RTL) > build/cosim/rubtsense_cosim.v
	cd build/cosim && ngspice $(VLNGGEN) rubtsense_cosim.v > vlnggen.log 2>&1
	@test -f $@ || { tail -20 build/cosim/vlnggen.log; exit 1; }

# MAGIC LAYOUTS
# Every script is run on each call: it takes a second, and a patched script
# must never leave an older layout behind.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := regulator ptat_ring comp_bias comp_ring

layout:
	@mkdir -p build/layout
	@for cell in $(DRAWN); do \
	  rm -f build/layout/$$cell.mag build/layout/$$cell.gds; \
	  echo "magic layout/$$cell.tcl"; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl \
	    > build/layout/$$cell.log 2>&1 < /dev/null; \
	  test -f build/layout/$$cell.gds || { tail -20 build/layout/$$cell.log; exit 1; }; \
	done

# KLayout renders each cell, and matplotlib adds its name, a scale and its main groups.
plots: layout venv
	@mkdir -p build/plots
	@for cell in $(DRAWN); do \
	  klayout -zz -r doc/plot_layout.py -rd gds=build/layout/$$cell.gds \
	    -rd png=build/plots/$$cell.png || exit 1; \
	  $(VENV)/bin/python doc/plot_labels.py --image build/plots/$$cell.png --out doc/layout_$$cell.png || exit 1; \
	done

# DATASHEET
# Plots and figure tables from the last signoff run. The drawn cells' areas are read from
# build/layout, so make layout must have run.
datasheet: venv
	$(VENV)/bin/python doc/plots.py --run build/signoff --records doc/model_records.csv --out doc

# SYNTHESISED LOGIC
# Yosys maps the RTL onto sg13g2_stdcell at the typical corner. The flow places this
# netlist, and the reset test runs it on the kit's cell models.
LOGIC := build/logic/rubtsense_ctrl.v

logic: $(LOGIC)

$(LOGIC): rtl/rubtsense_ctrl.sv flow/synth.tcl flow/cell_map.v
	rm -rf build/logic && mkdir -p build/logic
	yosys -c flow/synth.tcl > build/logic/yosys.log 2>&1 || { tail -20 build/logic/yosys.log; exit 1; }

# PLACED AND ROUTED LOGIC
# The stock OpenROAD flow places and routes the netlist above, and the routed block is written
# as kit cells with its extracted wire capacitance, once on one supply and once with a supply
# for each clock domain. The logic's current runs take the second form.
ROUTED := build/flow/rubtsense_ctrl.spice build/flow/rubtsense_ctrl_domains.spice
FLOW_INPUTS := flow/flow.sh flow/config.mk flow/constraint.sdc $(wildcard flow/*.tcl)

flow: $(ROUTED)

$(ROUTED) &: $(LOGIC) $(FLOW_INPUTS) rubtsense/logic_netlist.py rubtsense/spef.py
	PYTHON=$(PYTHON) flow/flow.sh

# ONE CONVERSION AT TT
conversion: build
	signoff sim signoff/rubtsense.toml conversion --corner tt

# CROSSINGS OUTSIDE CI
# Each block's shortest bench at the crossings of the ranges, one after another, since
# every signoff sim empties its own run folder.
CROSSINGS := slow_cold_high slow_hot_low fast_hot_low fast_cold_high fast_passives_high slow_passives_low

crossings: build
	@rm -f build/crossings.log
	@for corner in $(CROSSINGS); do for bench in regulator_ac rings; do \
	  signoff sim crossings/crossings.toml $$bench --corner $$corner 2>&1 | tee -a build/crossings.log; \
	done; done

# MODEL RECORDS OUTSIDE CI
# Transfer curves at n = 1024 on the real-number model at every corner, from the laws in
# model/laws that `python -m rubtsense.records collect` takes from model bench runs.
records: venv
	$(VENV)/bin/python -m rubtsense.records run

# TRIM CONSTANTS OUTSIDE CI
# The trim bench at the skewed and passives corners and at 20 mismatch samples drawn with
# another seed (20001 to 20020), then the fit. The samples' run also repeats the typical
# corner itself, which the fit leaves out because CI judges it.
trims: build
	signoff sim trims/trims.toml trim --corner sf,fs,tt_wcs,tt_bcs,ss_bcs,ff_wcs --samples 0
	signoff sim trims/trims.toml trim --corner tt --samples 20 --seed 2 --out build/signoff/trims_samples
	$(VENV)/bin/python -m rubtsense.trim_fit build/signoff/trims/spec/trim build/signoff/trims_samples/spec/trim

# TESTS AND SIGN-OFF
# The configurations run side by side, since the drawn cells' runs are short next to the
# project's, and each log is printed whole once all have ended.
SIGNOFF_CONFIGS := $(filter-out $(LIMITS),$(CONFIGS))

check: build
	$(VENV)/bin/python -m pytest -q tests
	@mkdir -p build/check; pids=(); \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/check/$$name.log 2>&1 & pids+=($$!); \
	done; \
	status=0; index=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	  wait $${pids[$$index]} || status=1; index=$$((index + 1)); \
	  echo "signoff run $$config"; cat build/check/$$(basename $$config .toml).log; \
	done; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
