# Run time of a bench

# Read ngspice's own analysis time from the run log
set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [lindex $argv 0]}]
set log [file join $folder run.log]
if {![file readable $log]} {
    puts stderr "runtime: no run log in $folder"
    exit 1
}
set handle [open $log]
set text [read $handle]
close $handle
if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
    puts stderr "runtime: the run log has no analysis time"
    exit 1
}
puts [format "cpu_min = %.3f" [expr {$seconds / 60.0}]]
