# rubtsense build

SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := regulator ptat_ring comp_bias comp_ring
NETLISTS := $(CELLS:%=build/netlist/%.spice)
VENV := build/venv
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all build netlists venv conversion check clean

all: build
	$(MAKE) --no-print-directory conversion

build: netlists venv

# PYTHON
venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# XSCHEM NETLISTS
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -n -s -q -x -o $(CURDIR)/build/netlist -N $*.spice $<
	@grep -qi '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# ONE CONVERSION AT TT
conversion: build
	signoff sim signoff/rubtsense.toml conversion --corner tt

# TESTS AND SIGN-OFF
check: build
	$(VENV)/bin/python -m pytest -q tests
	@status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  echo "signoff run $$config"; signoff run $$config || status=1; \
	done; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
