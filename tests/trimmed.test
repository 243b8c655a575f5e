# Trimmed bench runner tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error} -singleproc 1

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts trimmed.tcl]
set cases [file join $here cases]
set work [file join [temporaryDirectory] trimmed_test]
file mkdir $work

proc readLines {path} {
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    return $lines
}

# Tester header
test header-one {the corner's temperature becomes 27 C, the rest stays} -body {
    set path [file join $work tester.spice]
    trimmed::testerHeader [file join $cases header_one_temp.spice] $path
    set lines [readLines $path]
    list [lsearch -all -inline -regexp $lines {^\.temp}] [llength $lines] [lindex $lines end]
} -result {{{.temp 27}} 6 {.param vlogic=1.6}}

test header-two {two temperatures are refused} -body {
    trimmed::testerHeader [file join $cases header_two_temps.spice] [file join $work two.spice]
} -returnCodes error -match glob -result {*holds 2 .temp lines*}

test header-none {a header without a temperature is refused} -body {
    trimmed::testerHeader [file join $cases deck leaf.spice] [file join $work none.spice]
} -returnCodes error -match glob -result {*holds 0 .temp lines*}

# Flattened deck
test flatten-nested {includes are read from the including file's folder, ROOT replaced} -body {
    set lines [trimmed::flatten [file join $cases deck bench.sp] /project]
    list [lsearch -inline -regexp $lines {^r2}] [lsearch -inline -regexp $lines {sim_args}] \
        [llength [lsearch -all -regexp $lines {^\.include}]]
} -result {{r2 b 0 2k} {.model logic d_cosim simulation = "ivlng" sim_args = ["/project/build/image.vvp"]} 0}

test flatten-missing {a missing include fails} -body {
    trimmed::flatten [file join $cases deck missing_include.sp] /project
} -returnCodes error -match glob -result {cannot read*absent.spice}

# Bench deck
set project [file join $work Project]
file mkdir [file join $project build]
close [open [file join $project build image.vvp] w]

test deck-order {codes and corner parameters follow the deck's defaults} -body {
    set path [file join $work run.sp]
    trimmed::benchDeck [file join $cases deck bench.sp] $project \
        [file join $cases header_one_temp.spice] /netlist/cells.spice \
        {phase 4 trimP 11 trimN 9} $path
    set lines [readLines $path]
    set default [lsearch -regexp $lines {^\.param phase_code = 8}]
    set codes [lsearch -regexp $lines {^\.param phase_code=4 trim_p=11 trim_n=9$}]
    set vlogic [lsearch -regexp $lines {^\.param vlogic=1.6}]
    list [lindex $lines 0] [lindex $lines 2] [expr {$codes > $default}] \
        [expr {$vlogic > $default}] [lindex $lines end]
} -result {{Test bench with nested includes} {.include /netlist/cells.spice} 1 1 .end}

test deck-image {the simulator image is named through a link beside the deck} -body {
    set folder [file join $work Run]
    file mkdir $folder
    set path [file join $folder run.sp]
    trimmed::benchDeck [file join $cases deck bench.sp] $project \
        [file join $cases header_one_temp.spice] /netlist/cells.spice \
        {phase 8 trimP 8 trimN 8} $path
    set model [lsearch -inline -regexp [readLines $path] {sim_args}]
    list $model [expr {[file link [file join $folder cosim0.vvp]] eq [file join $project build image.vvp]}]
} -result {{.model logic d_cosim simulation = "ivlng" sim_args = ["./cosim0.vvp"]} 1}

test deck-no-image {a missing simulator image fails} -body {
    trimmed::benchDeck [file join $cases deck bench.sp] /project \
        [file join $cases header_one_temp.spice] /netlist/cells.spice \
        {phase 8 trimP 8 trimN 8} [file join $work absent.sp]
} -returnCodes error -match glob -result {cannot read the simulator image /project/build/image.vvp}

test deck-no-end {a deck without an end line is refused} -body {
    trimmed::benchDeck [file join $cases deck no_end.sp] $project \
        [file join $cases header_one_temp.spice] /netlist/cells.spice \
        {phase 8 trimP 8 trimN 8} [file join $work bad.sp]
} -returnCodes error -match glob -result {*has no .end line}

file delete -force $work
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
