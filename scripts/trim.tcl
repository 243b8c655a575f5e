# ZCD trim search
#
# The script stands in for a production tester. It rings a known LC tank
# (47 uH, 12 nF, 6 ohm) through both detectors of one die, compares each ZC
# edge with the tank's own current zero and picks the shared PHASE code, then
# TRIM_P and TRIM_N, each by stepping along its bank and bracketing the target.

namespace eval trim {
    variable target 4.0
    variable nominalPhase 5
    variable nominalTrim 8
    # mean slopes a code on the first drawn ZCD, PHASE 6 to 10 at tt and TRIM 8 to 12
    # between slow and tt; the search only starts from them
    variable bankSlope {phase 1.8 zcp 0.55 zcn 0.55}
    variable farLimit 1.5
    variable runLimit 6
    variable flatLimit 0.05
    variable reversalLimit 1.0
    variable amplitudes {2.0 4.8}
    variable detectors {zcp zcn}
    variable halfPeriod [expr {acos(-1) * sqrt(47e-6 * 12e-9)}]
    variable latePenalty 100.0
    variable stopTime 2.9u
    variable cpuScript [file join [file dirname [file normalize [info script]]] cpu_time.sh]
}

# Search one or more codes in lockstep
#
# measure is a command prefix taking a dict of key -> code and returning a
# dict of key -> value. direction is +1 when the value rises with the code.
# seen holds one measured point per key, key -> {code value}, and a key
# without one is measured at the mid code first. Each run goes to the code
# that a slope predicts for the target, the bank's known slope until measured
# codes give one, and the search stops once the closest code and a measured
# code beyond it bracket the target.
proc trim::search {measure keys direction target {seen {}}} {
    variable runLimit
    variable farLimit
    variable reversed {}

    # first point at the mid code
    set request {}
    foreach key $keys {
        if {![dict exists $seen $key]} {
            dict set request $key 8
        }
    }
    if {[dict size $request] > 0} {
        if {[dict size $request] < [llength $keys]} {
            error "no first point for [dict keys $request]"
        }
        set seen [measureInto $measure $keys $request $seen $target]
    }

    for {set run 0} {1} {incr run} {
        # pick the next code of each key
        set request {}
        set predictions {}
        foreach key $keys {
            set points [dict get $seen $key]
            lassign [nextCode $key $points $direction $target] next open
            if {$next eq ""} continue
            set expected ""
            if {$open} {
                lassign [jumpCode $key $points $direction $target $next] next expected slope
            }
            dict set request $key $next
            if {$expected ne ""} {
                dict set predictions $key [list $next $expected $slope]
            }
        }
        if {[dict size $request] == 0} break
        if {$run == $runLimit} {
            error "codes still moving after $runLimit runs: [dict keys $request]"
        }
        set seen [measureInto $measure $keys $request $seen $target]

        # confirm interpolated codes
        foreach key [dict keys $request] {
            if {[dict exists $predictions $key]} {
                lassign [dict get $predictions $key] code expected slope
                set value [dict get $seen $key $code]
                if {abs($value - $expected) > $farLimit * abs($slope)} {
                    error [format "%s code %d gives %.3f, far from the %.3f predicted from %s" \
                        $key $code $value $expected [pointList [dict get $seen $key]]]
                }
            }
            checkMonotonic $key [dict get $seen $key] $direction
        }
    }

    set result {}
    foreach key $keys {
        set points [dict get $seen $key]
        set chosen [closest $points $target $direction]
        if {$chosen == 0 || $chosen == 15} {
            error "$key gives [pointList $points], so its code saturated at $chosen"
        }
        if {[bracketCode $points $chosen $direction $target] eq ""} {
            error "$key cannot reach the target: [pointList $points]"
        }
        dict set result $key [list $chosen [dict get $points $chosen]]
    }
    return $result
}

# Code to measure in place of a one-code step toward the target
#
# Returns {code expected slope}, where expected is empty unless the code was
# interpolated and must be confirmed. The code is interpolated between the
# closest code and a measured code beyond the target, and otherwise
# extrapolated over the widest measured span. While no measured code is two
# or more away, the bank's known slope is used, because two codes that differ
# in the lowest bit alone can ring alike. The known slope also replaces an
# interpolation that would only walk one code, because a ring that fails
# outright (98.9% early at TRIM 14 at slow) flattens the interpolation.
proc trim::jumpCode {key points direction target next} {
    variable bankSlope
    set code [closest $points $target $direction]
    set step [expr {$next > $code ? 1 : -1}]
    set value [dict get $points $code]
    set known [expr {$direction * [dict get $bankSlope $key]}]

    # find the first measured code past the open one
    set limit ""
    for {set other [expr {$next + $step}]} {$other >= 0 && $other <= 15} {incr other $step} {
        if {[dict exists $points $other]} {
            set limit $other
            break
        }
    }

    # take the slope to the code beyond the target, or over the widest span
    set kind known
    set slope $known
    if {$limit ne "" && ([dict get $points $limit] - $target) * ($value - $target) < 0} {
        set slope [expr {double([dict get $points $limit] - $value) / ($limit - $code)}]
        set kind interpolated
    } else {
        set far $code
        dict for {other otherValue} $points {
            if {abs($other - $code) > abs($far - $code)} {
                set far $other
            }
        }
        if {abs($far - $code) >= 2} {
            set slope [expr {double([dict get $points $far] - $value) / ($far - $code)}]
            if {$slope * $direction <= 0} {
                lassign [lsort -integer [list $code $far]] low high
                error [format "%s bank does not move: code %d gives %.3f and code %d gives %.3f" \
                    $key $low [dict get $points $low] $high [dict get $points $high]]
            }
            set kind extrapolated
        }
    }

    # step whole codes toward the target, short of the measured code
    set codes [expr {round(($target - $value) / $slope * $step)}]
    if {$kind eq "interpolated" && $codes <= 1} {
        set knownCodes [expr {round(($target - $value) / $known * $step)}]
        if {$knownCodes > $codes} {
            set codes $knownCodes
            set kind known
        }
    }
    set predicted [clampCode [expr {$code + $step * $codes}]]
    if {$limit ne "" && ($predicted - $limit) * $step >= 0} {
        set predicted [expr {$limit - $step}]
    }
    if {($predicted - $next) * $step <= 0} {
        return [list $next {} {}]
    }
    if {$kind ne "interpolated"} {
        return [list $predicted {} {}]
    }
    list $predicted [expr {$value + $slope * ($predicted - $code)}] $slope
}

proc trim::clampCode {code} {
    expr {min(15, max(0, $code))}
}

# Run one step of a lockstep search
#
# Keys without a request of their own stay at their closest code, and a
# value already measured is kept.
proc trim::measureInto {measure keys request seen target} {
    set full {}
    foreach key $keys {
        if {[dict exists $request $key]} {
            dict set full $key [dict get $request $key]
        } else {
            dict set full $key [closest [dict get $seen $key] $target]
        }
    }
    set values [{*}$measure $full]
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "measurement returned no value for $key"
        }
        set value [dict get $values $key]
        if {![string is double -strict $value]} {
            error "measurement returned \"$value\" for $key"
        }
        set code [dict get $full $key]
        if {![dict exists $seen $key $code]} {
            dict set seen $key $code $value
        }
    }
    return $seen
}

# Code whose value is closest to the target
#
# Of two codes that ring alike within flatLimit, as PHASE 6 and 7 at tt, the
# one nearer the target's side wins, as in the successive approximation used
# before.
proc trim::closest {points target {direction 0}} {
    variable flatLimit
    set best {}
    dict for {code value} $points {
        set error [expr {abs($value - $target)}]
        if {$best eq {}} {
            set best [list $code $error $value]
            continue
        }
        lassign $best bestCode bestError bestValue
        set toward [expr {($target - $value) * $direction > 0 ? 1 : -1}]
        if {$direction != 0 && abs($value - $bestValue) <= $flatLimit} {
            if {($code - $bestCode) * $toward > 0} {
                set best [list $code $error $value]
            }
        } elseif {$error < $bestError} {
            set best [list $code $error $value]
        }
    }
    lindex $best 0
}

# Walk from a code toward the target over measured codes
#
# Returns {bracket code} when a measured code on the far side of the target
# is reached, {open code} at the first unmeasured code, or {} at the end of
# the bank. A reversed PH0 step can leave a measured code on the near side
# between the two.
proc trim::walk {points code direction target} {
    set miss [expr {[dict get $points $code] - $target}]
    if {$miss == 0} {
        return [list bracket $code]
    }
    set step [expr {$miss * $direction < 0 ? 1 : -1}]
    for {set next [expr {$code + $step}]} {$next >= 0 && $next <= 15} {incr next $step} {
        if {![dict exists $points $next]} {
            return [list open $next]
        }
        if {([dict get $points $next] - $target) * $miss <= 0} {
            return [list bracket $next]
        }
    }
    return {}
}

proc trim::bracketCode {points code direction target} {
    lassign [walk $points $code $direction $target] kind next
    expr {$kind eq "bracket" ? $next : ""}
}

# Next code to measure, or nothing once the choice is settled
#
# Returns {code open}, where open is 1 for the first unmeasured code on the
# way to the target. The target must lie between the closest code and a
# measured code beyond it. After a reversed step both neighbours of the
# closest code are measured too, because the code behind it can then be the
# closer one.
proc trim::nextCode {key points direction target} {
    variable reversed
    set code [closest $points $target $direction]
    lassign [walk $points $code $direction $target] kind next
    if {$kind eq "open"} {
        return [list $next 1]
    }
    if {$kind eq "bracket" && [dict exists $reversed $key]} {
        foreach neighbour [list [expr {$code - 1}] [expr {$code + 1}]] {
            if {$neighbour >= 0 && $neighbour <= 15 && ![dict exists $points $neighbour]} {
                return [list $neighbour 0]
            }
        }
    }
    return {}
}

# Fail on a step against the bank's direction
#
# A step within flatLimit counts as flat, because PH0 moves the extracted
# ZCD's edge by less than 0.01% at tt, so codes 6 and 7 ring alike. At ff
# PH0 moves it the wrong way by about 0.45%, so a reversed step up to
# reversalLimit between two codes that differ in the lowest bit alone is
# reported and passes, and the search then measures around the chosen code.
# Any other step against the bank fails.
proc trim::checkMonotonic {key points direction} {
    variable flatLimit
    variable reversalLimit
    variable reversed
    set codes [lsort -integer [dict keys $points]]
    foreach low [lrange $codes 0 end-1] high [lrange $codes 1 end] {
        set lowValue [dict get $points $low]
        set highValue [dict get $points $high]
        set against [expr {-$direction * ($highValue - $lowValue)}]
        if {$against <= $flatLimit} continue
        if {$high == ($low | 1) && $high != $low && $against <= $reversalLimit} {
            if {![dict exists $reversed $key $low]} {
                puts [format "trim: %s code %d to %d steps %.3f%% against the bank" $key $low $high $against]
                dict set reversed $key $low $against
            }
            continue
        }
        error [format "%s bank not monotonic: code %d gives %.3f and code %d gives %.3f" \
            $key $low $lowValue $high $highValue]
    }
}

proc trim::pointList {points} {
    set parts {}
    foreach code [lsort -integer [dict keys $points]] {
        lappend parts [format "code %d %.3f" $code [dict get $points $code]]
    }
    join $parts ", "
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
#
# The rings share one load of the circuit: each ring sets its preset and
# enable sources with alter, which needs no reset, and a mismatch sample
# keeps its draw in every ring. One reset before the first ring is kept
# because every Newton iteration on the circuit as first loaded costs about
# a third more (30.1 against 40.0 s of CPU for the four rings at tt).
proc trim::deck {path header netlist vlogic phase trimP trimN} {
    variable amplitudes
    variable stopTime
    set lines [list "* ZCD trim tester ring" \
        ".include $header" ".include $netlist" "" \
        "* tester supplies and codes" \
        "VVDD vdd 0 $vlogic" "IBIAS vdd vbn 50n" "XBIAS vbn 0 sliph_bias"]
    foreach {prefix code} [list ph $phase trp $trimP trn $trimN] {
        for {set bit 0} {$bit < 4} {incr bit} {
            set level [expr {($code >> $bit) & 1 ? $vlogic : 0}]
            lappend lines "V${prefix}$bit ${prefix}${bit}_source 0 $level" \
                "R${prefix}$bit ${prefix}${bit}_source ${prefix}$bit 1k"
        }
    }
    lappend lines "VENP enp_source 0 PWL(0 0 100n 0 101n 0)" \
        "RENP enp_source enp 1k" \
        "VENN enn_source 0 PWL(0 0 100n 0 101n 0)" \
        "RENN enn_source enn 1k" "" \
        "* tester tank and switches" \
        "* The tester's own switches are ideal. They preset CP, open at 81 ns, and" \
        "* close the ring at 100 ns, so the filters start settled." \
        ".model tester sw vt=0.9 vh=0.1 ron=0.01 roff=1e10" \
        "VPRESETCONTROL preset_control 0 PWL(0 1.8 80n 1.8 82n 0)" \
        "VRINGCONTROL ring_control 0 PWL(0 0 100n 0 102n 1.8)" \
        "VSETP set_p 0 0" "RSETP set_p preset_p 1" "SSETP preset_p p preset_control 0 tester" \
        "VSETN set_n 0 0" "RSETN set_n preset_n 1" "SSETN preset_n n preset_control 0 tester" \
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
    lappend lines "" ".control" "set num_threads=1" "reset"
    set index 0
    foreach amplitude $amplitudes {
        foreach detector {zcp zcn} {
            incr index
            if {$detector eq "zcp"} {
                set levels [list $amplitude 0 $vlogic 0]
                set edge fall
            } else {
                set levels [list 0 $amplitude 0 $vlogic]
                set edge rise
            }
            lassign $levels setP setN enableP enableN
            lappend lines "alter vsetp $setP" "alter vsetn $setN" \
                "alter @venp\[pwl\] = \[ 0 0 100n 0 101n $enableP \]" \
                "alter @venn\[pwl\] = \[ 0 0 100n 0 101n $enableN \]" \
                "tran 5n $stopTime" \
                "meas tran zero$index when i(vprobe)=0 $edge=1" \
                "meas tran edge$index when v($detector)=[expr {$vlogic / 2.0}] rise=1" \
                "let early$index = 100*(zero$index - edge$index)/$trim::halfPeriod" \
                "echo \"ring $detector $amplitude early = \$&early$index\"" \
                "destroy all"
        }
    }
    lappend lines "shell sh $trim::cpuScript" ".endc" ".end"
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
    variable nominalTrim
    variable phaseRings
    set phase [dict get $request phase]
    set rings [{*}$simulator $phase $nominalTrim $nominalTrim]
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
    variable trimRings
    set rings [{*}$simulator $phase [dict get $request zcp] [dict get $request zcn]]
    set result {}
    dict for {detector code} $request {
        set values [dict get $rings $detector]
        if {![dict exists $trimRings $detector $code]} {
            dict set trimRings $detector $code $values
        }
        dict set result $detector [amplitudeMean $values]
    }
    return $result
}

proc trim::amplitudeMean {byAmplitude} {
    variable amplitudes
    set sum 0.0
    foreach amplitude $amplitudes {
        set sum [expr {$sum + [dict get $byAmplitude $amplitude]}]
    }
    expr {$sum / [llength $amplitudes]}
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
    variable nominalPhase
    variable nominalTrim
    variable detectors
    variable phaseRings {}
    variable trimRings {}

    # judge the untrimmed die at the design's PHASE and the mid TRIM code
    puts "trim: searching PHASE"
    set first [measurePhase $simulator [dict create phase $nominalPhase]]
    set untrimmed [worst [allEarly [dict get $phaseRings $nominalPhase]]]

    # pick PHASE, higher codes give later edges
    set seen [dict create phase [list $nominalPhase [dict get $first phase]]]
    set phaseResult [search [list trim::measurePhase $simulator] {phase} -1 $target $seen]
    set phase [lindex [dict get $phaseResult phase] 0]

    # pick TRIM for both detectors from the chosen PHASE's run, higher codes give earlier edges
    puts "trim: searching TRIM_P and TRIM_N at PHASE $phase"
    set seen {}
    foreach detector $detectors {
        set values [dict get $phaseRings $phase $detector]
        dict set trimRings $detector $nominalTrim $values
        dict set seen $detector [list $nominalTrim [amplitudeMean $values]]
    }
    set trimResult [search [list trim::measureTrim $simulator $phase] $detectors 1 $target $seen]
    set trimmed {}
    foreach detector $detectors {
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
