# shale-rail build and test

PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv tables sizing run test pytest signoff plots clean

all: tables sizing layout

$(VPY): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet -r requirements.txt
	touch $(VPY)

venv: $(VPY)

build/tables/index.csv: tools/tables.py | $(VPY)
	$(VPY) tools/tables.py --out build/tables

tables: build/tables/index.csv

sizing: tables
	$(VPY) tools/sizing.py --tables build/tables

# whole regulator through its duty cycle at the typical corner, on the drawn core
run: venv layout
	signoff sim signoff/shale_rail.toml duty_cycle --corner tt

pytest: venv
	$(VPY) -m pytest -q tests

signoff: venv layout
	@set -e; for config in $(RUNS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

test: all pytest signoff

clean:
	rm -rf build spec

# README plots from the last sign-off run
plots: venv
	@test -d build/signoff/shale_rail/spec || \
	  { echo "plots: no sign-off run in build/signoff/shale_rail (make signoff)"; exit 1; }
	$(VPY) tools/plots.py build/signoff/shale_rail/spec doc

# layout core, drawn from its netlist, its picture and its wiring capacitance per net
.PHONY: layout layout-png wire-caps

GDS := build/gds/ddcc_core.gds

$(GDS): layout/ddcc_core.py $(wildcard cells/*.spice) | $(VPY)
	$(VPY) layout/ddcc_core.py

layout: $(GDS)

layout-png: layout
	$(VPY) layout/plot_layout.py $(GDS) doc/ddcc_core_layout.png

wire-caps: layout
	signoff extract signoff/ddcc_core.toml
	$(VPY) tools/wire_caps.py build/extracted/ddcc_core.spice $(NETS)

# tap offset sigma of the core, device by device, from one schematic run (CORNER=tt)
.PHONY: offset-sensitivity
CORNER ?= tt
OFFSET_RUN := build/signoff/ddcc_core.sim.core_offset/spec/core_offset/$(CORNER)

offset-sensitivity: venv
	signoff sim signoff/ddcc_core.toml core_offset --corner $(CORNER) --samples 0 --schematic
	$(VPY) tools/offset_sensitivity.py $(OFFSET_RUN)/run.sp --out build/offset_sensitivity/$(CORNER)
