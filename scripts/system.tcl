# Whole circuit against the energy model

source [file join [file dirname [file normalize [info script]]] trimmed.tcl]
source [file join [file dirname [file normalize [info script]]] flip_edge.tcl]

namespace eval system {
    variable scripts [file dirname [file normalize [info script]]]
    variable halfCycleDeck benches/half_cycle.sp
    variable systemDeck benches/system.sp
    variable modelSources {model/sliph_harvest.sv model/sliph_parameters.sv model/sliph_model.sv}

    # Model parameter, then the half-cycle figure that gives it
    variable parameters {
        cp_nf cp_nf
        ip_ua source_ua
        rp_kohm rp_kohm
        frequency_hz frequency_hz
        vbat_v vbat_v
        rload_mohm rload_mohm
        level_ratio level_ratio
        flip_efficiency flip_efficiency
        convert_efficiency_pct efficiency_pct
        end_drop_v end_drop_v
        quiescent_uw quiescent_uw
        lag_pct lag_pct
    }

    # Half-cycle figures printed beside the parameters
    variable halfFigures {detect_v end_v landing_v trip_v load_na from_cp_nj net_nj pulses}

    # Model figures, printed with a prefix
    variable modelFigures {detect_v peak_v end_v start_v flip_phase_deg converts repeat_half_cycles from_cp_nj energy_nj power_uw}

    # ZCD edge of the three-sigma die after trim beyond the nominal die's, in % of
    # the half period. It is the trim bench's three sigma about the mean of its 20
    # samples at tt less the nominal die's error there (5.398 and 4.305 in
    # signoff sim runs of the trim bench on the drawn ZCD with the matched M
    # divider), and it is added to the nominal die's worst edge, because a
    # whole-circuit run of every sample costs too much.
    variable zcdSpread 1.093
}

# Figures that a run printed as name = value, the last value of each name
#
# Only plain finite numbers count, so a name printed as nan or inf is missing.
proc system::figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)} \
                $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc system::require {figures names source} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$source printed no number for $name"
        }
    }
}

# Half-cycle run and the conversion efficiency from its table
proc system::halfCycle {root codes folder} {
    variable halfCycleDeck
    variable scripts
    variable parameters
    variable halfFigures
    set text [trimmed::simulate [file join $root $halfCycleDeck] $root $codes $folder]
    set figures [figures $text]

    # Integrate the convert window as the convert bench does
    set post [file join $folder post.log]
    if {[catch {exec tclsh [file join $scripts convert_post.tcl] $folder > $post 2>@1} message]} {
        error "conversion efficiency of the half cycle: $message"
    }
    set handle [open $post]
    set postText [read $handle]
    close $handle
    set figures [dict merge $figures [figures $postText]]

    require $figures [dict values $parameters] "the half-cycle run"
    require $figures $halfFigures "the half-cycle run"
    foreach name $halfFigures {
        puts [format "half_%s = %s" $name [dict get $figures $name]]
    }
    puts [format "half_cpu_min = %.3f" [runtime::cpu_minutes [file join $folder run.log]]]
    return $figures
}

# Parameter file of the corner, from the half-cycle figures
proc system::writeParameters {figures corner path} {
    variable parameters
    set lines [list "# Energy model parameters at the $corner corner" \
        "# Written by scripts/system.tcl from the half-cycle run beside it"]
    dict for {parameter figure} $parameters {
        lappend lines [format "%s %.6g" $parameter [dict get $figures $figure]]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Build the model in the run folder and solve it on the parameter file
proc system::model {root folder parameterFile} {
    variable modelSources
    variable modelFigures
    set image [file join $folder sliph_model.vvp]
    set sources [lmap source $modelSources {file join $root $source}]
    if {[catch {exec iverilog -g2012 -s sliph_model -o $image {*}$sources 2>@1} message]} {
        error "model build failed: $message"
    }
    set log [file join $folder model.log]
    set status [catch {exec vvp -n $image +params=$parameterFile > $log 2>@1} message]
    set handle [open $log]
    set text [read $handle]
    close $handle
    puts -nonewline [join [lsearch -all -inline -regexp [split $text \n] {^sliph_}] \n]\n
    if {$status} {
        error "model run failed: $message"
    }
    set figures [figures $text]
    require $figures $modelFigures "the model"
    foreach name $modelFigures {
        puts [format "model_%s = %s" $name [dict get $figures $name]]
    }
    return $figures
}

# Worst ZCD edge of the flips after a convert phase in a run folder's table
proc system::flipEdges {folder label} {
    set table [waveform::read_table [file join $folder flip_edge.dat]]
    flipedge::report [flipedge::flips $table [dict get $trim::environment vlogic]] $label
}

# Signed model error on energy per cycle, in % of the run's energy
proc system::modelError {modelEnergy energy} {
    if {$energy <= 0} {
        error [format "the four-period run delivered %.4g nJ a cycle, so no model error is defined" $energy]
    }
    expr {100.0 * ($modelEnergy - $energy) / $energy}
}

proc system::main {given} {
    variable systemDeck
    variable parameters
    set root [pwd]
    trim::setup
    set directory [dict get $trim::environment directory]
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unknown"}]
    set codes [trimmed::codes $given]

    # Model parameters from the half cycle
    puts "system: half cycle at the $corner corner"
    set half [halfCycle $root $codes [file join $directory half_cycle]]
    set halfEdge [flipEdges [file join $directory half_cycle] "half cycle"]
    set parameterFile [file join $directory model corner.par]
    file mkdir [file dirname $parameterFile]
    writeParameters $half $corner $parameterFile
    dict for {parameter figure} $parameters {
        puts [format "model_%s = %s" $parameter [dict get $half $figure]]
    }

    # Model at those parameters
    puts "system: energy model on [file tail $parameterFile]"
    set model [model $root [file dirname $parameterFile] $parameterFile]

    # Whole circuit over four periods
    puts "system: four-period run"
    set text [trimmed::simulate [file join $root $systemDeck] $root $codes $directory]
    puts $text
    puts [format "cpu_min = %.3f" [runtime::cpu_minutes [file join $directory run.log]]]
    set measured [figures $text]
    require $measured {power_uw} "the four-period run"

    # ZCD edge after a convert phase, the nominal die's worst plus the mismatch spread
    variable zcdSpread
    set edges [lsearch -all -inline -not [list $halfEdge [flipEdges $directory "four-period run"]] {}]
    if {![llength $edges]} {
        error "no flip after a convert phase, so the ZCD edge after one is not measured"
    }
    set nominal [tcl::mathfunc::max {*}$edges]
    puts [format "zcd_convert_nominal_pct = %.3f" $nominal]
    puts [format "zcd_convert_pct = %.3f" [expr {$nominal + $zcdSpread}]]

    # Energy per cycle against the model
    set energy [expr {[dict get $measured power_uw] / [dict get $half frequency_hz] * 1e3}]
    set error [modelError [dict get $model energy_nj] $energy]
    puts [format "energy_nj = %.4f" $energy]
    puts [format "model_error_signed_pct = %.3f" $error]

    # A model that reads low must fail as one that reads high, so the judged figure is the magnitude
    puts [format "model_error_pct = %.3f" [expr {abs($error)}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    # Codes given as -codes PHASE,TRIM_P,TRIM_N skip the trim
    set given {}
    if {[llength $argv] == 2 && [lindex $argv 0] eq "-codes"} {
        set given [split [lindex $argv 1] ,]
        set valid [expr {[llength $given] == 3}]
        foreach code $given {
            if {![string is integer -strict $code] || $code < 0 || $code > 15} {
                set valid 0
            }
        }
        if {!$valid} {
            puts stderr "system: -codes takes three codes from 0 to 15, not [lindex $argv 1]"
            exit 1
        }
    } elseif {[llength $argv]} {
        puts stderr "usage: tclsh scripts/system.tcl ?-codes PHASE,TRIM_P,TRIM_N?"
        exit 1
    }

    # Report each step as it ends, though the output goes to a file
    fconfigure stdout -buffering line
    if {[catch {system::main $given} message]} {
        puts stderr "system: error: $message"
        exit 1
    }
}
