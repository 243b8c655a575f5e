# Cost of a sign-off run

namespace eval cost {
    variable corners {tt slow fast}
}

# Read the simulator's CPU seconds from one log
#
# A log counts when it holds the line that scripts/cpu_time.sh prints at the
# end of a run. A simulator log without it, or with a garbled one, fails.
proc cost::logSeconds {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found [regexp -all -inline {ngspice_cpu_s = (\S*)} $text]
    if {![llength $found]} {
        if {[regexp -line {^Doing analysis at TEMP} $text]} {
            error "$path is a simulator log with no CPU time"
        }
        return {}
    }
    set seconds [lindex $found end]
    if {![string is double -strict $seconds] || $seconds < 0} {
        error "$path has a garbled CPU time: $seconds"
    }
    return $seconds
}

# Every log below a folder, without a command bench's own output
#
# A command bench prints its simulator's log again on its own output, so
# command.log is left out to avoid counting a run twice.
proc cost::logs {folder} {
    set result {}
    foreach entry [lsort [glob -nocomplain -directory $folder *]] {
        if {[file isdirectory $entry]} {
            lappend result {*}[logs $entry]
        } elseif {[file extension $entry] eq ".log" && [file tail $entry] ne "command.log"} {
            lappend result $entry
        }
    }
    return $result
}

# Corner of a run folder, such as tt_sample_3 or fast
proc cost::corner {run} {
    lindex [split $run _] 0
}

# CPU seconds of every bench at every corner of one sign-off folder
#
# Bench runs sit in spec/BENCH/RUN and fault reruns in faults/NAME, which
# is given as the bench fault:NAME at the corner "all". Every run must leave
# a simulator log with its CPU time, except the runs of a bench named in
# unsimulated, so a run that lost its logs fails.
proc cost::table {folder unsimulated} {
    if {![file isdirectory [file join $folder spec]]} {
        error "$folder holds no spec folder"
    }
    set runs {}
    foreach benchFolder [lsort [glob -nocomplain -type d -directory [file join $folder spec] *]] {
        foreach runFolder [lsort [glob -nocomplain -type d -directory $benchFolder *]] {
            lappend runs [file tail $benchFolder] [corner [file tail $runFolder]] $runFolder
        }
    }
    foreach faultFolder [lsort [glob -nocomplain -type d -directory [file join $folder faults] *]] {
        lappend runs "fault:[file tail $faultFolder]" all $faultFolder
    }

    set table [dict create]
    foreach {bench corner runFolder} $runs {
        set counted 0
        foreach log [logs $runFolder] {
            set seconds [logSeconds $log]
            if {$seconds ne ""} {
                incr counted
                dict set table $bench $corner [expr {[dictValue $table $bench $corner] + $seconds}]
            }
        }
        if {$bench in $unsimulated} {
            if {$counted} {
                error "bench $bench is named as running no simulator, but $runFolder holds a simulator log"
            }
            dict set table $bench {}
        } elseif {!$counted} {
            error "bench $bench left no simulator log with a CPU time in $runFolder"
        }
    }
    return $table
}

proc cost::dictValue {table bench corner} {
    if {[dict exists $table $bench $corner]} {
        return [dict get $table $bench $corner]
    }
    return 0.0
}

# Print a table in minutes, with a row sum and a grand sum
proc cost::report {name table} {
    variable corners
    set total 0.0
    puts [format "%-28s %9s %9s %9s %9s %9s" $name tt slow fast other sum]
    dict for {bench byCorner} $table {
        if {[dict size $byCorner] == 0} {
            puts [format "%-28s %s" $bench "runs no simulator"]
            continue
        }
        set cells {}
        set rowSum 0.0
        set other 0.0
        dict for {corner seconds} $byCorner {
            if {$corner ni $corners} {
                set other [expr {$other + $seconds}]
            }
            set rowSum [expr {$rowSum + $seconds}]
        }
        foreach corner $corners {
            lappend cells [expr {[dict exists $byCorner $corner] ? [format %.2f [expr {[dict get $byCorner $corner] / 60.0}]] : "-"}]
        }
        lappend cells [expr {$other > 0 ? [format %.2f [expr {$other / 60.0}]] : "-"}]
        puts [format "%-28s %9s %9s %9s %9s %9.2f" $bench {*}$cells [expr {$rowSum / 60.0}]]
        set total [expr {$total + $rowSum}]
    }
    puts [format "%-28s %49.2f" "$name sum" [expr {$total / 60.0}]]
    return [expr {$total / 60.0}]
}

proc cost::main {folders unsimulated} {
    set total 0.0
    foreach folder $folders {
        puts "cost: reading [file normalize $folder]"
        set total [expr {$total + [report [file tail $folder] [table $folder $unsimulated]]}]
    }
    puts [format "cost: %.1f CPU minutes in ngspice over %d sign-off folders" $total [llength $folders]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    # Arguments: the sign-off folders, then -- and the benches that run no simulator
    set split [lsearch -exact $argv --]
    set folders [expr {$split < 0 ? $argv : [lrange $argv 0 [expr {$split - 1}]]}]
    set unsimulated [expr {$split < 0 ? {} : [lrange $argv [expr {$split + 1}] end]}]
    if {![llength $folders]} {
        puts stderr "usage: tclsh scripts/cost.tcl FOLDER ... \[-- BENCH ...\]"
        exit 1
    }
    if {[catch {cost::main $folders $unsimulated} message]} {
        puts stderr "cost: error: $message"
        exit 1
    }
}
