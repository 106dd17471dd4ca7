PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LIBRARY = lib/pkgIndex.tcl lib/dogwood.tcl lib/geometry.tcl lib/netlist.tcl lib/draw.tcl lib/route.tcl lib/flatten.tcl
CONFIGS = $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(CONFIGS))
CELLS = $(shell tclsh design/cells.tcl)
LEF_CELLS = fe_amp bridge_fe

.PHONY: all layouts netlists benches views refresh-views signoff test check-layout check-balance check-lef passives-report startup-report crossings supply-budget supply-share mc500 pictures clean

all: layouts netlists benches

layouts: build/mag/.built
netlists: build/spice/.built
benches: build/bench/.built

# A proc refuses a name whose .mag is already there, so each cell built here is
# removed first. Other files in build/mag are left alone.
build/mag/.built: $(LIBRARY) $(wildcard leaf/*.mag) design/primitives.tcl layout/primitives.tcl \
		design/bridge_fe.tcl design/front_end.tcl design/cells.tcl layout/fe_amp.tcl layout/bridge_fe.tcl
	mkdir -p build/mag
	rm -f $@
	names=$$(tclsh design/cells.tcl built) && cd build/mag && for name in $$names; do rm -f $$name.mag; done
	$(MAGIC) layout/primitives.tcl </dev/null
	$(MAGIC) layout/fe_amp.tcl </dev/null
	$(MAGIC) layout/bridge_fe.tcl </dev/null
	touch $@

build/spice/.built: $(LIBRARY) design/primitives.tcl design/netlist.tcl design/front_end.tcl design/bridge_fe.tcl
	rm -rf build/spice
	tclsh design/netlist.tcl
	touch $@

build/bench/.built: $(LIBRARY) design/primitives.tcl bench/write.tcl
	rm -rf build/bench
	tclsh bench/write.tcl
	touch $@

# Hand-over views into build/views and build/lef: the netlists of fe_amp and
# bridge_fe flattened to kit devices, their xschem symbols and the testbench,
# and the LEF abstracts (pins as labelled, every other piece of metal hidden
# under obstructions). views/ holds the committed copies, which signoff's
# rebuilt check holds equal to these; refresh-views copies them over after a
# change.
views: build/lef/.built
	tclsh design/views.tcl build/views

build/lef/.built: build/mag/.built layout/lef.tcl
	rm -rf build/lef
	cd build/mag && CELLS="$(LEF_CELLS)" $(MAGIC) ../../layout/lef.tcl </dev/null >/dev/null
	touch $@

refresh-views: views
	mkdir -p views
	cp $(addprefix build/lef/,$(addsuffix .lef,$(LEF_CELLS))) views/
	tclsh design/views.tcl views

# Each configuration is run whole, and the LEF pin check after them; a failing
# one fails the target after the rest have run.
signoff: layouts netlists benches views
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory check-lef || status=1; \
	exit $$status

test: layouts netlists benches
	tclsh tests/all.tcl

# Layout checker on every built primitive, fe_amp and bridge_fe, with the
# flattened copies kept in build/check.
check-layout: layouts
	rm -rf build/check
	PDK_ROOT=$(PDK_ROOT) CHECK_DIR=build/check check/mag.sh $(addprefix build/mag/,$(addsuffix .mag,$(CELLS)))

# Outside CI: sweeps of the passive primitives from 10 kHz to 1 GHz on signoff's
# extracted netlists, plotted into doc/ with gnuplot.
passives-report: layouts netlists
	signoff extract signoff/primitives.toml mim_array res_ratio
	tclsh bench/write.tcl sweep
	ngspice -b build/bench/sweep_mim.sp >build/bench/sweep_mim.out
	ngspice -b build/bench/sweep_res.sp >build/bench/sweep_res.out
	tclsh bench/sweep.tcl build/bench/sweep_mim.dat build/bench/mim_reduced.dat ydut ykit
	tclsh bench/sweep.tcl build/bench/sweep_res.dat build/bench/res_reduced.dat ya yb yka ykb
	gnuplot doc/passives.gp

# Every signal pin of each built LEF on its cell's boundary, against the ports
# of the cell's schematic.
check-lef: views netlists
	@status=0; for cell in $(LEF_CELLS); do \
	    tclsh check/lef_pins.tcl -spice build/spice/$$cell.spice build/lef/$$cell.lef || status=1; \
	done; exit $$status

# REF and SENSE wiring of the extracted bridge_fe, balanced within 2 fF once
# Cref's own wiring is taken off REF.
check-balance: layouts netlists
	signoff extract signoff/bridge_fe.toml bridge_fe fe_cref
	tclsh check/balance.tcl build/extracted/bridge_fe.spice build/extracted/fe_cref.spice

# Outside CI: loop gain of the constant-gm reference, the loop broken at MN1,
# from 1 pA to 2 uA at the five corners on the schematic and the RC extraction,
# of fe_amp with its start-up removed (fault startup_removed on a copy) and
# intact, plotted into doc/startup_loop.png with gnuplot, and T by hand at 10 and
# 100 nA against the schematic's sweeps (build/loop/hand.md). The removed block is
# swept once more with gmin at 1e-15 S, because ngspice's default 1e-12 S
# across every junction sets T below 100 pA.
LOOP = build/loop
startup-report: layouts netlists
	rm -rf $(LOOP)
	signoff extract signoff/bridge_fe.toml fe_amp
	tclsh bench/loop.tcl copy tests/faults/startup_removed.patch $(LOOP)/removed
	$(MAKE) -C $(LOOP)/removed layouts netlists
	cd $(LOOP)/removed && signoff extract signoff/bridge_fe.toml fe_amp
	tclsh bench/loop.tcl sweep $(LOOP)/removed/build/spice/fe_amp.spice removed_schematic
	tclsh bench/loop.tcl sweep $(LOOP)/removed/build/extracted/fe_amp.spice removed_extracted
	tclsh bench/loop.tcl sweep build/spice/fe_amp.spice intact_schematic
	tclsh bench/loop.tcl sweep build/extracted/fe_amp.spice intact_extracted
	tclsh bench/loop.tcl sweep --options gmin=1e-15 $(LOOP)/removed/build/spice/fe_amp.spice gmin_schematic
	tclsh bench/loop.tcl sweep --options gmin=1e-15 $(LOOP)/removed/build/extracted/fe_amp.spice gmin_extracted
	tclsh check/loop_gain.tcl --summary $(LOOP)/*.dat >$(LOOP)/summary.md
	tclsh design/loop_hand.tcl $(LOOP) removed_schematic >$(LOOP)/hand.md
	command -v gnuplot >/dev/null || { apt-get update && apt-get install -y --no-install-recommends gnuplot-nox; }
	gnuplot doc/startup_loop.gp

# Outside CI: every binding row's bench on the extractions at the five corners
# with VDD at 3.0 and 3.6 V, and at 3.3 V with ff transistors against high
# resistors and MiM and ss against low (study corners in build/crossings/passives.toml,
# written from the locked corners), tabulated with each row's margin into
# build/crossings/crossings.md. A missed row makes signoff sim exit 1, so each run
# goes on to the next and the table judges that every row has a figure everywhere.
# Three cores at a time. The supply budget runs last (supply-budget).
CROSSINGS = build/crossings
CROSSING_SIM = signoff sim -j 3
BUDGET_AT = vdd=3.0,3.15,3.3,3.45,3.6
crossings: layouts netlists benches
	rm -rf $(CROSSINGS)
	tclsh bench/crossings.tcl config $(CROSSINGS)/passives.toml
	tclsh bench/crossings.tcl expected >$(CROSSINGS)/expected.txt
	-$(CROSSING_SIM) signoff/bridge_fe.toml $$(tclsh bench/crossings.tcl benches) --samples 0 \
	    --at $$(tclsh bench/crossings.tcl at) --out $(CROSSINGS)/supply >$(CROSSINGS)/supply.txt
	-$(CROSSING_SIM) signoff/bridge_fe.toml $$(tclsh bench/crossings.tcl sampled) \
	    --corner $$(tclsh bench/crossings.tcl corners) --at $$(tclsh bench/crossings.tcl at) \
	    --out $(CROSSINGS)/supply_sampled >$(CROSSINGS)/supply_sampled.txt
	-$(CROSSING_SIM) $(CROSSINGS)/passives.toml $$(tclsh bench/crossings.tcl benches) --samples 0 \
	    --corner $$(tclsh bench/crossings.tcl study) --out $(CROSSINGS)/passives >$(CROSSINGS)/passives.txt
	-$(CROSSING_SIM) $(CROSSINGS)/passives.toml $$(tclsh bench/crossings.tcl sampled) \
	    --corner $$(tclsh bench/crossings.tcl study) --out $(CROSSINGS)/passives_sampled >$(CROSSINGS)/passives_sampled.txt
	tclsh check/crossings.tcl -limits signoff/bridge_fe.limits.toml -limits signoff/bridge_fe.toml \
	    -expect $(CROSSINGS)/expected.txt $(CROSSINGS)/supply/spec/values.csv \
	    $(CROSSINGS)/supply_sampled/spec/values.csv $(CROSSINGS)/passives/spec/values.csv \
	    $(CROSSINGS)/passives_sampled/spec/values.csv >$(CROSSINGS)/crossings.md
	cat $(CROSSINGS)/crossings.md
	$(MAKE) supply-budget

# Outside CI: the ac bench on the extractions at five supplies from 3.0 to
# 3.6 V, and check/supply.tcl holds each corner's bias current and gains to
# their 3.3 V values (build/crossings/budget.md). A failed run fails the
# measure, so the sim's own exit status is ignored here.
supply-budget: layouts netlists benches
	mkdir -p $(CROSSINGS)
	-$(CROSSING_SIM) signoff/bridge_fe.toml ac --samples 0 --at $(BUDGET_AT) \
	    --out $(CROSSINGS)/budget >$(CROSSINGS)/budget.txt
	tclsh check/supply.tcl $(CROSSINGS)/budget.txt >$(CROSSINGS)/budget.md; status=$$?; \
	    cat $(CROSSINGS)/budget.md; exit $$status

# Outside CI: each mirror of the reference and the tails held at its diode's
# level in turn, by ideal elements in study decks, at ss_cold and tt from 3.0
# to 3.6 V (doc/supply.md). The schematic studied is the one before the
# cascodes, written from the sources of SHARE_COMMIT.
SHARE_COMMIT = eb655af
SHARE_TREE = build/study/supply_tree
supply-share:
	rm -rf $(SHARE_TREE) build/study/supply
	mkdir -p $(SHARE_TREE)
	git archive $(SHARE_COMMIT) design lib leaf signoff | tar -x -C $(SHARE_TREE)
	cd $(SHARE_TREE) && tclsh design/netlist.tcl
	tclsh study/supply/share.tcl $(SHARE_TREE)/build/spice/fe_amp.spice build/study/supply

# Outside CI: mismatch yield (doc/mc500.md). The offset, psrr and
# imbalance_mismatch benches take MC500_SAMPLES samples at tt, and every other
# binding row MC500_CORNER_SAMPLES at the corner where the latest signoff run
# (MC500_LATEST) gives it the least margin, on MC500_CORES cores with
# signoff's fixed seeds. The study rows are in build/mc500/mc500.toml, written
# by study/mc500/plan.tcl. A missed row or a failed sample makes signoff sim
# exit 1, so each run goes on to the next, and check/yield.tcl fails a row
# that lacks a sample.
MC500 = build/mc500
MC500_CORES = 6
MC500_SAMPLES = 500
MC500_CORNER_SAMPLES = 200
MC500_LATEST = build/signoff/bridge_fe/spec/values.csv
mc500: layouts netlists benches
	rm -rf $(MC500)
	tclsh study/mc500/plan.tcl write $(MC500) $(MC500_LATEST) $(MC500_SAMPLES) $(MC500_CORNER_SAMPLES)
	date -u +%s >$(MC500)/start
	-while read name corner samples benches; do \
	    echo "signoff sim $$benches at $$corner, $$samples samples ($(MC500)/$$name.txt)"; \
	    signoff sim -j $(MC500_CORES) $(MC500)/mc500.toml $$benches --corner $$corner --samples $$samples \
	        --out $(MC500)/$$name </dev/null >$(MC500)/$$name.txt 2>&1; \
	done <$(MC500)/runs.txt
	date -u +%s >$(MC500)/end
	command -v gnuplot >/dev/null || { apt-get update && apt-get install -y --no-install-recommends gnuplot-nox; }
	tclsh check/yield.tcl -limits signoff/bridge_fe.limits.toml -limits signoff/bridge_fe.toml \
	    -prefix $$(tclsh study/mc500/plan.tcl prefix) $$(cat $(MC500)/rows.txt) >$(MC500)/yield.md; \
	    status=$$?; cat $(MC500)/yield.md; \
	    tclsh study/mc500/note.tcl $(MC500) doc/mc500.md $(MC500_CORES) \
	        "make mc500 MC500_CORES=$(MC500_CORES) MC500_SAMPLES=$(MC500_SAMPLES) MC500_CORNER_SAMPLES=$(MC500_CORNER_SAMPLES)" \
	        || status=1; exit $$status

# Outside CI: the layouts of fe_amp and bridge_fe drawn by KLayout into doc/.
pictures: layouts
	cd build/mag && CELLS="fe_amp bridge_fe" $(MAGIC) ../../layout/gds.tcl </dev/null >/dev/null
	klayout -b -r doc/layout_png.py -rd gds=build/gds/fe_amp.gds -rd cell=fe_amp -rd out=doc/fe_amp.png
	klayout -b -r doc/layout_png.py -rd gds=build/gds/bridge_fe.gds -rd cell=bridge_fe -rd out=doc/bridge_fe.png

clean:
	rm -rf build
