# Trim procedure tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error} -singleproc 1

source [file join [file dirname [file normalize [info script]]] .. scripts trim.tcl]

# Build a fake measurement from one line per key
#
# Each key's value is offset + slope * code, so the best code is known.
proc fakeLine {lines calls request} {
    upvar #0 $calls count
    incr count
    set result {}
    dict for {key code} $request {
        lassign [dict get $lines $key] offset slope
        dict set result $key [expr {$offset + $slope * $code}]
    }
    return $result
}

proc codesOf {result} {
    set codes {}
    dict for {key pair} $result {
        lappend codes $key [lindex $pair 0]
    }
    return $codes
}

# Known answers
test search-rising {rising value, best code 9 between 9 and 10} -body {
    # 4 + 0.7 * (code - 9.3) is 3.79 at code 9 and 4.49 at code 10
    set ::calls 0
    codesOf [trim::search [list fakeLine {zcp {-2.51 0.7}} ::calls] {zcp} 1 4.0]
} -result {zcp 9}

test search-falling {falling value, best code 7 as for PHASE} -body {
    # 4 - 1.5 * (code - 6.6) is 4.9 at code 6 and 3.4 at code 7
    set ::calls 0
    codesOf [trim::search [list fakeLine {phase {13.9 -1.5}} ::calls] {phase} -1 4.0]
} -result {phase 7}

test search-lockstep {two detectors with different answers share the runs} -body {
    # zcp is 4 + 0.5 * (code - 5.2), zcn is 4 + 0.5 * (code - 10.9); both
    # neighbours are measured by the fourth run, so no fifth run is made
    set ::calls 0
    set codes [codesOf [trim::search [list fakeLine {zcp {1.4 0.5} zcn {-1.45 0.5}} ::calls] {zcp zcn} 1 4.0]]
    list $codes $::calls
} -result {{zcp 5 zcn 11} 4}

test search-upper-neighbour {picks code + 1 when it is closer} -body {
    # values 3.0 at code 6 and 4.2 at code 7: the target lies nearer code 7
    set ::calls 0
    codesOf [trim::search [list fakeLine {zcp {-4.2 1.2}} ::calls] {zcp} 1 4.0]
} -result {zcp 7}

test search-lower-neighbour {picks code when it is closer} -body {
    # values 3.8 at code 6 and 5.0 at code 7
    set ::calls 0
    codesOf [trim::search [list fakeLine {zcp {-3.4 1.2}} ::calls] {zcp} 1 4.0]
} -result {zcp 6}

test search-run-limit {never more than five runs} -body {
    set ::calls 0
    trim::search [list fakeLine {zcp {0.1 0.37}} ::calls] {zcp} 1 4.0
    expr {$::calls <= 5}
} -result 1

test phase-part {offset and phase parts of two amplitudes} -body {
    # early(A) = 4 - 3 / A gives 2.5 at 2 V and 3.25 at 4 V
    format %.6f [trim::phasePart 2.0 2.5 4.0 3.25]
} -result 4.000000

# Worst of unequal values
test worst-first {larger value first} -body {
    trim::worst {4.7 3.1}
} -result 4.7

test worst-second {larger value second} -body {
    trim::worst {3.1 4.7}
} -result 4.7

test worst-late {a late edge fails the row} -body {
    expr {[trim::worst {4.1 -0.2 3.9}] > 10}
} -result 1

test worst-empty {no edges is an error} -body {
    trim::worst {}
} -returnCodes error -match glob -result {no edges*}

# Saturated codes
test saturated-high {target beyond code 15} -body {
    set ::calls 0
    trim::search [list fakeLine {zcp {0.0 0.1}} ::calls] {zcp} 1 4.0
} -returnCodes error -match glob -result {*saturated at 15}

test saturated-low {target below code 0} -body {
    set ::calls 0
    trim::search [list fakeLine {zcp {4.6 0.5}} ::calls] {zcp} 1 4.0
} -returnCodes error -match glob -result {*saturated at 0}

# Simulator output
set goodOutput "ring zcp 2.0 early = 3.5\nring zcn 2.0 early = 3.7\nring zcp 4.8 early = 4.1\nring zcn 4.8 early = 4.2\n"

test parse-good {four rings read} -body {
    dict get [trim::parseRings $goodOutput] zcn 4.8
} -result 4.2

test parse-missing {a ring missing from the output} -body {
    trim::parseRings [string map {"ring zcn 4.8 early = 4.2" ""} $goodOutput]
} -returnCodes error -match glob -result {*no result for zcn at 4.8 V}

test parse-garbled {a ring with no number} -body {
    trim::parseRings [string map {"= 4.1" "= early4"} $goodOutput]
} -returnCodes error -match glob -result {garbled*}

test parse-empty {no output at all} -body {
    trim::parseRings ""
} -returnCodes error -match glob -result {*no result*}

# Whole procedure on a fake simulator
proc fakeSimulator {phase trimP trimN} {
    # edge = 4 + 1.5 * (7 - phase) + (trim - 8 - 1.2) * (1.6 / A) for zcp, trim - 8 + 2.4 for zcn
    set rings {}
    foreach amplitude {2.0 4.8} {
        foreach {detector code shift} [list zcp $trimP -1.2 zcn $trimN 2.4] {
            set early [expr {4.0 + 1.5 * (7 - $phase) + ($code - 8 + $shift) * 1.6 / $amplitude}]
            dict set rings $detector $amplitude $early
        }
    }
    return $rings
}

test run-known {PHASE then both trims found} -body {
    set result [trim::run fakeSimulator]
    list [dict get $result phase] [dict get $result trimP] [dict get $result trimN] \
        [format %.2f [dict get $result error]] [format %.2f [dict get $result untrimmed]]
} -result {7 9 6 4.32 7.42}

# The same die with RS low by a fifth, so PHASE settles near 13
proc fastSimulator {phase trimP trimN} {
    lappend ::phasesRun $phase
    fakeSimulator [expr {$phase - 6}] $trimP $trimN
}

test run-untrimmed-extra {the untrimmed die is measured at PHASE 6 when the search skips it} -body {
    set ::phasesRun {}
    set result [trim::run fastSimulator]
    # PHASE 6 acts as code 0 of the fake, edges 10.5% early, zcn 2.4 trim steps early
    list [dict get $result phase] [lsearch -all $::phasesRun 6] \
        [format %.2f [dict get $result untrimmed]]
} -result {13 4 16.42}

test run-garbled {a garbled run stops the procedure} -body {
    trim::run {apply {{phase trimP trimN} {trim::parseRings "ring zcp 2.0 early = ?"}}}
} -returnCodes error -match glob -result {garbled*}

test main-no-netlist {missing SIGNOFF_NETLIST fails} -setup {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    set ::env(SIGNOFF_HEADER) /dev/null
    set ::env(SIGNOFF_DIR) [pwd]
} -body {
    trim::main
} -cleanup {
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -returnCodes error -result {SIGNOFF_NETLIST is not set}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
