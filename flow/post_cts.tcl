# Controller repair after the clock tree

# Read the SDC again with every latch gate clock
set ::clock_tree_built 1
read_sdc $::env(SLIPH_SDC)
foreach clock [all_clocks] {
    if {![$clock is_virtual]} { set_propagated_clock $clock }
}

# Repair against the full constraints
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
