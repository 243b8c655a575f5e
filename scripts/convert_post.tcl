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
    waveform::figure cpu_min [runtime::cpu_minutes [file join $folder run.log]]
}

set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [lindex $argv 0]}]
if {$folder eq ""} {
    puts stderr "usage: tclsh convert_post.tcl FOLDER (or SIGNOFF_DIR set)"
    exit 2
}
if {[catch {main $folder} message]} {
    puts stderr "convert_post: $message"
    exit 1
}
