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

.PHONY: all netlists rtl sim sweep trim test signoff clean

all: netlists rtl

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

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/limos.toml

clean:
	rm -rf build
