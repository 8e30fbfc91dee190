# pewbaseband build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CELLS := bb_ota bb_ota1 bb_capdac bb_bias bb_bq1 bb_pga bb_bq2
NETLISTS := $(CELLS:%=build/sch/%.spice)
MAIN_BENCHES := ac noise im3 function power
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists lvs ctrl bench test pytest signoff clean

all: netlists lvs ctrl

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and writes CELL.spice into -o
build/sch/%.spice: cells/%.sch $(wildcard cells/*.sym) $(wildcard cells/*.sch)
	@mkdir -p build/sch $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(CURDIR)/build/sch $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# LVS netlists drop the wire loads (lvs_ignore=open), which are ideal capacitors
lvs: build/lvs/bb_bq1.spice

build/lvs/%.spice: cells/%.sch $(wildcard cells/*.sym) $(wildcard cells/*.sch)
	@mkdir -p build/lvs $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --tcl 'set undo_type memory; set lvs_ignore 1' --rcfile $(XSCHEMRC) -o $(CURDIR)/build/lvs $*.sch
	@test -s $@ || { echo "xschem wrote no LVS netlist for $*"; exit 1; }
	@! grep -q cparasitic $@ || { echo "$@ still holds wire loads"; exit 1; }

ctrl: build/ctrl/bb_ctrl.spice

# Yosys expands no environment variables in a script, so envsubst fills them in
build/ctrl/bb_ctrl.json: rtl/bb_ctrl.sv rtl/bb_ctrl_synth.ys
	@mkdir -p build/ctrl
	BUILD=build/ctrl envsubst '$$PDK_ROOT $$BUILD' < rtl/bb_ctrl_synth.ys | TMPDIR=/tmp yosys -q -l build/ctrl/synth.log -s /dev/stdin

build/ctrl/bb_ctrl.spice: build/ctrl/bb_ctrl.json pewbb/stdcell_spice.py
	$(PYTHON) -m pewbb.stdcell_spice $< -o $@

bench: all
	@for bench in $(MAIN_BENCHES); do \
	  echo "== $$bench at tt"; \
	  signoff sim signoff/pewbaseband.toml $$bench --corner tt || exit 1; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

test: pytest signoff

clean:
	rm -rf build
