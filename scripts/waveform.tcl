# Waveform tables and energy integration

namespace eval waveform {}

# Read a table that ngspice wrote with wr_singlescale and wr_vecnames
proc waveform::read_table {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 3} {
        error "$path holds fewer than two samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    if {$width < 2 || [string is double -strict [lindex $names 0]]} {
        error "$path has no header of vector names"
    }
    # Each column grows in a variable of its own, so appending stays cheap
    for {set index 0} {$index < $width} {incr index} {
        set growing($index) {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            error "$path line $number has [llength $values] values, not $width"
        }
        set index 0
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$path line $number: '$value' is not a number"
            }
            lappend growing($index) $value
            incr index
        }
    }
    set columns {}
    for {set index 0} {$index < $width} {incr index} {
        lappend columns $growing($index)
    }
    set table [dict create]
    foreach name $names column $columns {
        dict set table [string tolower $name] $column
    }
    set times [lindex $columns 0]
    for {set index 1} {$index < [llength $times]} {incr index} {
        if {[lindex $times $index] < [lindex $times $index-1]} {
            error "$path: time runs backwards at line [expr {$index + 2}]"
        }
    }
    dict set table "" [string tolower [lindex $names 0]]
    return $table
}

proc waveform::column {table name} {
    set key [string tolower $name]
    if {$key eq "" || ![dict exists $table $key]} {
        error "no vector $name in the table"
    }
    return [dict get $table $key]
}

proc waveform::times {table} {
    return [column $table [dict get $table ""]]
}

# Value at a time, by linear interpolation
proc waveform::at {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the run"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + double($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Times at which a signal crosses a level, rising or falling, by interpolation
proc waveform::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "direction $direction is neither rise nor fall"
    }
    set found {}
    set last_time {}
    foreach time $times value $values {
        if {$last_time ne {}} {
            set upward [expr {$last_value < $level && $value >= $level}]
            set downward [expr {$last_value > $level && $value <= $level}]
            if {($direction eq "rise" && $upward) || ($direction eq "fall" && $downward)} {
                if {$time == $last_time} {
                    lappend found $time
                } else {
                    lappend found [expr {$last_time + ($time - $last_time) * double($level - $last_value) / ($value - $last_value)}]
                }
            }
        }
        set last_time $time
        set last_value $value
    }
    return $found
}

# Trapezoidal integral of a sampled signal over a window
proc waveform::integrate {times values from to} {
    if {$to <= $from} {
        error "empty window $from to $to"
    }
    set total 0.0
    set last_time $from
    set last_value [at $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} {
            continue
        }
        if {$time >= $to} {
            break
        }
        set total [expr {$total + 0.5 * ($value + $last_value) * ($time - $last_time)}]
        set last_time $time
        set last_value $value
    }
    set end_value [at $times $values $to]
    return [expr {$total + 0.5 * ($end_value + $last_value) * ($to - $last_time)}]
}

# Energy of a voltage and a current over a window
proc waveform::energy {table voltage current from to} {
    set times [times $table]
    set product {}
    foreach v [column $table $voltage] i [column $table $current] {
        lappend product [expr {$v * $i}]
    }
    return [integrate $times $product $from $to]
}

# Print a figure in the form the sign-off reads
proc waveform::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}
