# System bench runner tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error} -singleproc 1

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts system.tcl]
set cases [file join $here cases system]
set work [file join [temporaryDirectory] system_test]
file delete -force $work
file mkdir $work

proc readText {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Figures from a run's output
test figures-last {the last plain number of each name counts} -body {
    set figures [system::figures [readText [file join $cases figures.log]]]
    list [dict get $figures vbat_v] [dict get $figures detect_v] [dict get $figures pulses] \
        [dict get $figures rload_mohm]
} -result {3.300000e+00 4.4 27 2.9377162031e+01}

test figures-not-numbers {nan, inf and a garbled number are missing} -body {
    set figures [system::figures [readText [file join $cases figures.log]]]
    list [dict exists $figures lag_pct] [dict exists $figures load_na] [dict exists $figures flip_efficiency]
} -result {0 0 0}

test require-missing {a missing figure names its source} -body {
    system::require [system::figures [readText [file join $cases figures.log]]] {vbat_v lag_pct} "the half-cycle run"
} -returnCodes error -result {the half-cycle run printed no number for lag_pct}

# Parameter file and the model on it
test parameters-typical {the typical figures give the typical model figures} -body {
    set figures [system::figures [readText [file join $cases typical.fig]]]
    set path [file join $work typical.par]
    system::writeParameters $figures tt $path
    set model [system::model $root $work $path]
    list [dict get $model energy_nj] [dict get $model power_uw] [dict get $model converts]
} -result {66.9398 14.9945 1} -output {*model_energy_nj = 66.9398*} -match glob

test parameters-refused {a value out of range stops the model} -body {
    set figures [system::figures [readText [file join $cases typical.fig]]]
    dict set figures level_ratio 0.9
    set path [file join $work low_level.par]
    system::writeParameters $figures tt $path
    system::model $root $work $path
} -returnCodes error -match glob -result {model run failed*} -output {*level_ratio = 0.9 out of range*}

# Model error
test error-high {a model reading high gives a positive error} -body {
    format %.3f [system::modelError 66.0 60.0]
} -result 10.000

test error-low {a model reading low gives a negative error} -body {
    format %.3f [system::modelError 54.0 60.0]
} -result -10.000

test error-no-energy {a run that delivered nothing has no model error} -body {
    system::modelError 66.0 -1.5
} -returnCodes error -match glob -result {*-1.5 nJ a cycle*}

file delete -force $work
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
