# ============================================================================
# Makefile  Postar build, benches and tests
# ============================================================================

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := postar_delay_cell postar_kick postar_replica postar_start_aid postar_v2i postar_bias postar_cml2cmos
SOURCES  := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS := $(SOURCES:xschem/%.sch=build/xschem/%.spice)
JOBS     ?= $(shell nproc)
PYTHON   ?= $(or $(PYTHON_EXE),python3)

.PHONY: all netlists symbols test typical signoff plots crossings layout_rules layout layout_check core_netlist layout_plot clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	    --rcfile $(XSCHEMRC) -o build/xschem $<
	@test -s $@

symbols: $(SOURCES)
	tclsh xschem/make_symbols.tcl $(SOURCES)

# the drawn core and its own layout rule check come with the tests
test: netlists layout_check
	tclsh tests/run.tcl

typical: netlists
	signoff sim signoff/postar.toml top --corner typical -j $(JOBS)

signoff: netlists layout
	signoff run signoff/postar.toml -j $(JOBS)

# datasheet curves from the curves deck at typical; the PNGs are committed
CURVES := build/signoff/postar.sim.curves/spec/curves/typical/curves.dat

plots: netlists
	signoff sim signoff/postar.toml curves --corner typical -j $(JOBS)
	gnuplot -e "data='$(CURVES)'; output='doc/img/tuning_typical.png'" doc/plots/tuning.gp
	gnuplot -e "data='$(CURVES)'; output='doc/img/swing_typical.png'" doc/plots/swing.gp

# shortest bench of each block at the crossings of the ranges, outside CI
CROSSINGS        := slow_cold_high fast_hot_low typical_rc_slow typical_rc_fast
CROSSING_BENCHES := bias_start replica_loop top

crossings: netlists
	@mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	    for bench in $(CROSSING_BENCHES); do \
	        signoff sim signoff/crossings/crossings.toml $$bench --corner $$corner \
	            > build/crossings/$$bench.$$corner.log 2>&1 || exit 1; \
	    done; \
	done
	grep -h '^row' build/crossings/*.log

# own LU.b and wide-line spacing checks on a drawn GDS, outside CI
layout_rules:
	@test -n "$(GDS)" -a -n "$(TOP)" || { echo "usage: make layout_rules GDS=FILE TOP=CELL"; exit 2; }
	$(PYTHON) scripts/layout_rules.py $(GDS) $(TOP)

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------

MAGICRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS    := build/layout/postar_core.gds
CORE_LEAVES := build/xschem/postar_delay_cell.spice build/xschem/postar_kick.spice build/xschem/postar_replica.spice

layout: $(CORE_GDS) build/core/postar_core.spice

# Magic can stop on a script error without a failing exit status, so the old
# GDS goes first
$(CORE_GDS): layout/postar_core.tcl layout/draw.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/postar_core.tcl < /dev/null > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	@grep -h "core outline" build/layout/magic.log
	@test -s $@

# LVS netlist of the core, which the macro rows simulate as extracted
core_netlist: build/core/postar_core.spice

build/core/postar_core.spice: $(CORE_LEAVES) spice/postar_ring.spice spice/postar_core.spice
	@mkdir -p build/core
	cat $(CORE_LEAVES) spice/postar_ring.spice spice/postar_core.spice > $@

layout_check: layout
	$(MAKE) layout_rules GDS=$(CORE_GDS) TOP=postar_core

# plot of the drawn core; the PNG is committed
layout_plot: $(CORE_GDS)
	$(PYTHON) doc/plots/core_layout.py $(CORE_GDS) doc/img/core_layout.png

clean:
	rm -rf build
