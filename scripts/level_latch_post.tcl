# Level latch bench decisions

source [file join [file dirname [info script]] waveform.tcl]
source [file join [file dirname [info script]] runtime.tcl]

# Edges of a logic signal that pass both thresholds, and the runts that pass one
proc edges {times values supply direction} {
    set low [waveform::crossings $times $values [expr {0.3 * $supply}] $direction]
    set high [waveform::crossings $times $values [expr {0.7 * $supply}] $direction]
    return [list [llength $low] [llength $high]]
}

# Judge one run against the closing of the level latch as the first off-time starts
proc judge {path start} {
    set table [waveform::read_table $path]
    set times [waveform::times $table]
    set above [waveform::column $table v(above)]
    set supply [tcl::mathfunc::max {*}$above]
    set falls [waveform::crossings $times $above [expr {0.5 * $supply}] fall]
    if {[llength $falls] != 1} {
        error "$path: the level fell [llength $falls] times"
    }
    set fall [lindex $falls 0]
    set offset [expr {($fall - $start) * 1e9}]

    # Pulses after the level fell, and runts on every switch command
    set high_side [waveform::column $table v(shp)]
    set after 0
    foreach time [waveform::crossings $times $high_side [expr {0.5 * $supply}] rise] {
        if {$time > $fall} {
            incr after
        }
    }
    set runts 0
    foreach name {v(shp) v(sls) v(sdmp)} {
        foreach direction {rise fall} {
            lassign [edges $times [waveform::column $table $name] $supply $direction] low high
            incr runts [expr {abs($low - $high)}]
        }
    }

    # The phase must end once, in P_FLIP
    # What the mode does after that is not judged here, because the bench has
    # no flip inductor and no ZCD.
    set mode_flip [waveform::crossings $times [waveform::column $table v(state1)] [expr {0.5 * $supply}] rise]
    set final_flip [expr {[llength $mode_flip] == 1}]
    if {$final_flip} {
        set side_bit [waveform::at $times [waveform::column $table v(state0)] [expr {[lindex $mode_flip 0] + 2e-9}]]
        set final_flip [expr {$side_bit > 0.9 * $supply}]
    }

    # Outside 1 ns of the latch closing the decision is fixed by the latch
    if {$offset < -1.0} {
        set allowed {0}
    } elseif {$offset > 1.0} {
        set allowed {1}
    } else {
        set allowed {0 1}
    }
    set clean [expr {$runts == 0 && $final_flip && $after in $allowed}]
    puts [format "level_latch: %-28s level fell %7.2f ns from the latch closing, %d pulse(s) after it, %d runt edge(s), %s" \
        [file tail $path] $offset $after $runts [expr {$clean ? "clean" : "NOT CLEAN"}]]
    return $clean
}

proc main {folder} {
    set reference [file join $folder level_latch_reference.txt]
    if {![file readable $reference]} {
        error "no reference run: the deck found no off-time"
    }
    set handle [open $reference]
    set words [regexp -all -inline {\S+} [read $handle]]
    close $handle
    if {[llength $words] != 3 || ![string is double -strict [lindex $words 1]]} {
        error "garbled reference: $words"
    }
    set start [lindex $words 1]
    puts "level_latch: the latch closes for the first off-time at $start s"

    set runs [lsort [glob -nocomplain -directory $folder level_latch_start_* level_latch_end_*]]
    if {[llength $runs] != 8} {
        error "[llength $runs] swept runs found, not 8"
    }
    set unclean 0
    foreach path $runs {
        if {![judge $path $start]} {
            incr unclean
        }
    }
    waveform::figure runs [llength $runs]
    waveform::figure unclean_runs $unclean
    waveform::figure cpu_min [runtime::cpu_minutes [file join $folder run.log]]
}

set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [lindex $argv 0]}]
if {$folder eq ""} {
    puts stderr "usage: tclsh level_latch_post.tcl FOLDER (or SIGNOFF_DIR set)"
    exit 2
}
if {[catch {main $folder} message]} {
    puts stderr "level_latch_post: $message"
    exit 1
}
