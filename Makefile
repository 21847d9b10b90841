# ulu-fold: netlists, benches, trim procedure, tests.
# Leaf cells are xschem schematics in xschem/; `make netlist` writes their SPICE into build/xschem/.
SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CORNER  ?= tt
SEED    ?= 1
CELLS   := gm quad ifload cmfb bias trim
NETS    := $(patsubst %,build/xschem/%.spice,$(CELLS))
CONFIG  := signoff/ulu_fold.toml

.PHONY: netlist sim trim test block clean

netlist: $(NETS)

# xschem needs a ~/.xschem folder (CI runs with an empty HOME), and runs started
# together need the in-memory undo buffer.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem $< >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*" >&2; rm -f $@; exit 1; }

# A block bench of bench/block/, outside sign-off, while designing: make block B=gm_split CORNER=tt
block: netlist
	bash bench/block/run.sh $(B) $(CORNER)

clean:
	rm -rf build
