# ==========================================================================
# Makefile          Licta netlists, benches and sign-off
# ==========================================================================

SHELL   := bash
CELLS   := licta_core licta_startup licta_pdn licta_mirror licta_ready
NETLIST := $(CELLS:%=build/netlist/%.spice) build/netlist/licta.spice
CONFIG  := signoff/licta.toml
XSCHEM  := HOME=$(abspath build/home) PDK=ihp-sg13g2 xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory'

.PHONY: all netlist bias test signoff clean

all: netlist bias

netlist: $(NETLIST)

# xschem exits 0 on some failures, so the netlist is checked for its .subckt line
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist build/home/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# the top level with every leaf, for the command benches and LVS
build/netlist/licta.spice: $(CELLS:%=build/netlist/%.spice) spice/licta.spice
	cat $^ > $@

bias: netlist
	signoff sim $(CONFIG) bias --corner tt

signoff: netlist
	signoff run $(CONFIG)

# SIGNOFF FAIL and ERROR exit non-zero; OPEN is accepted with the pending list shown
test: netlist
	tclsh tests/all.tcl
	@mkdir -p build
	set -o pipefail; signoff run $(CONFIG) | tee build/signoff.log
	@if tail -n 1 build/signoff.log | grep -q '^SIGNOFF OPEN'; then \
		echo "Pending (signoff/pending):"; grep -v '^#' signoff/pending | grep -v '^$$'; fi

clean:
	rm -rf build
