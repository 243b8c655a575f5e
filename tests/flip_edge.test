# ZCD edge measurement tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error} -singleproc 1

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts flip_edge.tcl]
set work [file join [temporaryDirectory] flip_edge_test]
file delete -force $work
file mkdir $work

set pi [expr {acos(-1)}]
set omega [expr {2 * $pi * 212e3}]
set sigma 6e4
set vlogic 1.8

# Write a run table of flips, each {side afterConvert start edgeShare ?glitch?}
#
# glitch is yes for a short pulse on the ZCD output 60 ns into the flip, or
# only for that pulse and no edge.
#
# The LF current is a damped sine from 20 ns after the flip starts, and the
# side's ZCD output rises at edgeShare of the half period after that.
proc writeRun {path flips {columns {}}} {
    global omega sigma vlogic pi
    set half [expr {$pi / $omega}]
    set spans {}
    foreach flip $flips {
        lassign $flip side after start share glitch
        set currentStart [expr {$start + 20e-9}]
        set edge [expr {$currentStart + $share * $half}]
        lappend spans [list $side $after $start $currentStart $edge [expr {$edge + 10e-9}] $glitch]
    }
    set last [lindex $spans end 5]
    if {![llength $columns]} {
        set columns {time v(state0) v(state1) v(state2) i(vlf) v(xdut.zcp_slow) v(xdut.zcn_slow)}
    }
    set handle [open $path w]
    puts $handle [join $columns " "]
    set count [expr {int(($last + 0.5e-6) / 2e-9)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * 2e-9}]
        set row [dict create time $time v(state0) 0 v(state1) 0 v(state2) 0 i(vlf) 0 \
            v(xdut.zcp_slow) 0 v(xdut.zcn_slow) 0]
        foreach span $spans {
            lassign $span side after start currentStart edge end glitch
            set inside [expr {$time >= $start && $time < $end}]
            if {$inside} {
                dict set row v(state1) $vlogic
                dict set row v(state0) $vlogic
                dict set row v(state2) [expr {$side eq "N" ? $vlogic : 0}]
            }
            if {$after && $time >= $start - 1e-6 && $time < $start} {
                dict set row v(state0) $vlogic
            }
            if {$time >= $currentStart && $time < $end} {
                set tau [expr {$time - $currentStart}]
                dict set row i(vlf) [expr {0.05 * exp(-$sigma * $tau) * sin($omega * $tau)}]
            }
            set output [expr {$side eq "P" ? "v(xdut.zcp_slow)" : "v(xdut.zcn_slow)"}]
            if {$glitch ne "only" && $time >= $edge && $time < $end + 20e-9} {
                dict set row $output $vlogic
            }
            if {$glitch ne "" && $time >= $start + 60e-9 && $time < $start + 70e-9} {
                dict set row $output $vlogic
            }
        }
        puts $handle [join [lmap column $columns {dict get $row $column}] " "]
    }
    close $handle
}

proc flipsOf {name flips} {
    global work vlogic
    set path [file join $work $name.dat]
    writeRun $path $flips
    flipedge::flips [waveform::read_table $path] $vlogic
}

# Fit with known answers
test fit-sine {a damped sine gives its half period and zero} -body {
    set half [expr {$pi / $omega}]
    set times {}
    set values {}
    for {set index 0} {$index <= 1000} {incr index} {
        set time [expr {$index * 1.2 * $half / 1000}]
        lappend times $time
        lappend values [expr {-0.03 * exp(-$sigma * $time) * sin($omega * $time)}]
    }
    set fit [flipedge::fit $times $values [expr {0.1 * $half}] [expr {0.9 * $half}]]
    list [format %.4f [expr {[dict get $fit half] / $half}]] \
        [format %.4f [expr {[flipedge::zeroAfter $fit [expr {0.5 * $half}]] / $half}]] \
        [format %.0f [expr {[dict get $fit sigma] / 100}]] [expr {[dict get $fit residual] < 0.01}]
} -result {1.0000 1.0000 600 1}

test fit-not-sine {a sum of two rising exponentials fails} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 200} {incr index} {
        set time [expr {$index * 1e-8}]
        lappend times $time
        lappend values [expr {exp($time / 1e-6) + exp($time / 0.3e-6)}]
    }
    flipedge::fit $times $values 0 2e-6
} -returnCodes error -match glob -result {*no damped sine*}

test fit-empty {an empty window fails} -body {
    flipedge::fit {0 1e-6} {0 1} 1e-6 1e-6
} -returnCodes error -match glob -result {empty fit window*}

# Edges of whole flips
test flip-early {an edge at 93% of the half period reads 7% early} -body {
    set flip [lindex [flipsOf early {{P 1 1e-6 0.93}}] 0]
    list [dict get $flip side] [dict get $flip afterConvert] [format %.1f [dict get $flip error]]
} -result {P 1 7.0}

test flip-late {an edge past the zero reads negative} -body {
    set flip [lindex [flipsOf late {{N 1 1e-6 1.04}}] 0]
    list [dict get $flip side] [format %.1f [dict get $flip error]]
} -result {N -4.0}

test flip-glitch {a pulse at the flip's start is not the edge} -body {
    set flip [lindex [flipsOf glitch {{P 1 1e-6 0.95 yes}}] 0]
    format %.1f [dict get $flip error]
} -result 5.0

test flip-settled {a flip straight from a charge phase is marked so} -body {
    set flips [flipsOf settled {{P 0 1e-6 0.90} {N 1 4e-6 0.96}}]
    list [lmap flip $flips {dict get $flip afterConvert}] \
        [format %.1f [flipedge::report $flips test]]
} -result {{0 1} 4.0} -match glob -output {*P_FLIP at 0.00* ms with no convert phase before it*}

# Worst of several, in both orders
test worst-first {the larger magnitude wins when it comes first} -body {
    format %.1f [flipedge::report [flipsOf first {{P 1 1e-6 1.08} {N 1 4e-6 0.95}}] test]
} -result 8.0 -match glob -output *

test worst-last {the larger magnitude wins when it comes last} -body {
    format %.1f [flipedge::report [flipsOf last {{P 1 1e-6 0.95} {N 1 4e-6 1.08}}] test]
} -result 8.0 -match glob -output *

test worst-none {no flip after a convert phase gives no figure} -body {
    flipedge::report [flipsOf none {{P 0 1e-6 0.95}}] test
} -result {} -match glob -output *

test flip-cut {a flip still running as the run ends is printed and not timed} -body {
    set path [file join $work cut.dat]
    writeRun $path {{P 1 1e-6 0.93} {N 1 4e-6 0.95}}
    set table [waveform::read_table $path]
    # end the run 1 us into the second flip
    set keep [expr {int(5e-6 / 2e-9)}]
    dict for {name column} $table {
        if {$name ne ""} {
            dict set table $name [lrange $column 0 $keep]
        }
    }
    set flips [flipedge::flips $table $vlogic]
    list [llength $flips] [dict get [lindex $flips 0] side]
} -result {1 P} -match glob -output {*flip at 0.00* ms still runs as the run ends*}

# Missing and garbled input
test missing-edge {a flip with only a pulse at its start fails} -body {
    flipsOf onlyGlitch {{P 1 1e-6 0.93 only}}
} -returnCodes error -match glob -result {the P_FLIP at 0.00* ms ended with no ZCD edge*}

test other-side {an N_FLIP does not take the P-side output's edge} -body {
    set path [file join $work otherSide.dat]
    writeRun $path {{N 1 1e-6 0.93}}
    set table [waveform::read_table $path]
    dict set table v(xdut.zcp_slow) [dict get $table v(xdut.zcn_slow)]
    dict set table v(xdut.zcn_slow) [lrepeat [llength [dict get $table v(xdut.zcp_slow)]] 0]
    flipedge::flips $table $vlogic
} -returnCodes error -match glob -result {the N_FLIP at 0.00* ms ended with no ZCD edge*}

test missing-column {a table without the ZCD outputs fails} -body {
    set path [file join $work short.dat]
    set handle [open $path w]
    puts $handle "time v(state0) v(state1) v(state2) i(vlf)"
    puts $handle "0 0 0 0 0"
    puts $handle "1e-6 0 0 0 0"
    close $handle
    flipedge::flips [waveform::read_table $path] $vlogic
} -returnCodes error -match glob -result {no vector v(xdut.zcp_slow)*}

test garbled-table {a garbled number fails} -body {
    set path [file join $work garbled.dat]
    set handle [open $path w]
    puts $handle "time v(state0) v(state1) v(state2) i(vlf) v(xdut.zcp_slow) v(xdut.zcn_slow)"
    puts $handle "0 0 0 0 0 0 0"
    puts $handle "1e-6 0 0 0 x1 0 0"
    close $handle
    flipedge::flips [waveform::read_table $path] $vlogic
} -returnCodes error -match glob -result {*'x1' is not a number*}

file delete -force $work
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
