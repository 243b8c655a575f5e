# SLIPH build and test

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORES ?= $(shell nproc)

CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
RTL := rtl/sliph_pulse_stretch.sv rtl/sliph_arm.sv rtl/sliph_keep.sv rtl/sliph_ctrl.sv

.PHONY: all netlists ctrl logic system tests signoff test clean

all: netlists ctrl

# Netlist leaf schematics
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "error: $@ has no subcircuit $*"; rm -f $@; exit 1; }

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

# Main job: the whole circuit at the typical corner
system: all
	signoff sim signoff/sliph.toml system --corner tt

# Script tests
tests:
	@for test in tests/*.test; do echo "== $$test"; tclsh $$test || exit 1; done

# Sign-off on every configuration
signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run -j $(CORES) $$config || exit 1; done
	@echo "== open items (signoff/pending)"; cat signoff/pending

test: all tests signoff

clean:
	rm -rf build
