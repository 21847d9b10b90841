# ulu-fold: netlists, benches, trim procedure, tests.
# Leaf cells are xschem schematics in xschem/; `make netlist` writes their SPICE into build/xschem/.
SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CORNER  ?= tt
SEED    ?= 0
CELLS   := gm quad ifload cmfb bias trim
NETS    := $(patsubst %,build/xschem/%.spice,$(CELLS))
CONFIG  := signoff/ulu_fold.toml

.PHONY: netlist sim trim sweep op test tcltest signoff block clean

netlist: $(NETS)

# xschem needs a ~/.xschem folder (CI runs with an empty HOME), and runs started
# together need the in-memory undo buffer.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem $< >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*" >&2; rm -f $@; exit 1; }

# The whole mixer at one corner of the sign-off configuration (tt ss_hot ss_cold ff_cold), code 1000,
# -30 dBm: prints the gain from the IF spectrum and the supply power.
sim: netlist
	signoff sim $(CONFIG) mixer --corner $(CORNER)

# The production trim procedure at a corner (tt ss ff, or a sign-off corner name) and a mismatch seed
# (0: none): search at 27 C and 1.2 V, then hold at the corner's conditions.
trim: netlist
	tclsh trim/trim.tcl -corner $(CORNER) -seed $(SEED)

# Gain at every trim code at 27 C and 1.2 V (design review DR2); recorded in doc/gain_vs_code.md.
sweep: netlist
	tclsh trim/trim.tcl -sweep -corner $(CORNER)

# Operating-point margins of every sink, pair device, switch and load (design review DR5).
op: netlist
	bash bench/block/run.sh core_op $(CORNER)

# The Tcl tests, then sign-off on every configuration in signoff/, then the pending list.
test: tcltest signoff
	@echo "== signoff/pending"; cat signoff/pending

tcltest:
	tclsh tests/all.tcl

signoff: netlist
	@for c in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$c"; signoff run $$c || exit 1; \
	done

# A block bench of bench/block/, outside sign-off, while designing: make block B=gm_split CORNER=tt
block: netlist
	bash bench/block/run.sh $(B) $(CORNER)

clean:
	rm -rf build
