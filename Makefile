# LIMOS: netlists, logic, simulation targets and tests
SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := limos_ota limos_bias limos_core limos_cmp limos_dnshift limos_upshift
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

CORNER ?= typ
TEMP ?= 27
RANGE ?= fast
T1 ?= 25
T2 ?= 100

.PHONY: all setup netlists rtl sim sweep trim test signoff clean crossing

all: setup netlists rtl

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
	$(PYTHON) -m limos.cli sim --corner $(CORNER) --temp $(TEMP) --range $(RANGE)

sweep: all
	$(PYTHON) -m limos.cli sweep --range $(RANGE)

trim: all
	$(PYTHON) -m limos.cli trim --corner $(CORNER) --range $(RANGE) --t1 $(T1) --t2 $(T2)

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
