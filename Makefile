SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := rcc_switch rcc_ring rcc_ls rcc_ref rcc_dff rcc_inv rcc_xor2 rcc_delay
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/rawcapcount.toml

.PHONY: all netlists layout layout-png wiring convert conv100 crossings sweep test pytest signoff plots energy-plot clean
all: netlists logic layout flow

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
include mk/flow.mk

# LAYOUT
# Magic draws the core into build/layout from fresh cells; a stale .mag there makes gds write fail.
# LVS takes a flat copy of the core's netlist without its estimated wire loads.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/rcc_core.gds build/layout/rcc_core_lvs.spice

# The PNG in doc/ is generated here and committed with layout/png.py.
layout-png: doc/rcc_core_layout.png

build/layout/rcc_core.gds: layout/rcc_core.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/rcc_core.tcl > magic.log 2>&1
	@grep '^DRC count' build/layout/magic.log
	@test -s $@ || { cat build/layout/magic.log; exit 1; }

build/layout/rcc_core_lvs.spice: spice/rcc_core.spice spice/rcc_tc.spice $(NETLISTS)
	@mkdir -p build/layout
	cd spice && awk 'function inline(file,  line, word) { \
	    while ((getline line < file) > 0) { \
	        if (line ~ /^\.include /) { split(line, word, " "); inline(word[2]) } else print line } \
	    close(file) } BEGIN { inline("rcc_core.spice") }' | grep -v '^[Cc]' > ../$@

# Extracted wiring on the core's named nets; doc/wiring.md is generated here and committed with rawcapcount/wiring.py.
wiring: layout
	signoff extract $(CONFIG) rcc_core
	python3 -m rawcapcount.wiring build/extracted/rcc_core.spice --revision $$(git describe --always --dirty) --out doc/wiring.md
	cat doc/wiring.md

doc/rcc_core_layout.png: build/layout/rcc_core.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@ -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# RUNS
convert: all
	signoff sim $(CONFIG) convert --corner tt

# RECORDED RUNS
# Outside CI. Each writes its table into doc/ with the commit that made it.
CORNERS := tt,slow,fast,slow_low_rc,fast_high_rc
conv100: all
	@mkdir -p build/conv100 && git describe --always --dirty > build/revision.conv100
	signoff sim $(CONFIG) conv100 --corner $(CORNERS) -j 5 --out build/conv100
	python3 -m rawcapcount.record conv100 build/conv100 --corner $(CORNERS) --revision $$(cat build/revision.conv100) \
	    --figure code --figure vstop --figure v_precharge --figure t_ready_us --figure run_us \
	    --figure ready --figure error --figure ngspice_min > build/conv100/table.md
	cat build/conv100/table.md

# The ring does not see R and C, so it runs at the low_rc half of the crossings only.
RING_CROSSINGS = $(shell python3 -c "from rawcapcount.crossings import corners; print(','.join(n for n, *_ in corners() if n.endswith('low_rc')))")
ALL_CROSSINGS = $(shell python3 -c "from rawcapcount.crossings import corners; print(','.join(n for n, *_ in corners()))")
CONVERT_CROSSINGS := fs_0c_1v62_high_rc,sf_70c_1v98_low_rc
crossings: all
	python3 -m rawcapcount.crossings config
	git describe --always --dirty > build/revision.crossings
	signoff sim build/crossings/crossings.toml ring --corner $(RING_CROSSINGS) -j 8 --out build/crossings/ring
	signoff sim build/crossings/crossings.toml ref --corner $(ALL_CROSSINGS) -j 8 --out build/crossings/ref
	signoff sim build/crossings/crossings.toml convert --corner $(CONVERT_CROSSINGS) -j 2 --out build/crossings/convert
	python3 -m rawcapcount.record ring build/crossings/ring --revision $$(cat build/revision.crossings) --corner $(RING_CROSSINGS) > build/crossings/ring.md
	python3 -m rawcapcount.record ref build/crossings/ref --revision $$(cat build/revision.crossings) --corner $(ALL_CROSSINGS) > build/crossings/ref.md
	python3 -m rawcapcount.record convert build/crossings/convert --revision $$(cat build/revision.crossings) --corner $(CONVERT_CROSSINGS) > build/crossings/convert.md
	cat build/crossings/*.md

# The model's code and INL against C_sense at every corner, and transistor conversions of the extracted
# core at a few electrodes at tt.
SWEEP_ELECTRODES := 11.3,22,47,100
sweep: all
	@mkdir -p build/sweep && git describe --always --dirty > build/revision.sweep
	signoff sim $(CONFIG) model --corner $(CORNERS) -j 5 --out build/sweep/model
	signoff sim $(CONFIG) agree --corner tt --at electrode_pf=$(SWEEP_ELECTRODES) -j 4 --out build/sweep/agree
	python3 -m rawcapcount.record model build/sweep/model --corner $(CORNERS) --revision $$(cat build/revision.sweep) \
	    --figure v_stop_v --figure t_r_ns --figure decision_ns --figure c_rail_ff --figure gain_per_pf --figure offset_codes \
	    --figure code_11p3 --figure code_100p --figure inl_pct --figure noise_pf --figure tconv_100p_us \
	    --figure ngspice_min > build/sweep/model.md
	python3 -m rawcapcount.record agree build/sweep/agree --corner $$(ls build/sweep/agree/spec/agree | paste -sd,) \
	    --revision $$(cat build/revision.sweep) > build/sweep/agree.md
	cat build/sweep/*.md

pytest: all
	python3 -m pytest -q tests

# Both configurations run even when the first fails, and either failing fails the target.
signoff: all
	status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run signoff/core.toml || status=1; \
	exit $$status

test: pytest signoff
	@echo "signoff/pending:"; cat signoff/pending

# PLOTS
# Drawn from make sweep and the last make test; the PNGs in doc/ are generated and committed with this script.
RUNS := build/signoff/rawcapcount/spec
plots:
	python3 -m pip install --quiet matplotlib
	PYTHONPATH=. python3 scripts/plots.py --model build/sweep/model/spec/model --sweep build/sweep/agree/spec/agree \
	    --energy $(RUNS)/energy/tt --revision $$(cat build/revision.sweep) --out doc

# The energy plot alone, from an energy bench folder at tt (ENERGY, with the commit that ran it in REVISION).
energy-plot:
	python3 -m pip install --quiet matplotlib
	PYTHONPATH=. python3 scripts/plots.py --energy $(ENERGY) --revision "$(REVISION)" --out doc

clean:
	rm -rf build
