# ==========================================================================
# Makefile          Licta netlists, benches and sign-off
# ==========================================================================

SHELL   := bash
CELLS   := licta_core licta_startup licta_pdn licta_mirror licta_ready licta_shift
NETLIST := $(CELLS:%=build/netlist/%.spice) build/netlist/licta.spice
LAYOUT  := $(CELLS:%=build/gds/%.gds) build/gds/licta.gds
PYTHON  := $(or $(PYTHON_EXE),python3)
CONFIG  := signoff/licta.toml
LAYOUT_CONFIG := signoff/licta_layout.toml
XSCHEM  := HOME=$(abspath build/home) PDK=ihp-sg13g2 xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory'

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlist layout pex lef model picture plots bias test signoff crossings mismatch-compare distribution antenna wide-space shift-coupling steps clean

all: netlist layout pex lef model bias

netlist: $(NETLIST)

# xschem exits 0 on some failures, so the netlist is checked for its .subckt line
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist build/home/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# the top level with every leaf, for the command benches and LVS
build/netlist/licta.spice: $(CELLS:%=build/netlist/%.spice) spice/licta.spice
	cat $^ > $@

layout: $(LAYOUT)

# each leaf loads the kit's PCell library, which writes its modules into TMPDIR
build/gds/%.gds: layout/%.py layout/kit.py
	@mkdir -p build/gds build/tmp/$*
	TMPDIR=build/tmp/$* $(PYTHON) layout/$*.py $@

build/gds/licta.gds: layout/licta.py layout/kit.py $(CELLS:%=build/gds/%.gds)
	@mkdir -p build/tmp/licta
	TMPDIR=build/tmp/licta $(PYTHON) layout/licta.py $@

# Magic's extraction of the top cell with Q1's self-heating off, which
# signoff/licta.toml simulates; licta_layout judges Magic's own
pex: build/pex/licta.spice

# signoff extract reads a copy of the layout configuration without that netlist
build/pex/licta.spice: build/gds/licta.gds build/netlist/licta.spice tcl/quiet_q1.tcl $(LAYOUT_CONFIG)
	@mkdir -p build/pex
	grep -v '^extracted' $(LAYOUT_CONFIG) > build/pex/licta_layout.toml
	signoff extract build/pex/licta_layout.toml licta
	tclsh tcl/quiet_q1.tcl build/extracted/licta.spice $@

# Magic's abstract of the top cell, run in its own folder for its log
lef: build/lef/licta.lef

build/lef/licta.lef: build/gds/licta.gds layout/lef.tcl
	@mkdir -p build/lef/magic
	cd build/lef/magic && GDS=$(abspath $<) LEF=$(abspath $@) \
		magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/lef.tcl) < /dev/null > lef.log 2>&1 \
		|| { tail -n 5 lef.log; rm -f $(abspath $@); exit 1; }
	@grep -q '^END LIBRARY' $@ || { echo "no LEF in $@"; rm -f $@; exit 1; }

# the kit's antenna deck on the top cell, one thread, which signoff does not
# run; the count is recorded in doc/design_review.rst
ANTENNA_DECK := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc

antenna: build/gds/licta.gds tcl/antenna.tcl
	@mkdir -p build/antenna
	rm -f build/antenna/licta.lyrdb
	klayout -b -r $(ANTENNA_DECK) -rd input=$(abspath $<) -rd topcell=licta \
		-rd report=$(abspath build/antenna/licta.lyrdb) -rd log=$(abspath build/antenna/antenna.log) \
		-rd threads=1 > build/antenna/run.log 2>&1 || { tail -n 5 build/antenna/run.log; exit 1; }
	set -o pipefail; tclsh tcl/antenna.tcl build/antenna/licta.lyrdb | tee build/antenna/count.txt

# the space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f) in every cell,
# which the kit's deck as signoff runs it does not report (pending: wide_space)
wide-space: $(LAYOUT) layout/wide_space.py
	@mkdir -p build/wide_space
	@status=0; for cell in $(CELLS) licta; do \
		$(PYTHON) layout/wide_space.py build/gds/$$cell.gds $$cell > build/wide_space/$$cell.txt; \
		rc=$$?; tail -n 1 build/wide_space/$$cell.txt | sed "s/^/$$cell: /"; \
		[ $$rc -eq 0 ] || { grep -v ' 0$$' build/wide_space/$$cell.txt; status=1; }; \
	done; exit $$status

# wiring coupling onto licta_shift's sb, s and tkb nodes, onto the good
# latch and between trim pins, from the extracted top cell
shift-coupling: build/pex/licta.spice tcl/shift_coupling.tcl
	set -o pipefail; tclsh tcl/shift_coupling.tcl $< | tee build/pex/shift_coupling.txt

# the Verilog-A model that signoff/licta.toml loads into every run
model: build/model/licta.osdi

build/model/licta.osdi: model/licta.va
	@mkdir -p build/model
	openvaf $< -o $@

# the datasheet's curves from the extracted circuit's bench tables, then
# the layout picture; gnuplot comes from Debian's gnuplot-nox
PLOT_CORNERS := tt slow_cold fast_hot
GNUPLOT      := gnuplot -e "set encoding utf8"

plots: netlist layout pex model picture build/distribution/histogram.txt
	command -v gnuplot > /dev/null || apt-get install -y gnuplot-nox
	@mkdir -p build/plots
	for corner in $(PLOT_CORNERS); do \
		signoff sim $(CONFIG) drift --corner $$corner --out build/plots/$$corner || exit 1; \
	done
	signoff sim $(CONFIG) enable --corner tt --at vdd=3.3 --at temp=27 --out build/plots/enable
	$(GNUPLOT) -e "output='doc/leg_temperature.png'" \
		$(foreach corner,$(PLOT_CORNERS),-e "$(corner)='build/plots/$(corner)/spec/drift/$(corner)/drift.txt'") \
		doc/plots/leg_temperature.gp
	$(GNUPLOT) -e "output='doc/enable.png'" \
		-e "table='$$(ls build/plots/enable/spec/enable/*/enable.txt)'" doc/plots/enable.gp
	$(GNUPLOT) -e "output='doc/distribution.png'" -e "table='build/distribution/histogram.txt'" \
		-e "width=$$(awk '!/^#/ { if (seen) { print $$1 - previous; exit } previous = $$1; seen = 1 }' build/distribution/histogram.txt)" \
		doc/plots/distribution.gp

# the committed layout picture, made from the GDS
picture: build/gds/licta.gds
	$(PYTHON) layout/picture.py $< doc/layout.png

bias: netlist layout pex model
	signoff sim $(CONFIG) bias --corner tt

signoff: netlist layout pex lef model
	signoff run $(CONFIG)
	signoff run $(LAYOUT_CONFIG)

# SIGNOFF FAIL and ERROR exit non-zero; OPEN is accepted with the pending list
# shown. Both configurations run even when the first fails. signoff runs on
# TEST_CORES: with more runs at once each takes more CPU time (the absent
# bench at tt, six points: 73.5 s of user time at six at once, 62.0 s one
# at a time), and CI's budget counts CPU time. Whole CI runs did not bear it
# out: 512aba7 on three cores took more than 5fbf017 on four (ci_time).
TEST_CORES ?= 3

test: netlist layout pex lef model
	tclsh tests/all.tcl
	@mkdir -p build
	@status=0; $(MAKE) --no-print-directory wide-space || status=1; \
	for config in $(CONFIG) $(LAYOUT_CONFIG); do \
		log=build/$$(basename $$config .toml).log; \
		signoff run -j $(TEST_CORES) $$config | tee $$log; \
		[ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
		tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo "Pending (signoff/pending):"; grep -v '^#' signoff/pending | grep -v '^$$'; \
	exit $$status

# each block's shortest bench at the crossings; the configuration lives under
# build/ because every configuration in signoff/ is run whole by CI
CROSSINGS := ss_bcs_cold_hi ff_wcs_hot_lo ff_typ_hot_lo
crossings: netlist
	@mkdir -p build/crossings
	cat $(CONFIG) benches/crossings.toml > build/crossings/licta.toml
	set -o pipefail; for corner in $(CROSSINGS); do \
		signoff sim build/crossings/licta.toml bias enable off --corner $$corner \
			--out build/crossings/$$corner; \
	done | tee build/crossings/results.txt

# 200 mismatch samples of the extracted licta beside the hand estimate of
# their terms; CORES=N limits the cores that signoff uses
mismatch-compare: netlist pex model
	signoff sim $(CONFIG) mismatch --corner tt --samples 200 --out build/mismatch_compare $(if $(CORES),-j $(CORES))
	tclsh tcl/mismatch_estimate.tcl build/netlist/licta.spice build/mismatch_compare/estimate
	set -o pipefail; tclsh tcl/mismatch_compare.tcl build/mismatch_compare \
		build/mismatch_compare/estimate/estimate.txt 200 | tee build/mismatch_compare/compare.txt

# process plus mismatch on the extracted licta at 27 C and 3.3 V, fixed
# seeds, JOBS ngspice processes at a time (default 2, about 19 minutes);
# the summary is recorded in doc/distribution.txt
distribution: build/distribution/summary.txt
	{ echo "Generated by make distribution (tcl/distribution.tcl, 300 samples). Do not edit."; \
	  echo; cat $<; } > doc/distribution.txt

build/distribution/statistics.lib: tcl/stat_library.tcl
	@mkdir -p build/distribution
	tclsh tcl/stat_library.tcl $@

build/distribution/summary.txt: build/pex/licta.spice build/distribution/statistics.lib \
		tcl/distribution.tcl tcl/command.tcl tcl/netlist.tcl tcl/figures.tcl tcl/table.tcl \
		benches/bias.sp benches/fixture.spice benches/loads.spice $(CONFIG) signoff/licta.limits.toml
	tclsh tcl/distribution.tcl -samples 300 -out build/distribution $(if $(JOBS),-jobs $(JOBS))

build/distribution/histogram.txt: build/distribution/summary.txt

# each bench at the binding point of its rows, as committed and with every
# largest step at 2 ns (design review round 4, E1 and F1); BENCHES=NAME ...
# checks some, JOBS sets the runs at a time (default 2), REPORT=1 tables the
# runs already made
steps: netlist pex model
	@mkdir -p build/steps
	set -o pipefail; tclsh tcl/steps.tcl $(CONFIG) benches/steps.txt build/steps \
		$(if $(JOBS),-jobs $(JOBS)) $(if $(REPORT),-report) $(BENCHES) \
		| tee build/steps/result.txt

clean:
	rm -rf build
