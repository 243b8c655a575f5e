# ZCD trim search
#
# The script stands in for a production tester. It rings a known LC tank
# (47 uH, 12 nF, 6 ohm) through both detectors of one die, compares each ZC
# edge with the tank's own current zero and picks the shared PHASE code, then
# TRIM_P and TRIM_N, by binary search.

namespace eval trim {
    variable target 4.0
    variable nominalPhase 6
    variable amplitudes {2.0 4.8}
    variable detectors {zcp zcn}
    variable halfPeriod [expr {acos(-1) * sqrt(47e-6 * 12e-9)}]
    variable latePenalty 100.0
}

# Search one or more codes in lockstep
#
# measure is a command prefix taking a dict of key -> code and returning a
# dict of key -> value. direction is +1 when the value rises with the code.
# Four successive-approximation steps leave the target between code and
# code + 1, and a fifth run measures whichever of the two is still unknown.
proc trim::search {measure keys direction target} {
    foreach key $keys {
        dict set code $key 0
        dict set seen $key {}
    }

    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set trial {}
        foreach key $keys {
            dict set trial $key [expr {[dict get $code $key] + (1 << $bit)}]
        }
        set values [{*}$measure $trial]
        foreach key $keys {
            set candidate [dict get $trial $key]
            set value [dict get $values $key]
            dict set seen $key $candidate $value
            if {$direction * ($value - $target) <= 0} {
                dict set code $key $candidate
            }
        }
    }

    # measure the missing neighbour
    set extra {}
    foreach key $keys {
        set low [dict get $code $key]
        foreach candidate [list $low [expr {$low + 1}]] {
            if {$candidate <= 15 && ![dict exists $seen $key $candidate]} {
                dict set extra $key $candidate
            }
        }
    }
    if {[dict size $extra] > 0} {
        set request {}
        foreach key $keys {
            if {[dict exists $extra $key]} {
                dict set request $key [dict get $extra $key]
            } else {
                dict set request $key [dict get $code $key]
            }
        }
        set values [{*}$measure $request]
        foreach key [dict keys $extra] {
            dict set seen $key [dict get $extra $key] [dict get $values $key]
        }
    }

    # pick the closer of the two
    set result {}
    foreach key $keys {
        set low [dict get $code $key]
        set best {}
        foreach candidate [list $low [expr {$low + 1}]] {
            if {![dict exists $seen $key $candidate]} continue
            set error [expr {abs([dict get $seen $key $candidate] - $target)}]
            if {$best eq {} || $error < [lindex $best 1]} {
                set best [list $candidate $error]
            }
        }
        set chosen [lindex $best 0]
        if {$chosen == 0 || $chosen == 15} {
            error "$key code saturated at $chosen"
        }
        dict set result $key [list $chosen [dict get $seen $key $chosen]]
    }
    return $result
}

# Worst edge error of a set of rings
#
# The error of one edge is its distance before the LF current zero, in % of
# the half resonance period, because the flip must end before the current
# reverses. A late edge leaves reverse current in LF, so it counts as the
# whole half period.
proc trim::worst {earlyValues} {
    variable latePenalty
    if {[llength $earlyValues] == 0} {
        error "no edges to judge"
    }
    set worst 0.0
    foreach early $earlyValues {
        set error [expr {$early < 0 ? $latePenalty : $early}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# Amplitude-independent part of the edge advance
#
# An offset moves the edge in inverse proportion to the amplitude and PHASE
# moves it by a fixed share of the period, so two amplitudes separate them.
proc trim::phasePart {amplitudeA earlyA amplitudeB earlyB} {
    expr {($earlyA * $amplitudeA - $earlyB * $amplitudeB) / ($amplitudeA - $amplitudeB)}
}

# Read ring results from simulator output
proc trim::parseRings {text} {
    variable detectors
    variable amplitudes
    set rings {}
    foreach line [split $text \n] {
        if {[regexp {^ring (\S+) (\S+) early = (.*)$} [string trim $line] -> detector amplitude value]} {
            if {![string is double -strict $value]} {
                error "garbled ring result: $line"
            }
            dict set rings $detector $amplitude $value
        }
    }
    foreach detector $detectors {
        foreach amplitude $amplitudes {
            if {![dict exists $rings $detector $amplitude]} {
                error "simulator output has no result for $detector at $amplitude V"
            }
        }
    }
    return $rings
}

# Write one tester deck
proc trim::deck {path header netlist vlogic phase trimP trimN} {
    variable amplitudes
    set lines [list "* ZCD trim tester ring" \
        ".include $header" ".include $netlist" "" \
        "* tester supplies and codes" \
        ".param logic=$vlogic ap=0 an=0 enp=0 enn=0" \
        "VVDD vdd 0 {logic}" "IBIAS vdd vbn 50n" "XBIAS vbn 0 sliph_bias"]
    foreach {prefix code} [list ph $phase trp $trimP trn $trimN] {
        for {set bit 0} {$bit < 4} {incr bit} {
            set level [expr {($code >> $bit) & 1 ? $vlogic : 0}]
            lappend lines "V${prefix}$bit ${prefix}${bit}_source 0 $level" \
                "R${prefix}$bit ${prefix}${bit}_source ${prefix}$bit 1k"
        }
    }
    lappend lines "VENP enp_source 0 PWL(0 0 100n 0 101n {enp*logic})" \
        "RENP enp_source enp 1k" \
        "VENN enn_source 0 PWL(0 0 100n 0 101n {enn*logic})" \
        "RENN enn_source enn 1k" "" \
        "* tester tank and switches" \
        "* The tester's own switches are ideal. They preset CP, open at 81 ns, and" \
        "* close the ring at 100 ns, so the filters start settled." \
        ".model tester sw vt=0.9 vh=0.1 ron=0.01 roff=1e10" \
        "VPRESETCONTROL preset_control 0 PWL(0 1.8 80n 1.8 82n 0)" \
        "VRINGCONTROL ring_control 0 PWL(0 0 100n 0 102n 1.8)" \
        "VSETP set_p 0 {ap}" "RSETP set_p preset_p 1" "SSETP preset_p p preset_control 0 tester" \
        "VSETN set_n 0 {an}" "RSETN set_n preset_n 1" "SSETN preset_n n preset_control 0 tester" \
        "CP p n 12n" "LF p lf 47u" "RLOOP lf probe 6" "VPROBE probe lxf 0" \
        "SRING lxf n ring_control 0 tester" \
        "XGROUND p n 0 sliph_gnd_pair" "" \
        "* detectors, zcn with P and N swapped" \
        "XZCP p n enp zcp vbn vdd 0 ph0 ph1 ph2 ph3 trp0 trp1 trp2 trp3 sliph_zcd" \
        "XZCN n p enn zcn vbn vdd 0 ph0 ph1 ph2 ph3 trn0 trn1 trn2 trn3 sliph_zcd" ""
    # load each output as the controller input it drives
    foreach detector {zcp zcn} {
        lappend lines "C${detector}WIRE $detector 0 5f" \
            "X${detector}LOADN ${detector}_load $detector 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88" \
            "X${detector}LOADP ${detector}_load $detector vdd vdd sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"
    }
    lappend lines "" ".control" "set num_threads=1"
    set index 0
    foreach amplitude $amplitudes {
        foreach detector {zcp zcn} {
            incr index
            if {$detector eq "zcp"} {
                set params "ap=$amplitude an=0 enp=1 enn=0"
                set edge fall
            } else {
                set params "ap=0 an=$amplitude enp=0 enn=1"
                set edge rise
            }
            foreach param $params {
                lappend lines "alterparam $param"
            }
            lappend lines "reset" "tran 5n 2.9u" \
                "meas tran zero$index when i(vprobe)=0 $edge=1" \
                "meas tran edge$index when v($detector)=[expr {$vlogic / 2.0}] rise=1" \
                "let early$index = 100*(zero$index - edge$index)/$trim::halfPeriod" \
                "echo \"ring $detector $amplitude early = \$&early$index\"" \
                "destroy all"
        }
    }
    lappend lines ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Run one tester step in the simulator
proc trim::simulate {phase trimP trimN} {
    variable runs
    variable environment
    incr runs
    set directory [dict get $environment directory]
    set path [file join $directory "trim_$runs.sp"]
    deck $path [dict get $environment header] [dict get $environment netlist] \
        [dict get $environment vlogic] $phase $trimP $trimN
    set log [file join $directory "trim_$runs.log"]
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        error "simulation $runs failed: $message"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set rings [parseRings $text]
    puts "trim: run $runs PHASE $phase TRIM_P $trimP TRIM_N $trimN: [ringSummary $rings]"
    return $rings
}

proc trim::ringSummary {rings} {
    set parts {}
    dict for {detector byAmplitude} $rings {
        dict for {amplitude early} $byAmplitude {
            lappend parts [format "%s %s V %.2f %%" $detector $amplitude $early]
        }
    }
    join $parts ", "
}

# PHASE step: both detectors at the mid TRIM code
proc trim::measurePhase {simulator request} {
    variable amplitudes
    variable detectors
    variable phaseRings
    set phase [dict get $request phase]
    set rings [{*}$simulator $phase 8 8]
    dict set phaseRings $phase $rings
    set sum 0.0
    foreach detector $detectors {
        set sum [expr {$sum + [phasePart \
            [lindex $amplitudes 0] [dict get $rings $detector [lindex $amplitudes 0]] \
            [lindex $amplitudes 1] [dict get $rings $detector [lindex $amplitudes 1]]]}]
    }
    return [dict create phase [expr {$sum / [llength $detectors]}]]
}

# TRIM step: each detector's edge advance averaged over both amplitudes
proc trim::measureTrim {simulator phase request} {
    variable amplitudes
    variable trimRings
    set rings [{*}$simulator $phase [dict get $request zcp] [dict get $request zcn]]
    set result {}
    dict for {detector code} $request {
        set values [dict get $rings $detector]
        dict set trimRings $detector $code $values
        set sum 0.0
        foreach amplitude $amplitudes {
            set sum [expr {$sum + [dict get $values $amplitude]}]
        }
        dict set result $detector [expr {$sum / [llength $amplitudes]}]
    }
    return $result
}

proc trim::allEarly {rings} {
    set values {}
    dict for {detector byAmplitude} $rings {
        dict for {amplitude early} $byAmplitude {
            lappend values $early
        }
    }
    return $values
}

# Whole procedure on a simulator command
proc trim::run {simulator} {
    variable target
    variable phaseRings {}
    variable trimRings {}

    # pick PHASE, higher codes give later edges
    puts "trim: searching PHASE"
    set phaseResult [search [list trim::measurePhase $simulator] {phase} -1 $target]
    set phase [lindex [dict get $phaseResult phase] 0]

    # judge the untrimmed die at the design's PHASE and the mid TRIM code
    variable nominalPhase
    if {![dict exists $phaseRings $nominalPhase]} {
        dict set phaseRings $nominalPhase [{*}$simulator $nominalPhase 8 8]
    }
    set untrimmed [worst [allEarly [dict get $phaseRings $nominalPhase]]]

    # pick TRIM for both detectors, higher codes give earlier edges
    puts "trim: searching TRIM_P and TRIM_N at PHASE $phase"
    set trimResult [search [list trim::measureTrim $simulator $phase] {zcp zcn} 1 $target]
    set trimmed {}
    foreach detector {zcp zcn} {
        set code [lindex [dict get $trimResult $detector] 0]
        dict set trimmed $detector [dict get $trimRings $detector $code]
    }
    return [dict create phase $phase \
        trimP [lindex [dict get $trimResult zcp] 0] \
        trimN [lindex [dict get $trimResult zcn] 0] \
        error [worst [allEarly $trimmed]] untrimmed $untrimmed]
}

# Read the run's files and supplies from signoff's environment
proc trim::setup {} {
    variable environment
    variable runs 0
    foreach {key name} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST directory SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
        dict set environment $key [file normalize $::env($name)]
    }
    foreach key {header netlist} {
        if {![file readable [dict get $environment $key]]} {
            error "cannot read [dict get $environment $key]"
        }
    }
    set vlogic 1.8
    if {[info exists ::env(SIGNOFF_VLOGIC)]} {
        set vlogic $::env(SIGNOFF_VLOGIC)
    }
    dict set environment vlogic $vlogic
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unknown"}]
    puts "trim: corner $corner, VDD $vlogic V, work in [dict get $environment directory]"
}

proc trim::main {} {
    variable runs
    setup
    set result [run trim::simulate]
    puts "trim: $runs simulator runs"
    puts [format "phase_code = %d" [dict get $result phase]]
    puts [format "trim_p_code = %d" [dict get $result trimP]]
    puts [format "trim_n_code = %d" [dict get $result trimN]]
    puts [format "zcd_error_pct = %.3f" [dict get $result error]]
    puts [format "zcd_untrimmed_pct = %.3f" [dict get $result untrimmed]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trim::main} message]} {
        puts stderr "trim: error: $message"
        exit 1
    }
}
