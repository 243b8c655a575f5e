# Row table tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts row_table.tcl]
set cases [file join $here cases rows]

# Known table: a line for each row and point, blanks where a corner has no value
test table-known {rows, points, limits and corners land in their cells} -body {
    set table [rows::values [file join $cases values_ok.csv]]
    set limits [rows::limits [list [file join $cases limits.toml]]]
    rows::markdown $table $limits {tt slow fast}
} -result {| Row | At | Limit | tt | slow | fast | Unit | Netlist |
|---|---|---|---|---|---|---|---|
| power |  | at least 5 | 14.2 | 14.9 | 11.2 | uW | schematic |
| node_low_timeout | vflip=1.5 zcd_enabled=0.0 | at least -0.7 | -0.67 |  |  | V | schematic |
| node_low_timeout | vflip=3.7 zcd_enabled=0.0 | at least -0.7 | -0.74 | -0.92 |  | V | schematic |
| zcd_error |  |  | 5.15 |  |  | % | extracted |}

# A mismatch row's place is quoted and holds a comma
test quoted-place {a quoted place splits into corner and point} -body {
    rows::values [file join $cases values_quoted.csv]
} -result {{zcd_error {3sigma of 20 samples} tt 5.15 % schematic}}

# A bench's minutes must not be taken as a row's bound
test limits-only-spec {keys outside [[spec]] are ignored} -body {
    dict keys [rows::limits [list [file join $cases limits.toml]]]
} -result {power node_low_timeout}

# Inputs that must fail
test missing-values {no values file fails} -body {
    rows::values [file join $cases no_such.csv]
} -returnCodes error -match glob -result {no values file*}

test garbled-value {a value that is not a number fails} -body {
    rows::values [file join $cases values_garbled.csv]
} -returnCodes error -match glob -result {*garbled value*}

test short-line {a line with a field missing fails} -body {
    rows::values [file join $cases values_short.csv]
} -returnCodes error -match glob -result {*unparsed line*}

test wrong-header {another header fails} -body {
    rows::values [file join $cases values_header.csv]
} -returnCodes error -match glob -result {*unexpected header*}

test empty-values {a file with no value fails} -body {
    rows::values [file join $cases values_empty.csv]
} -returnCodes error -match glob -result {*holds no value}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
