SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := rcc_switch rcc_ring rcc_ls rcc_ref rcc_dff rcc_inv rcc_xor2 rcc_delay
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/rawcapcount.toml

.PHONY: all netlists convert test pytest signoff plots clean
all: netlists logic

# LEAF NETLISTS
# xschem exits 0 on a broken symbol, so the netlist itself is checked for its subcircuit.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }
	@! grep -q 'FLOATING\|ERROR' build/xschem/$*.log || { cat build/xschem/$*.log; rm -f $@; exit 1; }

include mk/logic.mk

# RUNS
convert: all
	signoff sim $(CONFIG) convert --corner tt

pytest: all
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

test: pytest signoff
	@echo "signoff/pending:"; cat signoff/pending

# PLOTS
# Drawn from the last signoff run; the PNGs in doc/ are generated and committed with this script.
RUNS := build/signoff/rawcapcount/spec
plots:
	python3 -m pip install --quiet matplotlib
	PYTHONPATH=. python3 scripts/plots.py --convert $(RUNS)/convert/tt --ring $(RUNS)/ring/*_temp_* --out doc

clean:
	rm -rf build
