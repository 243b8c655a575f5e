# Controller timing at one Liberty corner

# Read the routed design, its parasitics and the constraints
set results $::env(FLOW_RESULTS)
set report $::env(FLOW_REPORT)
read_liberty $::env(FLOW_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1

# OpenSTA leaves a clock out of its pulse width report once a path exception names
# it. The pulse width pass therefore reads the SDC without its path exceptions, on
# which no pulse width depends.
if {$::env(FLOW_PASS) eq "pulse_width"} {
    proc set_false_path {args} {}
    proc set_max_delay {args} {}
}
read_sdc $::env(SLIPH_SDC)
foreach clock [all_clocks] {
    if {![$clock is_virtual]} { set_propagated_clock $clock }
}

# Report the pulse widths
if {$::env(FLOW_PASS) eq "pulse_width"} {
    utl::redirectStringBegin
    report_check_types -min_pulse_width -verbose
    set text [utl::redirectStringEnd]
    utl::redirectFileBegin $report
    puts $text
    utl::redirectFileEnd
    if {![regexp {(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)} $text -> slack]} {
        error "no pulse width check in the report"
    }
    puts "pulse_width_slack_ns $slack"
    exit
}

# Fail on unclocked registers, unconstrained endpoints, loops and generated clocks
utl::redirectStringBegin
check_setup -verbose -no_clock -unconstrained_endpoints -loops -generated_clocks -no_input_delay
set problems [string trim [utl::redirectStringEnd]]
if {$problems ne ""} {
    puts $problems
    error "check_setup found problems"
}

# Report the paths and the worst slacks
utl::redirectFileBegin $report
report_checks -path_delay min_max -group_path_count 100 -endpoint_path_count 1 -format end
report_checks -path_delay max -group_path_count 5
report_checks -path_delay min -group_path_count 5
report_check_types -clock_gating_setup -clock_gating_hold -verbose
utl::redirectFileEnd
puts "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"

# Measure the derate as the timer applies it
# Compare the longest data path of the worst few with and without the derate.
# Find the longest data path of the worst few on one side
proc longest {side} {
    set found ""
    set longest 0.0
    foreach end [find_timing_paths -path_delay $side -group_path_count 20 -endpoint_path_count 1] {
        set points [get_property $end points]
        set delay [expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival]}]
        if {$delay > $longest} {
            set longest $delay
            set found [lmap point [list [lindex $points 0] [lindex $points end]] {
                get_full_name [get_property $point pin]
            }]
        }
    }
    return [list $found $longest]
}

# Find a pin or a port by name
proc terminal {name} {
    set found [get_pins -quiet $name]
    if {$found eq ""} { set found [get_ports $name] }
    return $found
}

# Time the worst path between two terminals again
proc delay {side ends} {
    lassign $ends start end
    set path [find_timing_paths -path_delay $side -from [terminal $start] -to [terminal $end]]
    set points [get_property $path points]
    return [expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival]}]
}

# Compare each side with the derate removed
lassign [longest max] late_ends late_derated
lassign [longest min] early_ends early_derated
unset_timing_derate
set late [expr {100.0 * ($late_derated / [delay max $late_ends] - 1.0)}]
set early [expr {100.0 * (1.0 - $early_derated / [delay min $early_ends])}]
puts "derate_late_pct [format %.2f $late]"
puts "derate_early_pct [format %.2f $early]"
