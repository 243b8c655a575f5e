# Waveform and energy integration tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts waveform.tcl]
set cases [file join $here cases]

# Integration with known answers
test integrate-constant {a constant over a window} -body {
    waveform::integrate {0 1 2} {2 2 2} 0 1
} -result 2.0

test integrate-ramp-inner {a ramp between samples, cut by interpolation} -body {
    format %.9f [waveform::integrate {0 0.5 1} {0 1.5 3} 0.25 0.75]
} -result 0.750000000

test integrate-sign {a negative signal gives a negative integral} -body {
    waveform::integrate {0 1} {-1 -1} 0 1
} -result -1.0

test integrate-outside {a window past the run fails} -body {
    waveform::integrate {0 1} {1 1} 0 2
} -returnCodes error -match glob -result {time 2 lies outside*}

test integrate-empty {an empty window fails} -body {
    waveform::integrate {0 1} {1 1} 0.5 0.5
} -returnCodes error -match glob -result {empty window*}

# Energy from a table
test energy-ramp {3.3 V times a 0 to 2 mA ramp over 1 ms} -body {
    set table [waveform::read_table [file join $cases ramp.dat]]
    format %.6e [waveform::energy $table v(bat) i(vbat) 0 1e-3]
} -result 3.300000e-06

test energy-half {the first half of the ramp carries a quarter} -body {
    set table [waveform::read_table [file join $cases ramp.dat]]
    format %.6e [waveform::energy $table v(bat) i(vbat) 0 5e-4]
} -result 8.250000e-07

test energy-missing-vector {a vector that the table lacks fails} -body {
    set table [waveform::read_table [file join $cases ramp.dat]]
    waveform::energy $table v(bat) i(vvdd) 0 1e-3
} -returnCodes error -result {no vector i(vvdd) in the table}

# Interpolation with integer samples
test at-integer {integer samples interpolate in floating point} -body {
    waveform::at {0 2} {0 1} 1
} -result 0.5

test at-outside {a time past the run fails} -body {
    waveform::at {0 2} {0 1} 3
} -returnCodes error -match glob -result {time 3 lies outside*}

# Level crossings
test crossings-rise {rising crossings of a triangle, interpolated} -body {
    waveform::crossings {0 1 2 3 4} {0 2 0 2 0} 1 rise
} -result {0.5 2.5}

test crossings-fall {falling crossings of the same triangle} -body {
    waveform::crossings {0 1 2 3 4} {0 2 0 2 0} 1 fall
} -result {1.5 3.5}

test crossings-none {a signal that never reaches the level} -body {
    waveform::crossings {0 1 2} {0 0.5 0} 1 rise
} -result {}

test crossings-direction {an unknown direction fails} -body {
    waveform::crossings {0 1} {0 2} 1 up
} -returnCodes error -match glob -result {direction up*}

# Broken inputs
test read-missing {a missing file fails} -body {
    waveform::read_table [file join $cases absent.dat]
} -returnCodes error -match glob -result {no waveform file*}

test read-garbled {a garbled number fails} -body {
    waveform::read_table [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*'3.3x0000e+00' is not a number}

test read-short-row {a short row fails} -body {
    waveform::read_table [file join $cases short_row.dat]
} -returnCodes error -match glob -result {*line 3 has 2 values, not 3}

test read-backwards {time that runs backwards fails} -body {
    waveform::read_table [file join $cases backwards.dat]
} -returnCodes error -match glob -result {*time runs backwards*}

test read-no-header {a table without names fails} -body {
    waveform::read_table [file join $cases no_header.dat]
} -returnCodes error -match glob -result {*no header*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
