# twinpump: `make` builds every cell, `make test` runs the tests, the layout checks and the sign-off

PYTHON ?= python3
MAGIC ?= magic
export PDK = ihp-sg13g2
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

CELLS := $(basename $(notdir $(wildcard cells/*.yaml)))
LIBRARY := $(wildcard twinpump/*.py twinpump/templates/*)

LAYOUT_CELLS := $(shell $(PYTHON) -m twinpump --layout-cells $(wildcard cells/*.yaml) || echo FAILED)
ifneq ($(filter FAILED,$(LAYOUT_CELLS)),)
$(error a cell YAML is bad, see the line above)
endif

.DELETE_ON_ERROR:
.SECONDARY:
.PHONY: all setup views klvs check area test mc characterise crossings startup clean

all: setup $(CELLS:%=build/spice/%.spice) $(LAYOUT_CELLS:%=build/gds/%.gds)

views: setup $(CELLS:%=build/spice/%.spice)

setup:
	@test -n "$(PDK_ROOT)" || { echo "setup: PDK_ROOT is not set"; exit 1; }
	@test -f "$(MAGICRC)" || { echo "setup: no Magic set-up for $(PDK) under PDK_ROOT"; exit 1; }
	@for tool in $(MAGIC) ngspice netgen klayout signoff; do \
	  command -v $$tool > /dev/null || { echo "setup: $$tool is not on PATH"; exit 1; }; done
	@$(PYTHON) -c "import yaml, jinja2, pytest, klayout.db" || { echo "setup: install PyYAML, Jinja2, pytest and klayout"; exit 1; }

build/spice/%.spice build/cdl/%.cdl build/magic/%.tcl: cells/%.yaml $(wildcard cells/*.yaml) $(LIBRARY)
	$(PYTHON) -m twinpump --out build $<

# Magic writes rppd without EXTBlock, so the boxes that build/magic/CELL.extblock lists are added to its GDS
build/gds/%.gds: build/magic/%.tcl
	@mkdir -p build/log
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/log/$*.magic.txt 2>&1 \
	  || { tail -20 build/log/$*.magic.txt; exit 1; }
	@if [ -s build/magic/$*.extblock ]; then \
	  $(PYTHON) -m twinpump.extblock build/gds/$*.part.gds $@ $* $$(cat build/magic/$*.extblock) \
	    && rm build/gds/$*.part.gds; \
	else mv build/gds/$*.part.gds $@; fi

klvs: all
	$(PYTHON) -m twinpump.klvs $(LAYOUT_CELLS)

# layout invariants of every cell as built; nothing is rebuilt first, so a fault planted in build/ stays
check:
	$(PYTHON) -m twinpump.invariants $(wildcard cells/*.yaml)

# drawn area and gate density of every layout, for doc/area.rst
area: all
	$(PYTHON) -m twinpump.area $(LAYOUT_CELLS:%=cells/%.yaml)

# wiring capacitance and UP/DN coupling of cp_branch, from the netlist of the last signoff run; nothing is rerun first
.PHONY: wiring
wiring:
	$(PYTHON) -m twinpump.wiring build/signoff/twinpump/netlists/cp_branch.spice

# each stage's wall, user and system seconds in build/times/STAGE.txt, read by twinpump.ci_time
timed = /usr/bin/time -o build/times/$(1).txt -f "%e %U %S"

# every stage runs even after one fails, so that CI prints them all
test: all
	@mkdir -p build/times; status=0; \
	  $(call timed,pytest) $(PYTHON) -m pytest -q tests || status=1; \
	  $(call timed,klvs) $(PYTHON) -m twinpump.klvs $(LAYOUT_CELLS) || status=1; \
	  $(call timed,check) $(MAKE) --no-print-directory check || status=1; \
	  $(call timed,signoff) signoff run signoff/twinpump.toml || status=1; \
	  $(call timed,wiring) $(PYTHON) -m twinpump.wiring build/signoff/twinpump/netlists/cp_branch.spice || status=1; \
	  $(PYTHON) -m twinpump.ci_time build/times build/signoff/twinpump || status=1; \
	  echo "signoff/pending:"; cat signoff/pending; exit $$status

# 300 samples of branch_mc at the cold corners, on the schematic, each corner in build/mc/CORNER; CI runs 40 through signoff run
MC_CORNERS = ss_cold ff_cold
mc: all
	@for corner in $(MC_CORNERS); do \
	  signoff sim signoff/twinpump.toml branch_mc --schematic --samples 300 --corner $$corner \
	    --out build/mc/$$corner || exit 1; done

# The full forms of the branch benches beside the short ones that CI runs, at every corner, outside CI, for the
# tables of doc/branch.rst and doc/ci_time.rst. signoff sim ends with 1 whenever a row is missed, as the pulse
# rows are, so its status is not taken; twinpump.forms then reads every run and fails on one without its figures.
CHARACTERISE_CORNERS = tt,ss_cold,ss_hot,ff_cold,ff_hot,sf,fs,ss_cold_hv
characterise: all
	-signoff sim signoff/characterise.toml branch_dc branch_pulse branch_charge branch_dc_full branch_pulse_full \
	  branch_charge_full branch_train --corner $(CHARACTERISE_CORNERS) --out build/characterise
	$(PYTHON) -m twinpump.forms build/characterise/spec build/characterise/spec branch_dc branch_pulse branch_charge

# the shortest bench of each block once at every crossing of signoff/crossings.toml, outside CI; writes doc/crossings_table.rst
crossings: all
	$(PYTHON) -m twinpump.crossings

# cp_bias's start-up bench at the corners of the sign-off, on the schematic, outside CI; writes build/startup/CORNER
STARTUP_CORNERS = tt ss_cold ss_hot ff_cold ff_hot sf fs ss_cold_hv
startup: all
	@for corner in $(STARTUP_CORNERS); do \
	  signoff sim signoff/crossings.toml bias_startup --schematic --corner $$corner \
	    --out build/startup/$$corner || exit 1; done

clean:
	rm -rf build spec
