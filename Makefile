# SLIPH build and test

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORES ?= $(shell nproc)

CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
RTL := rtl/sliph_arm.sv rtl/sliph_keep.sv rtl/sliph_ctrl.sv
MODEL := model/sliph_harvest.sv model/sliph_parameters.sv

.PHONY: all netlists ctrl layout picture logic flow system tests capital_path signoff test clean crossings rows cost model model-sweep plots

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: netlists ctrl layout

# Netlist leaf schematics
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "error: $@ has no subcircuit $*"; rm -f $@; exit 1; }

# Draw the ZCD with Magic
layout: build/layout/sliph_zcd.gds

build/layout/sliph_zcd.gds: layout/zcd.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/zcd.tcl < /dev/null > build/layout/zcd.log 2>&1 || { tail -20 build/layout/zcd.log; exit 1; }
	@! grep -q "Error parsing" build/layout/zcd.log && test -s $@ || { tail -20 build/layout/zcd.log; echo "error: $@ not written"; exit 1; }

# Picture of the ZCD layout for the documents
picture: build/layout/sliph_zcd.gds
	$(PYTHON_EXE) scripts/layout_png.py

# Synthesise the controller and write its SPICE netlist
ctrl: build/ctrl/sliph_ctrl.spice build/ctrl/sliph_ctrl_cosim.vvp

build/ctrl/sliph_ctrl.spice: $(RTL) synth/synth.tcl scripts/ctrl_netlist.tcl
	@mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -l build/ctrl/synth.log -c synth/synth.tcl
	tclsh scripts/ctrl_netlist.tcl build/ctrl/sliph_ctrl.json $(KIT_CELLS) $@

# Write the event-driven view and build its Icarus image
build/ctrl/sliph_ctrl_cosim.v: build/ctrl/sliph_ctrl.spice scripts/ctrl_cosim.tcl
	tclsh scripts/ctrl_cosim.tcl build/ctrl/sliph_ctrl.json build/ctrl '$$ROOT/build/ctrl/sliph_ctrl_cosim.vvp'

build/ctrl/sliph_ctrl_cosim.vvp: build/ctrl/sliph_ctrl_cosim.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s sliph_ctrl_cosim -o $@ \
		$(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v build/ctrl/sliph_ctrl.v $<

# Controller benches on the RTL and on the mapped netlist
# The first drives the controller from behavioural detectors, the second from
# a harvester view built on the energy model.
CELL_SOURCES := $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v
PLANT := tb/sliph_plant.sv tb/sliph_ctrl_model_tb.sv
LOGIC_FLAGS := -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#0.1

# Run one bench image, requiring both figures
# vvp exits 0 when a bench stops early without $fatal, so the figure lines are required too.
define run_logic
	@vvp -n $(1) +params=model/typical.par > $(1).log 2>&1; status=$$?; cat $(1).log; \
		test $$status -eq 0 && grep -q "^failures = " $(1).log && grep -q "^reset_unknowns = " $(1).log \
		|| { echo "logic: $(1) ended without its figures"; exit 1; }
endef

logic: build/ctrl/sliph_ctrl.spice
	@echo "logic: RTL"
	iverilog $(LOGIC_FLAGS) -s sliph_ctrl_tb -o build/ctrl/tb_rtl $(CELL_SOURCES) $(RTL) tb/sliph_ctrl_tb.sv
	$(call run_logic,build/ctrl/tb_rtl)
	iverilog $(LOGIC_FLAGS) -s sliph_ctrl_model_tb -o build/ctrl/model_tb_rtl $(CELL_SOURCES) $(RTL) $(PLANT) $(MODEL)
	$(call run_logic,build/ctrl/model_tb_rtl)
	@echo "logic: mapped netlist"
	iverilog $(LOGIC_FLAGS) -s sliph_ctrl_tb -o build/ctrl/tb_gates $(CELL_SOURCES) build/ctrl/sliph_ctrl.v tb/sliph_ctrl_tb.sv
	$(call run_logic,build/ctrl/tb_gates)
	iverilog $(LOGIC_FLAGS) -s sliph_ctrl_model_tb -o build/ctrl/model_tb_gates $(CELL_SOURCES) build/ctrl/sliph_ctrl.v \
		$(PLANT) $(MODEL)
	$(call run_logic,build/ctrl/model_tb_gates)

# Energy model self-check, then the model at the typical parameters
# vvp exits 0 when a bench stops early without $fatal, so the verdict line is required too.
model:
	@mkdir -p build/model
	iverilog -g2012 -s sliph_harvest_tb -o build/model/sliph_harvest_tb.vvp $(MODEL) model/sliph_harvest_tb.sv
	@vvp -n build/model/sliph_harvest_tb.vvp > build/model/self_check.log 2>&1; status=$$?; cat build/model/self_check.log; \
		test $$status -eq 0 && grep -q "^sliph_harvest_tb: PASSED" build/model/self_check.log || { echo "model: self-check failed"; exit 1; }
	iverilog -g2012 -s sliph_model -o build/model/sliph_model.vvp $(MODEL) model/sliph_model.sv
	@vvp -n build/model/sliph_model.vvp +params=model/typical.par > build/model/typical.log 2>&1; status=$$?; cat build/model/typical.log; \
		test $$status -eq 0 && grep -q "^energy_nj = " build/model/typical.log || { echo "model: typical run failed"; exit 1; }

# Energy per cycle against conversion level and frequency at the typical parameters
model-sweep:
	@mkdir -p build/model
	iverilog -g2012 -s sliph_sweep -o build/model/sliph_sweep.vvp $(MODEL) model/sliph_sweep.sv
	vvp -n build/model/sliph_sweep.vvp +params=model/typical.par

# Datasheet curves from the model's sweep and a sign-off run (RUN, the last one by default)
# matplotlib is installed into a virtual environment under build/.
RUN ?= build/signoff/sliph
plots:
	@mkdir -p build/model build/plot
	test -x build/plot/venv/bin/python || python3 -m venv build/plot/venv
	build/plot/venv/bin/pip install -q matplotlib
	iverilog -g2012 -s sliph_sweep -o build/model/sliph_sweep.vvp $(MODEL) model/sliph_sweep.sv
	build/plot/venv/bin/python scripts/plots.py $(RUN)

# Controller through the stock OpenROAD flow at the slow and fast Liberty corners
flow: ctrl
	sh flow/flow.sh

# Main job: the whole circuit at the typical corner
system: all
	signoff sim signoff/sliph.toml system --corner tt

# Script tests
tests:
	@for test in tests/*.test; do echo "== $$test"; tclsh $$test || exit 1; done

# Event-driven controller run from a copy of the tree under a path with capitals
capital_path: all
	tclsh tests/capital_path.tcl

# Sign-off on every configuration
signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run -j $(CORES) $$config || exit 1; done
	@echo "== open items (signoff/pending)"; cat signoff/pending

test: all tests model capital_path signoff cost

# CPU time of the last sign-off run, each bench at each corner
# The controller benches, the flow, the ZCD's layout fault and the logic fault run no simulator.
cost:
	@tclsh scripts/cost.tcl $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS)) -- logic flow fault:cs_unit_open fault:stop_at_off_time_end

# Every row of the last sign-off run at each corner, as a Markdown table
rows:
	@tclsh scripts/row_table.tcl build/signoff/sliph/spec/values.csv signoff/sliph.limits.toml signoff/sliph.toml

clean:
	rm -rf build

# Block benches at the crossings of the specification's ranges (outside CI)
# The flip bench runs the tester's trim at each crossing, so the trim bench is not repeated.
CROSSING_CORNERS := fast_low slow_fast_rc fast_slow_rc
CROSSING_BENCHES := peak level zcd vot vot_loop clock_hold deadtime power flip convert
crossings: all
	@mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do echo "$$bench $$corner"; done; done | \
		xargs -P $(CORES) -L 1 sh -c 'signoff sim -j 1 signoff/crossings/sliph_crossings.toml $$0 --corner $$1 \
			--out build/signoff/crossing_$$0_$$1 > build/crossings/$$0_$$1.log 2>&1; echo "$$0 $$1: exit $$?"'
	@grep -h "^row\|^[a-z_]* [a-z_]*:" build/crossings/*.log
