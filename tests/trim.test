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
    # zcp is 4 + 0.5 * (code - 5.2), zcn is 4 + 0.5 * (code - 10.9); the known
    # slope takes them to 5 and 11, and one more run brackets both
    set ::calls 0
    set codes [codesOf [trim::search [list fakeLine {zcp {1.4 0.5} zcn {-1.45 0.5}} ::calls] {zcp zcn} 1 4.0]]
    list $codes $::calls
} -result {{zcp 5 zcn 11} 3}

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

# Interpolating search on known banks
#
# Each key is a line offset + slope * code with some codes replaced, and
# every request is logged, so a wrong slope or sign shows in the codes run.
proc fakeBank {banks request} {
    lappend ::requests $request
    set result {}
    dict for {key code} $request {
        lassign [dict get $banks $key] offset slope replaced
        if {[dict exists $replaced $code]} {
            dict set result $key [dict get $replaced $code]
        } else {
            dict set result $key [expr {$offset + $slope * $code}]
        }
    }
    return $result
}

test linear-rising {a rising bank is reached with the known slope and bracketed} -body {
    # 4 + 0.8 * (code - 10.3): 8 reads 2.16, so 0.55 a code leads to 11, then 10
    set ::requests {}
    set codes [codesOf [trim::search [list fakeBank {zcp {-4.24 0.8}}] {zcp} 1 4.0]]
    list $codes $::requests
} -result {{zcp 10} {{zcp 8} {zcp 11} {zcp 10}}}

test linear-falling {a falling bank from a given first point} -body {
    # 4 - 1.6 * (code - 8.7): 8.32 seen at 6 gives 8 next, whose slope leads to 9
    set ::requests {}
    set result [trim::search [list fakeBank {phase {17.92 -1.6}}] {phase} -1 4.0 {phase {6 8.32}}]
    list [codesOf $result] $::requests
} -result {{phase 9} {{phase 8} {phase 9}}}

test linear-neighbour {a step that falls short measures the closer neighbour} -body {
    # 2.8 at 8, code 10 reads 3.6 and 11 reads 4.1
    set ::requests {}
    set codes [codesOf [trim::search [list fakeBank {zcp {-1.2 0.5 {10 3.6 11 4.1}}}] {zcp} 1 4.0]]
    list $codes $::requests
} -result {{zcp 11} {{zcp 8} {zcp 10} {zcp 11}}}

test linear-lockstep {a key that is done stays at its code while the other walks} -body {
    # zcn reads 3.7 at 8 and 4.1 at 9, so it is done after the second run
    set ::requests {}
    set codes [codesOf [trim::search [list fakeBank {zcp {-4.24 0.8} zcn {0.5 0.4}}] {zcp zcn} 1 4.0]]
    list $codes $::requests
} -result {{zcp 10 zcn 9} {{zcp 8 zcn 8} {zcp 11 zcn 9} {zcp 10 zcn 9}}}

test bank-wrong-sign {a bank that moves against its direction fails} -body {
    # 8 to 9 differs in the lowest bit alone and passes as a reversed step
    trim::search [list fakeBank {zcp {6.0 -0.3}}] {zcp} 1 4.0
} -returnCodes error -result {zcp bank not monotonic: code 9 gives 3.300 and code 10 gives 3.000}

test bank-flat {a bank that does not move fails} -body {
    trim::search [list fakeBank {zcp {3.0 0.0}}] {zcp} 1 4.0
} -returnCodes error -result {zcp bank does not move: code 8 gives 3.000 and code 10 gives 3.000}

test bank-not-monotonic {a step far against the bank fails} -body {
    # 2.8 at 8, code 10 reads 3.6 and 11 reads 2.4
    trim::search [list fakeBank {zcp {-1.2 0.5 {10 3.6 11 2.4}}}] {zcp} 1 4.0
} -returnCodes error -result {zcp bank not monotonic: code 10 gives 3.600 and code 11 gives 2.400}

test bank-flat-pair {of two codes that ring alike, as PHASE 6 and 7 at tt, the later wins} -body {
    # falling 1.8 a code, but code 7 reads 0.01 below code 6
    set ::requests {}
    set result [trim::search [list fakeBank {phase {15.34 -1.8 {7 4.53}}}] {phase} -1 4.0 {phase {6 4.54}}]
    list [codesOf $result] $::requests
} -result {{phase 7} {{phase 7} {phase 8}}}

test bank-top-reversed {code 15 earlier than code 14 fails, as seen at slow_fast_rc} -body {
    # PHASE falls 1.0 a code, 14 reads 4.8 and leaves 15 to try, which reads 5.0
    trim::search [list fakeBank {phase {18.2 -1.0 {14 4.8 15 5.0}}}] {phase} -1 4.0 {phase {6 12.2}}
} -returnCodes error -result {phase cannot reach the target: code 6 12.200, code 11 7.200, code 14 4.800, code 15 5.000}

test bank-ph0-reversed {odd codes 0.45 earlier than the even code below, as at ff} -body {
    # the closest code is 13, behind 12, so both neighbours are measured
    set ::requests {}
    set bank {phase {24.0 -1.8 {11 6.45 13 2.85}}}
    set result [trim::search [list fakeBank $bank] {phase} -1 4.0 {phase {6 13.2}}]
    list [codesOf $result] $::requests
} -result {{phase 13} {{phase 11} {phase 13} {phase 12} {phase 14}}}

test bank-beyond-15 {a target past code 15 fails, as seen at fast_low} -body {
    trim::search [list fakeBank {phase {23.5 -1.3}}] {phase} -1 4.0 {phase {6 15.7}}
} -returnCodes error -result {phase gives code 6 15.700, code 12 7.900, code 15 4.000, so its code saturated at 15}

test prior-wrong {a known slope far from the bank's costs one run} -setup {
    set saved $trim::bankSlope
} -body {
    # 2.95 + 0.2 * (code - 8): 0.55 a code stops at 10, 0.2 a code goes to 13 at once
    set ::requests {}
    set codes [codesOf [trim::search [list fakeBank {zcp {1.35 0.2}}] {zcp} 1 4.0]]
    set wrong $::requests
    dict set trim::bankSlope zcp 0.2
    set ::requests {}
    trim::search [list fakeBank {zcp {1.35 0.2}}] {zcp} 1 4.0
    list $codes $wrong $::requests
} -cleanup {
    set trim::bankSlope $saved
} -result {{zcp 13} {{zcp 8} {zcp 10} {zcp 13} {zcp 14}} {{zcp 8} {zcp 13} {zcp 14}}}

test ring-failed {a ring that fails outright beyond the target costs no walk} -body {
    # 0.96 at 8 and 0.42 a code, but code 14 reads 98.9 as at slow
    set ::requests {}
    set codes [codesOf [trim::search [list fakeBank {zcp {-2.4 0.42 {14 98.9}}}] {zcp} 1 4.0]]
    list $codes $::requests
} -result {{zcp 13} {{zcp 8} {zcp 14} {zcp 13}}}

test confirmation-far {a confirmation far from the prediction fails} -body {
    # 8 and 10 lead to 15, and 10 to 15 predicts 4.0 at code 12, which reads 5.0
    trim::search [list fakeBank {zcp {3.0 0.0 {10 3.2 12 5.0 15 5.2}}}] {zcp} 1 4.0
} -returnCodes error -result {zcp code 12 gives 5.000, far from the 4.000 predicted from code 8 3.000, code 10 3.200, code 12 5.000, code 15 5.200}

test result-garbled {a value that is not a number fails} -body {
    trim::search [list fakeBank {zcp {-1.2 0.5 {10 nan?}}}] {zcp} 1 4.0
} -returnCodes error -result {measurement returned "nan?" for zcp}

test result-missing {a key missing from a measurement fails} -body {
    trim::search {apply {{request} {dict create zcp 3.0}}} {zcp zcn} 1 4.0
} -returnCodes error -result {measurement returned no value for zcn}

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

# Tester deck
test deck-one-load {four rings after one reset, set by alter} -body {
    set path [file join [temporaryDirectory] trim_deck.sp]
    trim::deck $path /cases/header.spice /cases/cells.spice 1.8 6 8 8
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    file delete $path
    list [llength [lsearch -all -regexp $lines {^(reset|alterparam)}]] \
        [lsearch -all -inline -regexp $lines {^tran}] \
        [lsearch -all -inline -regexp $lines {^alter vset}] \
        [lsearch -inline -regexp $lines {^alter @venn.* 1.8 \]$}]
} -result {1 {{tran 5n 2.9u} {tran 5n 2.9u} {tran 5n 2.9u} {tran 5n 2.9u}} {{alter vsetp 2.0} {alter vsetn 0} {alter vsetp 0} {alter vsetn 2.0} {alter vsetp 4.8} {alter vsetn 0} {alter vsetp 0} {alter vsetn 4.8}} {alter @venn[pwl] = [ 0 0 100n 0 101n 1.8 ]}}

test parse-no-edge {a ring whose edge fell after the end of the ring} -body {
    # ngspice prints the line with nothing after the equals sign
    trim::parseRings [string map {"= 4.1" "= "} $goodOutput]
} -returnCodes error -result {simulator output has no result for zcp at 4.8 V}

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
} -result {7 9 6 4.32 8.92}

proc loggedSimulator {phase trimP trimN} {
    lappend ::runsMade [list $phase $trimP $trimN]
    fakeSimulator $phase $trimP $trimN
}

test run-sequence {PHASE 7 meets the target, TRIM takes 9/6 and 10/5} -body {
    set ::runsMade {}
    trim::run loggedSimulator
    set ::runsMade
} -result {{5 8 8} {7 8 8} {7 9 6} {7 10 5}}

# The same die with RS low by a fifth, so PHASE settles near 13
proc fastSimulator {phase trimP trimN} {
    lappend ::phasesRun $phase
    fakeSimulator [expr {$phase - 6}] $trimP $trimN
}

test run-untrimmed-extra {the untrimmed die is measured at PHASE 5 far from the chosen code} -body {
    set ::phasesRun {}
    set result [trim::run fastSimulator]
    # PHASE 5 acts as code -1 of the fake, edges 12% early, zcn 2.4 trim steps early
    list [dict get $result phase] [lsearch -all $::phasesRun 5] \
        [format %.2f [dict get $result untrimmed]]
} -result {13 0 17.92}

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
