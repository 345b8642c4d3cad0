# Hodra channel build
SHELL := /bin/bash
SYSTEM_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test unit venv kit signoff demo window-time startup-cases layout layout-png crossed-corners model-records datasheet clean
.PHONY: stage-venv stage-build stage-unit stage-sequencer stage-model

all: kit rtl layout

# unit tests of scripts and logic, the sequencer's bench and the model's trim, each stage announced
# This rule must stand above the includes, because make takes prerequisites in the order it reads
# them. The kit is then checked before anything is built, and model.mk's model-test comes last.
test: kit stage-venv venv stage-build all stage-unit unit stage-sequencer rtl-test stage-model

stage-venv:
	@echo "test: Python packages in $(VENV)"
stage-build:
	@echo "test: sequencer library, drawn cells and model"
stage-unit:
	@echo "test: unit tests"
stage-sequencer:
	@echo "test: sequencer bench and reset test"
stage-model:
	@echo "test: model trim of the synthetic case"

include rtl/rtl.mk
include model/model.mk
include flow/flow.mk

# stop at once when the PDK is missing, because Magic and ngspice fail obscurely without it
# The check uses make's own error, which prints one line and runs no other recipe.
KIT_NEED := It must name the folder that holds sky130A

kit:
	@$(if $(PDK_ROOT),,$(error PDK_ROOT is not set. $(KIT_NEED)))
	@$(if $(wildcard $(PDK_ROOT)/sky130A/.),,$(error PDK_ROOT is $(PDK_ROOT), which holds no sky130A. $(KIT_NEED)))

# drawn cells, one Magic script a cell, each writing build/layout/CELL.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl $(wildcard layout/common/*.tcl) | kit
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/$*.log 2>&1 || \
	  { tail -n 20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "layout: $< wrote no $@"; tail -n 20 build/layout/$*.log; exit 1; }

# a picture of each drawn cell, doc/layout_CELL.png, from KLayout's Python module
layout-png: layout venv
	$(PYTHON) scripts/layout_png.py

# unit tests of scripts and logic, with pytest's progress dots and no cache in the tree
unit: venv
	$(PYTHON) -m pytest -p no:cacheprovider tests

# Python packages in a venv of the project's own, rebuilt when requirements.txt changes
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# whole sign-off, one configuration at a time
signoff: kit all venv
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config || exit 1; \
	done

# two-tone windows at tt, with their table and plot
# The venv comes first in PATH because the benches' post scripts run as python3.
demo: kit all venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(PYTHON) scripts/demo.py

# CPU time of one 127-chip window at tt
window-time: all
	signoff sim signoff/hodra.toml power --corner tt

# start-up of the recorded variants, each patched into a copy, outside CI
# The patches edit schematics, which the extracted cells would not show, so the copies run on the
# schematic. A run must end in a start-up figure or in the bench's refusal of the first window.
STARTUP_CASES := $(basename $(notdir $(wildcard tests/cases/startup_*.patch)))

startup-cases: all venv
	@for name in $(STARTUP_CASES); do \
	  echo "startup-cases: $$name"; \
	  copy=build/cases/$$name; \
	  rm -rf $$copy && mkdir -p $$copy/build && \
	  cp -r benches circuits scripts signoff $$copy/ && cp -r build/rtl $$copy/build/ && \
	  patch -s -d $$copy -p1 < tests/cases/$$name.patch && \
	  (cd $$copy && PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/hodra.toml startup --corner tt \
	    --schematic 2>&1 | tee startup.log) && \
	  grep -Eq '^row startup, (met|missed)( on the schematic)?:|the first window is [0-9.]+ mV from the third' $$copy/startup.log || \
	  { echo "startup-cases: $$name gave no start-up result"; exit 1; }; \
	done

# each block's shortest bench at the crossed corners, outside CI, with its table in build/crossed/table.md
crossed-corners: all venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(PYTHON) scripts/crossed.py

# long model records at each corner, outside CI: DC linearity at N = 127 and two-tone windows
RECORD_CORNERS := tt slow fast

model-records: all venv
	@for corner in $(RECORD_CORNERS); do \
	  for bench in records records_hot; do \
	    echo "model-records: $$bench at $$corner"; \
	    PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim records/hodra.toml $$bench --corner $$corner \
	      --out build/records/$$bench/$$corner || exit 1; \
	  done; \
	done

# datasheet plots in doc/ and its table of rows, from the last whole run of signoff/hodra.toml
datasheet: venv
	$(PYTHON) scripts/datasheet_plots.py --spec build/signoff/hodra/spec --out doc --document doc/datasheet.md

clean:
	rm -rf build spec
