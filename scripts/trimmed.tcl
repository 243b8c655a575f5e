# Whole-circuit bench after the tester's trim

source [file join [file dirname [file normalize [info script]]] trim.tcl]
source [file join [file dirname [file normalize [info script]]] runtime.tcl]

namespace eval trimmed {
    variable trimTemperature 27
}

# Copy the corner's header with the tester's temperature
#
# A die is trimmed once, on the tester at room temperature, and then works
# at the corner's temperature with the codes it was given.
proc trimmed::testerHeader {header path} {
    variable trimTemperature
    set handle [open $header]
    set lines [split [read $handle] \n]
    close $handle
    set found 0
    set result {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.temp\M} $line]} {
            incr found
            set line ".temp $trimTemperature"
        }
        lappend result $line
    }
    if {$found != 1} {
        error "$header holds $found .temp lines, not one"
    }
    set handle [open $path w]
    puts $handle [join $result \n]
    close $handle
}

# Read a deck with its includes written in place
#
# Relative includes are read from the including file's folder, and $ROOT
# becomes the project's root, as in a deck that signoff runs itself.
proc trimmed::flatten {path root {depth 0}} {
    if {$depth > 8} {
        error "includes nested too deep at $path"
    }
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set result {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            set name [string map [list {$ROOT} $root] $name]
            if {[file pathtype $name] ne "absolute"} {
                set name [file join [file dirname $path] $name]
            }
            lappend result "* from [file tail $name]"
            lappend result {*}[flatten [file normalize $name] $root [expr {$depth + 1}]]
        } else {
            lappend result [string map [list {$ROOT} $root] $line]
        }
    }
    return $result
}

# Link each Icarus image into the run folder
#
# ngspice lowers the case of a .model card, strings included, so an image path
# with capitals would name no file. The deck names a link in its own folder
# instead, and ngspice runs in that folder.
proc trimmed::linkImages {lines folder} {
    set result {}
    set count 0
    foreach line $lines {
        if {[regexp -nocase {^(.*\msim_args\s*=\s*\[\s*")([^"]+)(".*)$} $line -> head image tail]} {
            if {![file readable $image]} {
                error "cannot read the simulator image $image"
            }
            set link cosim$count.vvp
            incr count
            file delete [file join $folder $link]
            file link -symbolic [file join $folder $link] [file normalize $image]
            set line "$head./$link$tail"
        }
        lappend result $line
    }
    return $result
}

# Write the bench deck with the corner's parameters and the codes found
proc trimmed::benchDeck {deck root header netlist codes path} {
    set lines [linkImages [flatten $deck $root] [file dirname $path]]
    set end [lsearch -regexp $lines {^\s*\.end\s*$}]
    if {$end < 1} {
        error "$deck has no .end line"
    }

    # The corner's parameters come last, so they replace the deck's defaults
    set handle [open $header]
    set overrides [lsearch -all -inline -regexp [split [read $handle] \n] {^\s*\.param\s}]
    close $handle
    lappend overrides [format ".param phase_code=%d trim_p=%d trim_n=%d" \
        [dict get $codes phase] [dict get $codes trimP] [dict get $codes trimN]]

    set body [lrange $lines 1 [expr {$end - 1}]]
    set deckLines [list [lindex $lines 0] ".include $header" ".include $netlist" {*}$body {*}$overrides .end]
    set handle [open $path w]
    puts $handle [join $deckLines \n]
    close $handle
}

# Trim the die on the tester, unless the codes are given
proc trimmed::codes {given} {
    if {[llength $given]} {
        lassign $given phase trimP trimN
        puts "trimmed: codes given, no trim"
        return [dict create phase $phase trimP $trimP trimN $trimN]
    }
    set directory [dict get $trim::environment directory]
    set header [dict get $trim::environment header]
    set testerHeader [file join $directory header_tester.spice]
    testerHeader $header $testerHeader
    dict set trim::environment header $testerHeader
    puts "trimmed: trimming at $trimmed::trimTemperature C"
    set codes [trim::run trim::simulate]
    dict set trim::environment header $header
    puts "trimmed: $trim::runs tester runs"
    puts [format "trim_phase_code = %d" [dict get $codes phase]]
    puts [format "trim_p_code = %d" [dict get $codes trimP]]
    puts [format "trim_n_code = %d" [dict get $codes trimN]]
    puts [format "trim_error_pct = %.3f" [dict get $codes error]]
    puts [format "trim_untrimmed_pct = %.3f" [dict get $codes untrimmed]]
    return $codes
}

# Run a bench deck at the corner with the codes, in a folder of its own
#
# The deck is written as run.sp and its log as run.log in that folder, and
# the log's text is returned once no line in it marks a failed run.
proc trimmed::simulate {deck root codes folder} {
    set header [dict get $trim::environment header]
    set netlist [dict get $trim::environment netlist]
    set folder [file normalize $folder]
    file mkdir $folder
    set run [file join $folder run.sp]
    set log [file join $folder run.log]
    benchDeck [file normalize $deck] $root $header $netlist $codes $run
    puts "trimmed: running [file tail $deck] with PHASE [dict get $codes phase],\
        TRIM_P [dict get $codes trimP], TRIM_N [dict get $codes trimN]"
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp > $log 2>@1} message]
    cd $here
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status} {
        puts $text
        error "simulation failed: $message"
    }
    foreach pattern {{timestep too small} {simulation\(s\) aborted} {^\s*Error:.*\mfatal\M}} {
        if {[regexp -line -nocase $pattern $text match]} {
            puts $text
            error "simulation failed: $match"
        }
    }
    return $text
}

proc trimmed::main {deck {given {}}} {
    set root [pwd]
    trim::setup
    set codes [codes $given]

    # Run the bench at the corner
    set directory [dict get $trim::environment directory]
    puts [simulate $deck $root $codes $directory]
    puts [format "cpu_min = %.3f" [runtime::cpu_minutes [file join $directory run.log]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    # Codes given as -codes PHASE,TRIM_P,TRIM_N skip the trim
    set given {}
    if {[llength $argv] == 3 && [lindex $argv 0] eq "-codes"} {
        set codeText [lindex $argv 1]
        set given [split $codeText ,]
        set argv [lrange $argv 2 end]
        set valid [expr {[llength $given] == 3}]
        foreach code $given {
            if {![string is integer -strict $code] || $code < 0 || $code > 15} {
                set valid 0
            }
        }
        if {!$valid} {
            puts stderr "trimmed: -codes takes three codes from 0 to 15, not $codeText"
            exit 1
        }
    }
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/trimmed.tcl ?-codes PHASE,TRIM_P,TRIM_N? DECK"
        exit 1
    }
    if {[catch {trimmed::main [lindex $argv 0] $given} message]} {
        puts stderr "trimmed: error: $message"
        exit 1
    }
}
