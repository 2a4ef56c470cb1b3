PDK_ROOT ?= /opt/pdk
CELLS := enable bias stage1 stage2 rfb
CONFIG := signoff/dunlin_bridge.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BENCH ?= duty
CORNER ?= tt

.PHONY: all netlist sim duty signoff test clean

all: netlist

netlist: $(NETLISTS)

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

signoff: netlist
	signoff run $(CONFIG)

test:
	tclsh tests/measure_test.tcl

clean:
	rm -rf build
