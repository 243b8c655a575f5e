# Row table of a sign-off run

package require csv

namespace eval rows {}

# Read the limits of every [[spec]] row from configuration files
# Only the keys that the table needs are read: name, figure, min and max.
proc rows::limits {paths} {
    set limits [dict create]
    foreach path $paths {
        set handle [open $path]
        set lines [split [read $handle] \n]
        close $handle
        set name ""
        foreach line $lines {
            if {[regexp {^\s*\[\[(\w+)\]\]} $line -> table]} {
                set inSpec [expr {$table eq "spec"}]
                set name ""
                set bound {}
                continue
            }
            if {![info exists inSpec] || !$inSpec} {
                continue
            }
            if {[regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name]} {
                if {[llength $bound]} {
                    dict set limits $name $bound
                }
            } elseif {[regexp {^\s*(min|max)\s*=\s*(\S+)} $line -> kind value]} {
                if {![string is double -strict $value]} {
                    error "$path: garbled $kind of row [expr {$name eq {} ? {?} : $name}]: $value"
                }
                set bound [list $kind $value]
                if {$name ne ""} {
                    dict set limits $name $bound
                }
            }
        }
    }
    return $limits
}

# Read values.csv: one value for each row, corner and operating point
proc rows::values {path} {
    if {![file readable $path]} {
        error "no values file $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header [lindex $lines 0]"
    }
    set table {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path: unparsed line $line"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            error "$path: garbled value in $line"
        }
        # A mismatch row's place reads like "tt, 3sigma of 20 samples"
        set first [lindex [split $where " "] 0]
        set corner [string trimright $first ,]
        set point [string trim [string range $where [string length $first] end]]
        lappend table [list $row $point $corner $value $unit $netlist]
    }
    if {![llength $table]} {
        error "$path holds no value"
    }
    return $table
}

# Markdown table: a line for each row and operating point, a column for each corner
proc rows::markdown {table limits corners} {
    set keys {}
    foreach entry $table {
        lassign $entry row point corner value unit netlist
        set key [list $row $point]
        if {$key ni $keys} {
            lappend keys $key
        }
        dict set found $key $corner $value
        dict set units $key $unit
        dict lappend netlists $key $netlist
    }
    set out [list "| Row | At | Limit | [join $corners { | }] | Unit | Netlist |"]
    lappend out "|[string repeat ---| [expr {[llength $corners] + 5}]]"
    foreach key $keys {
        lassign $key row point
        set limit ""
        if {[dict exists $limits $row]} {
            lassign [dict get $limits $row] kind bound
            set limit [expr {$kind eq "min" ? "at least $bound" : "at most $bound"}]
        }
        set cells {}
        foreach corner $corners {
            if {[dict exists $found $key $corner]} {
                lappend cells [format %.4g [dict get $found $key $corner]]
            } else {
                lappend cells ""
            }
        }
        set netlist [join [lsort -unique [dict get $netlists $key]] ", "]
        lappend out "| $row | $point | $limit | [join $cells { | }] | [dict get $units $key] | $netlist |"
    }
    return [join $out \n]
}

# Print the table for a run folder's values and the configuration's limits
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh row_table.tcl VALUES.csv CONFIG.toml ..."
        exit 2
    }
    if {[catch {
        set table [rows::values [lindex $argv 0]]
        set limits [rows::limits [lrange $argv 1 end]]
        puts [rows::markdown $table $limits {tt slow fast}]
    } message]} {
        puts stderr "row_table: $message"
        exit 1
    }
}
