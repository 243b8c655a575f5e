# Run time of a bench

namespace eval runtime {}

# Read ngspice's own analysis time, in minutes, from a run log
proc runtime::cpu_minutes {log} {
    if {![file readable $log]} {
        error "no run log $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set found [regexp -all -inline {Total analysis time \(seconds\) = (\S+)} $text]
    if {![llength $found]} {
        error "$log has no analysis time"
    }
    if {[llength $found] > 2} {
        error "$log holds more than one analysis time"
    }
    set seconds [lindex $found 1]
    if {![string is double -strict $seconds] || $seconds < 0} {
        error "$log has a garbled analysis time: $seconds"
    }
    return [expr {$seconds / 60.0}]
}

# Print the figure for the run in SIGNOFF_DIR, or in the folder given
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [lindex $argv 0]}]
    if {[catch {runtime::cpu_minutes [file join $folder run.log]} minutes]} {
        puts stderr "runtime: $minutes"
        exit 1
    }
    puts [format "cpu_min = %.3f" $minutes]
}
