# Sign-off cost tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts cost.tcl]
set cases [file join $here cases cost]

proc minutes {table bench corner} {
    format %.2f [expr {[dict get $table $bench $corner] / 60.0}]
}

# Known answers, tight enough to catch seconds taken as minutes or a run counted twice
test table-known {each corner sums its own logs} -body {
    set table [cost::table [file join $cases ok] {logic}]
    list [minutes $table system tt] [minutes $table system slow] [minutes $table system fast] \
        [minutes $table trim tt] [minutes $table fault:timer_open all]
} -result {1.50 0.50 1.50 0.30 0.10}

test command-log-left-out {a command bench's echo of its run is not counted} -body {
    set table [cost::table [file join $cases ok] {logic}]
    minutes $table system fast
} -result 1.50

test sum-known {the grand sum covers benches and fault reruns} -body {
    set output [cost::report ok [cost::table [file join $cases ok] {logic}]]
    format %.2f $output
} -output {*ok sum*3.90*} -match glob -result 3.90

test unsimulated-listed {a bench named as running no simulator is printed as such} -body {
    cost::report ok [cost::table [file join $cases ok] {logic}]
} -output {*logic*runs no simulator*} -match glob -result *

test unsimulated-unlisted {a bench with no simulator log fails unless named} -body {
    cost::table [file join $cases ok] {}
} -returnCodes error -match glob -result {bench logic left no simulator log*}

test unsimulated-wrong {a bench named as running no simulator must not hold a simulator log} -body {
    cost::table [file join $cases ok] {logic system}
} -returnCodes error -match glob -result {bench system is named as running no simulator*}

# Inputs that must fail
test garbled-log {a garbled CPU time fails} -body {
    cost::table [file join $cases garbled] {}
} -returnCodes error -match glob -result {*garbled CPU time: 9O.0}

test log-without-time {a simulator log without its CPU time fails} -body {
    cost::table [file join $cases no_cpu] {}
} -returnCodes error -match glob -result {*simulator log with no CPU time}

test lost-logs {one corner that left no log fails although the others did} -body {
    cost::table [file join $cases lost] {}
} -returnCodes error -match glob -result {bench system left no simulator log with a CPU time in */slow}

test no-spec-folder {a folder that is no sign-off run fails} -body {
    cost::table [file join $cases no_spec] {}
} -returnCodes error -match glob -result {*holds no spec folder}

test missing-folder {a missing folder fails} -body {
    cost::table [file join $cases no_such_run] {}
} -returnCodes error -match glob -result {*holds no spec folder}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
