# LIMOS: netlists, logic, simulation targets and tests
SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := limos_ota limos_bias limos_core limos_cmp limos_dnshift limos_upshift
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

CORNER ?= typ
# TEMP reaches the scripts as --temp only: make would export a TEMP typed on its command line to every
# recipe, and iverilog takes TEMP as its temporary folder where TMP and TMPDIR are unset
unexport TEMP
TEMP ?= 27
RANGE ?= fast
T1 ?= 25
T2 ?= 100
FSTRIM ?= 7
PTAP ?= 0

.PHONY: all setup netlists rtl sim sweep trim model flow datasheet test signoff clean crossing plots layout layout-png pex

all: setup netlists rtl layout

# Python packages and the xschem user folder; runs again only when requirements.txt changes
setup: build/setup.done

build/setup.done: requirements.txt
	@mkdir -p build $(HOME)/.xschem
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

rtl:
	$(MAKE) -C rtl

sim: all
	$(PYTHON) -m limos.cli sim --corner $(CORNER) --temp $(TEMP) --range $(RANGE) --fstrim $(FSTRIM) --ptap $(PTAP)

sweep: all
	$(PYTHON) -m limos.cli sweep --range $(RANGE)

trim: all
	$(PYTHON) -m limos.cli trim --corner $(CORNER) --range $(RANGE) --t1 $(T1) --t2 $(T2)

# the logic through the stock OpenROAD flow, timed at the slow and fast corners with a 5% derate
flow:
	$(PYTHON) flow/run_flow.py

# real-number model with this corner's block parameters, -20 to 120 C, error after trim per temperature
model: all
	$(PYTHON) -m limos.cli model --corner $(CORNER) --range $(RANGE)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# pytest, then the sign-off
test: all
	$(PYTHON) -m pytest -q tests
	@$(MAKE) --no-print-directory signoff

# every sign-off configuration whole, with the time each took
signoff: all
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || exit 1; \
	  echo "$$config took $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build

# Trimmed sweep with transistors and passives of different corners, by hand outside CI
PROCESS ?= ff
PASSIVES ?= wcs
crossing: all
	$(PYTHON) scripts/crossing.py --process $(PROCESS) --passives $(PASSIVES) --range $(RANGE)

# the datasheet's curves and characteristics table in docs/, from the folders of the last `make signoff`;
# RUN_NAME names that run in every figure and table
RUN_NAME ?= signoff run of $(shell git rev-parse --short HEAD 2>/dev/null), $(shell date +%F)
datasheet:
	$(PYTHON) scripts/datasheet.py --run-name "$(RUN_NAME)"

# Datasheet plots in docs/: the ramp release with VTOP, and the sensor at every corner
plots: all
	$(PYTHON) scripts/plots.py --corner $(CORNER)

# Drawn blocks: Magic draws each in its own folder, the GDS gets the layers that Magic leaves out; Magic's
# extraction of the flattened core plus its traced isolboxes is the netlist that the benches simulate (the
# comparator has no isolbox: signoff extracts it)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
LAYOUT_OUT := build/layout
DRAWN := limos_core limos_cmp

layout: $(DRAWN:%=$(LAYOUT_OUT)/%.gds) $(LAYOUT_OUT)/limos_core.spice

# CELL_DONE in Magic's log marks a finished script (limos_core.tcl prints LIMOS_CORE_DONE)
$(LAYOUT_OUT)/%.gds: layout/%.tcl layout/magic_helpers.tcl layout/gds_fixup.py
	rm -rf $@ $(LAYOUT_OUT)/$* && mkdir -p $(LAYOUT_OUT)/$*
	cd $(LAYOUT_OUT)/$* && $(MAGIC) $(CURDIR)/layout/$*.tcl > magic.log 2>&1 || true
	@grep -q "^$$(echo $* | tr a-z A-Z)_DONE" $(LAYOUT_OUT)/$*/magic.log || { grep -i -m5 'error' $(LAYOUT_OUT)/$*/magic.log >&2; echo "Magic did not finish the layout; see $(LAYOUT_OUT)/$*/magic.log" >&2; exit 1; }
	$(PYTHON) layout/gds_fixup.py $(LAYOUT_OUT)/$*/$*_magic.gds $@ $*

# the comparator's devices, sizes and nets come from its schematic's netlist
$(LAYOUT_OUT)/limos_cmp.gds: build/xschem/limos_cmp.spice

$(LAYOUT_OUT)/limos_core.spice: $(LAYOUT_OUT)/limos_core.gds layout/limos_core_extract.tcl layout/netlist.py build/xschem/limos_core.spice
	$(PYTHON) layout/netlist.py flat $< $(LAYOUT_OUT)/limos_core/limos_core_flat.gds limos_core
	cd $(LAYOUT_OUT)/limos_core && $(MAGIC) $(CURDIR)/layout/limos_core_extract.tcl > extract.log 2>&1 || true
	@grep -q '^LIMOS_CORE_EXTRACTED' $(LAYOUT_OUT)/limos_core/extract.log || { echo "Magic did not extract the core; see $(LAYOUT_OUT)/limos_core/extract.log" >&2; exit 1; }
	$(PYTHON) layout/netlist.py write $< $(LAYOUT_OUT)/limos_core/limos_core_magic.spice build/xschem/limos_core.spice $@ limos_core

# one whole conversion with the extracted core, which signoff/limos.toml simulates in place of its schematic
pex: all
	$(PYTHON) -m limos.cli sim --corner $(CORNER) --temp $(TEMP) --range $(RANGE) --fstrim $(FSTRIM) --ptap $(PTAP)

# pictures of the drawn blocks for the datasheet
layout-png: layout
	$(PYTHON) scripts/layout_png.py $(LAYOUT_OUT)/limos_core.gds limos_core docs/limos_core_layout.png
	$(PYTHON) scripts/layout_png.py $(LAYOUT_OUT)/limos_cmp.gds limos_cmp docs/limos_cmp_layout.png 700
