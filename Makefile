PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LIBRARY = lib/pkgIndex.tcl lib/dogwood.tcl lib/geometry.tcl lib/netlist.tcl lib/draw.tcl
CONFIGS = $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(CONFIGS))
CELLS = $(shell tclsh design/cells.tcl)

.PHONY: all layouts netlists signoff test check-rings check-layout clean

all: layouts netlists

layouts: build/mag/.built
netlists: build/spice/.built

build/mag/.built: $(LIBRARY) $(wildcard leaf/*.mag) design/primitives.tcl layout/primitives.tcl
	rm -rf build/mag
	$(MAGIC) layout/primitives.tcl </dev/null
	touch $@

build/spice/.built: $(LIBRARY) design/primitives.tcl design/netlist.tcl
	rm -rf build/spice
	tclsh design/netlist.tcl
	touch $@

# Each configuration is run whole; a failing one fails the target after the rest have run.
signoff: layouts netlists
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

test: layouts
	tclsh tests/all.tcl

# Stands in for lvs on the rings alone (see signoff/pending).
RINGS = ring_ptap:VSS ring_nwell:VDD
check-rings: layouts
	rm -rf build/ext
	cd build/mag && CELLS="$(foreach ring,$(RINGS),$(word 1,$(subst :, ,$(ring))))" \
	    $(MAGIC) ../../check/extract.tcl </dev/null >/dev/null
	tclsh check/ring_net.tcl $(foreach ring,$(RINGS),build/ext/$(word 1,$(subst :, ,$(ring))).ext $(word 2,$(subst :, ,$(ring))))

# Layout checker on every built primitive.
check-layout: layouts
	rm -rf build/check
	cd build/mag && CELLS="$(CELLS)" $(MAGIC) ../../check/flatten.tcl </dev/null >/dev/null
	cd build/check && CELLS="$(CELLS)" $(MAGIC) ../../check/probe.tcl </dev/null >/dev/null
	tclsh check/layout.tcl build/check $(CELLS)

clean:
	rm -rf build
