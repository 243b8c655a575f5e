# SLIPH controller on sky130hd

export DESIGN_NAME = sliph_ctrl
export DESIGN_NICKNAME = sliph_ctrl
export PLATFORM = sky130hd

# Place the mapped netlist that the benches simulate
export SYNTH_NETLIST_FILES = $(SLIPH_ROOT)/build/ctrl/sliph_ctrl.v
export SDC_FILE = $(SLIPH_ROOT)/flow/sliph_ctrl.sdc

# Repair at the slow and fast corners
# The kit has no Liberty file at the macro's -20 and 70 C. At 1.60 V the ss file at
# -40 C leaves less slack than the one at 100 C, and at 1.95 V the ff file at -40 C
# less than the one at 100 C.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Size the core
# Port buffers and clock trees more than double the 512 um2 of the mapped cells,
# and a core at 30% utilization was 92% full after the tree was built.
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6

# Build the trees from small buffers
# Every clock net has a handful of sinks, and the default clkbuf_16 sink buffers
# filled the core.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

# Read the latch gate clocks once the tree is built
export SKIP_CTS_REPAIR_TIMING = 1
export SLIPH_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(SLIPH_ROOT)/flow/post_cts.tcl

export NUM_CORES = 1
