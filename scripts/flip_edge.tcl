# ZCD edge against the LF current zero

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval flipedge {
    # Samples of the fit window, and the lag of the recurrence in samples
    variable fitSamples 64
    variable fitLag 8

    # The fit starts this share of the way from the current's start to the edge,
    # past the switch's turn-on.
    variable fitFrom 0.1

    # Share of the flip's peak current that marks the current's start
    variable startShare 0.02

    # The controller ends a flip within tens of ns of the ZCD edge.
    variable edgeWindow 100e-9

    # Largest rms fit residual, in % of the peak current
    variable residualLimit 3.0
}

# Solve a 2 by 2 linear system
proc flipedge::solve2 {a11 a12 a21 a22 b1 b2} {
    set determinant [expr {$a11 * $a22 - $a12 * $a21}]
    if {abs($determinant) < 1e-300} {
        error "singular fit"
    }
    list [expr {($b1 * $a22 - $a12 * $b2) / $determinant}] \
        [expr {($a11 * $b2 - $a21 * $b1) / $determinant}]
}

# Fit a damped sine to a current between two times
#
# The current is resampled on a uniform grid. A linear recurrence over a lag
# of several samples (Prony's method) gives the frequency and the decay, and
# a linear fit then gives the phase. Returns a dict of omega, sigma, the half
# period, the rms residual in % of the peak, and the window start and phase
# that zeroAfter needs.
proc flipedge::fit {times currents from to} {
    variable fitSamples
    variable fitLag
    if {$to <= $from} {
        error "empty fit window $from to $to"
    }
    set step [expr {($to - $from) / ($fitSamples - 1)}]
    set samples {}
    for {set index 0} {$index < $fitSamples} {incr index} {
        lappend samples [waveform::at $times $currents [expr {$from + $index * $step}]]
    }

    # Recurrence x[k] = c1 x[k - lag] + c2 x[k - 2 lag]
    set saa 0.0; set sab 0.0; set sbb 0.0; set say 0.0; set sby 0.0
    for {set index [expr {2 * $fitLag}]} {$index < $fitSamples} {incr index} {
        set y [lindex $samples $index]
        set a [lindex $samples [expr {$index - $fitLag}]]
        set b [lindex $samples [expr {$index - 2 * $fitLag}]]
        set saa [expr {$saa + $a * $a}]
        set sab [expr {$sab + $a * $b}]
        set sbb [expr {$sbb + $b * $b}]
        set say [expr {$say + $a * $y}]
        set sby [expr {$sby + $b * $y}]
    }
    lassign [solve2 $saa $sab $sab $sbb $say $sby] c1 c2
    if {$c2 >= 0} {
        error "the current is no damped sine (recurrence $c1, $c2)"
    }
    set radius [expr {sqrt(-$c2)}]
    set cosine [expr {$c1 / (2.0 * $radius)}]
    if {$cosine <= -1.0 || $cosine >= 1.0} {
        error "the current is no damped sine (recurrence $c1, $c2)"
    }
    set lagTime [expr {$fitLag * $step}]
    set omega [expr {acos($cosine) / $lagTime}]
    set sigma [expr {-log($radius) / $lagTime}]

    # Amplitudes of the cosine and sine terms
    set scc 0.0; set scs 0.0; set sss 0.0; set scy 0.0; set ssy 0.0
    set basis {}
    for {set index 0} {$index < $fitSamples} {incr index} {
        set tau [expr {$index * $step}]
        set envelope [expr {exp(-$sigma * $tau)}]
        set c [expr {$envelope * cos($omega * $tau)}]
        set s [expr {$envelope * sin($omega * $tau)}]
        set y [lindex $samples $index]
        set scc [expr {$scc + $c * $c}]
        set scs [expr {$scs + $c * $s}]
        set sss [expr {$sss + $s * $s}]
        set scy [expr {$scy + $c * $y}]
        set ssy [expr {$ssy + $s * $y}]
        lappend basis $c $s
    }
    lassign [solve2 $scc $scs $scs $sss $scy $ssy] cosineAmplitude sineAmplitude

    # Residual against the largest sample
    set squares 0.0
    set peak 0.0
    foreach y $samples {c s} $basis {
        set squares [expr {$squares + ($y - $cosineAmplitude * $c - $sineAmplitude * $s) ** 2}]
        set peak [expr {max($peak, abs($y))}]
    }
    if {$peak == 0} {
        error "no current in the fit window"
    }
    set residual [expr {100.0 * sqrt($squares / $fitSamples) / $peak}]

    # The fit is R cos(omega tau - phase), zero where omega tau - phase = pi/2 + k pi
    set phase [expr {atan2($sineAmplitude, $cosineAmplitude)}]
    set pi [expr {acos(-1)}]
    dict create omega $omega sigma $sigma residual $residual half [expr {$pi / $omega}] \
        from $from phase $phase
}

# Time of the fitted current's first zero after a given time
proc flipedge::zeroAfter {fit time} {
    set pi [expr {acos(-1)}]
    set omega [dict get $fit omega]
    set base [expr {[dict get $fit from] + ([dict get $fit phase] + $pi / 2) / $omega}]
    set index [expr {ceil(($time - $base) * $omega / $pi)}]
    expr {$base + $index * $pi / $omega}
}

# Every flip of a run, with its ZCD edge against the current zero
#
# Each flip is a span with STATE1 high, a P_FLIP with STATE2 low and an N_FLIP
# with it high. A flip follows a convert phase when STATE0 was already high
# before STATE1 rose. The edge is the last rising crossing of the side's ZCD
# output through half the logic supply before the flip ends, and the error is
# the current zero less the edge, in % of the half period, so an early edge
# reads positive.
proc flipedge::flips {table vlogic} {
    variable fitFrom
    variable startShare
    variable edgeWindow
    variable residualLimit
    set times [waveform::times $table]
    set level [expr {$vlogic / 2.0}]
    set state0 [waveform::column $table v(state0)]
    set state1 [waveform::column $table v(state1)]
    set state2 [waveform::column $table v(state2)]
    set current [waveform::column $table i(vlf)]
    set rises [dict create \
        P [waveform::crossings $times [waveform::column $table v(xdut.zcp_slow)] $level rise] \
        N [waveform::crossings $times [waveform::column $table v(xdut.zcn_slow)] $level rise]]

    set starts [waveform::crossings $times $state1 $level rise]
    set ends [waveform::crossings $times $state1 $level fall]
    set result {}
    foreach start $starts {
        set end ""
        foreach candidate $ends {
            if {$candidate > $start} {
                set end $candidate
                break
            }
        }
        if {$end eq ""} {
            puts [format "flip_edge: the flip at %.6f ms still runs as the run ends, so it is not timed" \
                [expr {$start * 1e3}]]
            continue
        }
        set middle [expr {($start + $end) / 2}]
        set side [expr {[waveform::at $times $state2 $middle] > $level ? "N" : "P"}]
        set before [expr {max([lindex $times 0], $start - 20e-9)}]
        set afterConvert [expr {[waveform::at $times $state0 $before] > $level}]

        # ZCD edge
        set edge ""
        foreach crossing [dict get $rises $side] {
            if {$crossing > $start && $crossing <= $end} {
                set edge $crossing
            }
        }
        if {$edge eq "" || $end - $edge > $edgeWindow} {
            error [format "the %s_FLIP at %.6f ms ended with no ZCD edge in its last %.0f ns" \
                $side [expr {$start * 1e3}] [expr {$edgeWindow * 1e9}]]
        }

        # Current start, the first sample past a small share of the flip's peak
        set peak 0.0
        foreach time $times value $current {
            if {$time < $start} continue
            if {$time > $end} break
            set peak [expr {max($peak, abs($value))}]
        }
        set currentStart ""
        foreach time $times value $current {
            if {$time >= $start && abs($value) > $startShare * $peak} {
                set currentStart $time
                break
            }
        }
        if {$peak == 0 || $currentStart eq "" || $currentStart >= $edge} {
            error [format "no LF current before the ZCD edge of the %s_FLIP at %.6f ms" \
                $side [expr {$start * 1e3}]]
        }

        set fit [fit $times $current [expr {$currentStart + $fitFrom * ($edge - $currentStart)}] $edge]
        set half [dict get $fit half]
        if {[dict get $fit residual] > $residualLimit} {
            error [format "the %s_FLIP at %.6f ms fits a damped sine to %.2f%% only" \
                $side [expr {$start * 1e3}] [dict get $fit residual]]
        }
        set zero [zeroAfter $fit [expr {$currentStart + $half / 2}]]
        lappend result [dict create side $side start $start end $end edge $edge zero $zero \
            half $half residual [dict get $fit residual] afterConvert $afterConvert \
            error [expr {100.0 * ($zero - $edge) / $half}]]
    }
    return $result
}

# Print each flip and return the largest error magnitude of those that follow a convert phase
proc flipedge::report {flips label} {
    set worst ""
    foreach flip $flips {
        set after [expr {[dict get $flip afterConvert] ? "after a convert phase" : "with no convert phase before it"}]
        puts [format "flip_edge: %s %s_FLIP at %.6f ms %s: edge %.2f%% of the %.3f us half period before the current zero, fit residual %.2f%%" \
            $label [dict get $flip side] [expr {[dict get $flip start] * 1e3}] $after \
            [dict get $flip error] [expr {[dict get $flip half] * 1e6}] [dict get $flip residual]]
        if {[dict get $flip afterConvert]} {
            set size [expr {abs([dict get $flip error])}]
            if {$worst eq "" || $size > $worst} {
                set worst $size
            }
        }
    }
    return $worst
}
