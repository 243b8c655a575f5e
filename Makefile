# SLIPH build and test

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORES ?= $(shell nproc)

CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
RTL := rtl/sliph_arm.sv rtl/sliph_keep.sv rtl/sliph_ctrl.sv

.PHONY: all netlists ctrl layout picture logic flow system tests capital_path signoff test clean crossings rows cost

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

# Controller bench on the RTL and on the mapped netlist
logic: build/ctrl/sliph_ctrl.spice
	@echo "logic: RTL"
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -s sliph_ctrl_tb -o build/ctrl/tb_rtl \
		$(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v $(RTL) tb/sliph_ctrl_tb.sv
	vvp -n build/ctrl/tb_rtl
	@echo "logic: mapped netlist"
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -s sliph_ctrl_tb -o build/ctrl/tb_gates \
		$(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v build/ctrl/sliph_ctrl.v tb/sliph_ctrl_tb.sv
	vvp -n build/ctrl/tb_gates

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

test: all tests capital_path signoff cost

# CPU time of the last sign-off run, each bench at each corner
# The controller bench, the flow and the ZCD's layout fault run no simulator.
cost:
	@tclsh scripts/cost.tcl $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS)) -- logic flow fault:cs_unit_open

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
