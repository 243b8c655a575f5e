# Convert bench energies

source [file join [file dirname [info script]] waveform.tcl]
source [file join [file dirname [info script]] runtime.tcl]

proc main {folder} {
    set window_file [file join $folder convert_window.txt]
    if {![file readable $window_file]} {
        error "no convert window: the deck found no P_CONVERT"
    }
    set handle [open $window_file]
    set words [regexp -all -inline {\S+} [read $handle]]
    close $handle
    if {[llength $words] != 3 || [lindex $words 0] ne "convert_window"
            || ![string is double -strict [lindex $words 1]] || ![string is double -strict [lindex $words 2]]} {
        error "garbled convert window: $words"
    }
    lassign $words - from to
    puts "convert_post: integrating from $from to $to s"
    set table [waveform::read_table [file join $folder convert.dat]]

    # Energy taken from CP
    set times [waveform::times $table]
    set cp_power {}
    foreach p [waveform::column $table v(p)] n [waveform::column $table v(n)] i [waveform::column $table i(vcp)] {
        lappend cp_power [expr {-($p - $n) * $i}]
    }
    set from_cp [waveform::integrate $times $cp_power $from $to]

    # Net energy into the battery, logic supply charged to it
    set into_battery [waveform::energy $table v(bat_cell) i(vbat) $from $to]
    set logic {}
    foreach v [waveform::column $table v(bat_cell)] i [waveform::column $table i(vvdd)] {
        lappend logic [expr {$v * $i}]
    }
    set net [expr {$into_battery + [waveform::integrate $times $logic $from $to]}]
    if {$from_cp <= 0} {
        error "no energy left CP in the convert window ($from_cp J)"
    }
    waveform::figure from_cp_nj [expr {$from_cp * 1e9}]
    waveform::figure net_nj [expr {$net * 1e9}]
    waveform::figure efficiency_pct [expr {100.0 * $net / $from_cp}]
    pulse_figures $table $from $to
    waveform::figure cpu_min [runtime::cpu_minutes [file join $folder run.log]]
}

# Crossings inside the convert window
proc window_crossings {times values level direction from to} {
    lmap time [waveform::crossings $times $values $level $direction] {
        expr {$time > $from && $time < $to ? $time : [continue]}
    }
}

# First time in a list after a given time, or nothing
proc next_after {list time} {
    foreach candidate $list {
        if {$candidate > $time} {
            return $candidate
        }
    }
    return {}
}

# Coil current at each pulse start, the last peak and the least dead time
proc pulse_figures {table from to} {
    set times [waveform::times $table]
    set coil [waveform::column $table i(vlb)]
    set high [waveform::column $table vsg_high]
    set low [waveform::column $table vgs_low]
    set high_on [window_crossings $times $high 1.0 rise $from $to]
    set high_off [window_crossings $times $high 1.0 fall $from $to]
    set low_on [window_crossings $times $low 1.0 rise $from $to]
    set low_off [window_crossings $times $low 1.0 fall $from $to]
    if {![llength $high_on] || ![llength $low_on]} {
        error "no buck pulse in the convert window"
    }
    puts "convert_post: [llength $high_on] pulses"

    # Coil current as each pulse starts
    set start_max 0.0
    foreach time $high_on {
        set current [waveform::at $times $coil $time]
        if {abs($current) > abs($start_max)} {
            set start_max $current
        }
    }

    # Peak of the last pulse
    set last_peak 0.0
    foreach time $times current $coil {
        if {$time >= [lindex $high_on end] && $time <= $to && $current > $last_peak} {
            set last_peak $current
        }
    }

    # Dead times, high side open to SLS closed and SLS open to high side closed
    set dead {}
    foreach time $high_off {
        set next [next_after $low_on $time]
        if {$next ne {}} {
            lappend dead [expr {$next - $time}]
        }
    }
    foreach time $low_off {
        set next [next_after $high_on $time]
        if {$next ne {}} {
            lappend dead [expr {$next - $time}]
        }
    }
    if {![llength $dead]} {
        error "no dead time between SLS and the high side in the convert window"
    }
    waveform::figure pulses [llength $high_on]
    waveform::figure lb_start_max_ma [expr {abs($start_max) * 1e3}]
    waveform::figure lb_start_worst_ma [expr {$start_max * 1e3}]
    waveform::figure last_peak_ma [expr {$last_peak * 1e3}]
    waveform::figure dead_time_min_ns [expr {[tcl::mathfunc::min {*}$dead] * 1e9}]
}

# The folder given comes first, so a command bench can read a run of its own
set folder [expr {$argc ? [lindex $argv 0] : [info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
if {$folder eq ""} {
    puts stderr "usage: tclsh convert_post.tcl FOLDER (or SIGNOFF_DIR set)"
    exit 2
}
if {[catch {main $folder} message]} {
    puts stderr "convert_post: $message"
    exit 1
}
