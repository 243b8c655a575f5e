# Run time tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts runtime.tcl]
set cases [file join $here cases]

# Known answer, tight enough to catch seconds taken as minutes or a factor of 2
test minutes-known {90.5 s is 1.508 min} -body {
    format %.4f [runtime::cpu_minutes [file join $cases run_ok.log]]
} -result 1.5083

# Inputs that must fail
test missing-log {no log fails} -body {
    runtime::cpu_minutes [file join $cases no_such.log]
} -returnCodes error -match glob -result {no run log*}

test missing-time {a log without the analysis time fails} -body {
    runtime::cpu_minutes [file join $cases run_no_time.log]
} -returnCodes error -match glob -result {*has no analysis time}

test garbled-time {a garbled number fails} -body {
    runtime::cpu_minutes [file join $cases run_garbled.log]
} -returnCodes error -match glob -result {*garbled analysis time*}

test two-times {a log of two analyses is refused rather than one picked} -body {
    runtime::cpu_minutes [file join $cases run_twice.log]
} -returnCodes error -match glob -result {*more than one analysis time}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
