# ============================================================================
# Makefile  Postar build, benches and tests
# ============================================================================

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := postar_delay_cell postar_kick postar_replica postar_v2i postar_bias postar_cml2cmos
SOURCES  := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS := $(SOURCES:xschem/%.sch=build/xschem/%.spice)
JOBS     ?= $(shell nproc)

.PHONY: all netlists symbols test typical signoff clean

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

test: netlists
	tclsh tests/run.tcl

typical: netlists
	signoff sim signoff/postar.toml top --corner typical -j $(JOBS)

signoff: netlists
	signoff run signoff/postar.toml -j $(JOBS)

clean:
	rm -rf build
