PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CELLS := enable bias stage1 stage2 rfb
CONFIG := signoff/dunlin_bridge.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BENCH ?= duty
CORNER ?= tt
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := stage1 rfb
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
PLOTS := $(DRAWN:%=doc/%_layout.png)
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist layout plots sim duty signoff test clean

all: netlist layout

netlist: $(NETLISTS)

layout: $(LAYOUTS)

# magic exits 0 even when it drew nothing (no kit found), so the gds is checked
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.log 2>&1
	@test -s $@ || { echo "no layout written for $*, see build/layout/$*.log"; exit 1; }

plots: $(PLOTS)

# the committed pictures are made from the built gds by doc/plot_layout.py
doc/%_layout.png: build/layout/%.gds doc/plot_layout.py
	$(PYTHON_EXE) doc/plot_layout.py $*

# xschem needs a ~/.xschem folder, and CI runs with an empty HOME
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

cells/rfb.sch: cells/rfb_gen.tcl
	tclsh cells/rfb_gen.tcl

sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

duty: netlist
	signoff sim $(CONFIG) duty --corner tt

signoff: netlist layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test:
	tclsh tests/measure_test.tcl

clean:
	rm -rf build
