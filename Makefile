PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CELLS := enable bias stage1 stage2 rfb chopper lshift o1cap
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

netlist: $(NETLISTS) build/xschem/stage1_schematic.spice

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

# the headroom bench reads device operating points, which keep their names only in the schematic
build/xschem/stage1_schematic.spice: build/xschem/stage1.spice
	sed 's/^\.subckt stage1 /.subckt stage1_schematic /' $< >$@

cells/rfb.sch: cells/rfb_gen.tcl
	tclsh cells/rfb_gen.tcl

sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

duty: netlist
	signoff sim $(CONFIG) duty --corner tt

# every configuration runs whole, and any that fails fails the target
signoff: netlist layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test:
	tclsh tests/measure_test.tcl
	tclsh tests/model_test.tcl
	tclsh tests/model_bench_test.tcl
	tclsh tests/curves_test.tcl
	tclsh tests/logic_test.tcl
	tclsh tests/flow_reports_test.tcl
	tclsh tests/chop_curves_test.tcl
	tclsh tests/chop_logic_test.tcl

clean:
	rm -rf build

CROSSINGS := crossings/dunlin_bridge_crossings.toml
CROSSING_CORNERS := slow_hot fast_hot_low fast_cold_high fast_slow_passives slow_fast_passives
CROSSING_BENCHES := gain loops headroom wakeup startup supply thd channel powerdown overload cmrr
CROSSING_JOBS ?= 2

.PHONY: crossings

# every bench at every crossing, run to the end; the target fails if any run missed a row or gave no value
crossings: netlist layout
	@mkdir -p build/crossings
	@failed=""; \
	for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSING_CORNERS); do \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner -j $(CROSSING_JOBS) >build/crossings/$$bench.$$corner.log 2>&1 \
	      || failed="$$failed $$bench/$$corner"; \
	    cat build/crossings/$$bench.$$corner.log; \
	  done; \
	done; \
	test -z "$$failed" || { echo "crossings that missed a row or gave no value:$$failed"; exit 1; }

MODEL_PARAMS := build/model/tt/spec/model/tt/model_params.svh
PARAMS ?= $(MODEL_PARAMS)

.PHONY: linearity noise-record

# the tt parameters come from the model bench; PARAMS=tests/cases/model_tt.svh runs without it
$(MODEL_PARAMS): | netlist layout
	signoff sim $(CONFIG) model --corner tt --out build/model/tt -j 1
	@test -s $@ || { echo "the model bench wrote no $@"; exit 1; }

# one model record: $(1) its folder under build/model, $(2) its table, $(3) the figure that
# a finished run prints. PARAMS is copied on every run, under the name that the testbench
# includes, because a copy kept from an earlier run would look up to date after PARAMS is changed.
define model_record
	@mkdir -p build/model/$(1)
	cp $(PARAMS) build/model/$(1)/model_params.svh
	iverilog -g2012 -I build/model/$(1) -I model -o build/model/$(1)/$(1).vvp \
	  model/dunlin_bridge.sv model/dunlin_bridge_$(1)_tb.sv
	vvp -n build/model/$(1)/$(1).vvp +table=build/model/$(1)/$(2) \
	  >build/model/$(1)/$(1).log 2>&1; status=$$?; cat build/model/$(1)/$(1).log; \
	  test $$status -eq 0 && grep -q '^$(3) = ' build/model/$(1)/$(1).log
endef

linearity: $(PARAMS)
	$(call model_record,linearity,linearity.txt,linearity_error_pct)

noise-record: $(PARAMS)
	$(call model_record,noise,density.txt,noise_record_rms_uv)

DATASHEET := datasheet/dunlin_bridge_datasheet.toml
DATASHEET_JOBS ?= 2

.PHONY: curves datasheet-runs

# loop gains, noise density, wake-up and mismatch histograms into doc/curve_*.png, and the
# chopped variant's wake-up, noise density and residual offset into doc/curve_chop_*.png; the
# offset histogram reads the samples of datasheet-runs, because each chopped run takes minutes
curves: netlist layout
	tclsh doc/plot_curves.tcl
	tclsh doc/plot_chop_curves.tcl

plots: curves

# the datasheet's own benches and the sign-off benches that it quotes beyond their rows;
# logs go to build/datasheet/, and the target fails if any run failed or gave no value
datasheet-runs: netlist layout
	@mkdir -p build/datasheet
	@failed=""; \
	run() { name=$$1; shift; \
	  echo "signoff sim $$*"; \
	  signoff sim "$$@" -j $(DATASHEET_JOBS) --out build/datasheet/$$name >build/datasheet/$$name.log 2>&1 || failed="$$failed $$name"; \
	  cat build/datasheet/$$name.log; }; \
	run arms $(DATASHEET) arms --corner tt,slow,fast; \
	run acquire $(DATASHEET) acquire --corner tt,slow,fast; \
	run psrr $(DATASHEET) psrr; \
	run psrr_nominal $(DATASHEET) psrr --corner tt,slow,fast --samples 0; \
	run shutdown $(DATASHEET) shutdown --corner tt,slow,fast; \
	run shutdown_hot $(DATASHEET) shutdown --corner tt --at temp=85; \
	run startup $(CONFIG) startup --corner tt,slow,fast; \
	run bandwidth $(CONFIG) gain --corner tt,slow,fast; \
	run offset_temperature $(DATASHEET) cmrr --corner tt --samples 20 --at temp=-20,27,85; \
	run gain_temperature $(DATASHEET) gain --corner tt --samples 20 --at temp=-20,27,85; \
	run chop_offset_temperature $(DATASHEET) chop_offset --corner tt --samples 5 --at temp=-20,27,85; \
	run chop_gain_temperature $(DATASHEET) chop_gain --corner tt --samples 0 --at temp=-20,27,85; \
	test -z "$$failed" || { echo "datasheet runs that failed or gave no value:$$failed"; exit 1; }
	tclsh doc/plot_chop_curves.tcl --drift

CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CHOP_CTRL := build/rtl/chop_ctrl.vvp

netlist: $(CHOP_CTRL)

# the d_cosim deck runs the compiled file
test: $(CHOP_CTRL)

# -s keeps the kit's cells from becoming roots, because d_cosim takes the first root module as the design
$(CHOP_CTRL): rtl/chop_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s chop_ctrl -o $@ \
	  rtl/chop_ctrl.sv $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v
