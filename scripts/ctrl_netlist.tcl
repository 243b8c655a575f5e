# Controller SPICE netlist writer

package require json

# Read the port order of every kit cell
proc kit_ports {spice_file} {
    set ports [dict create]
    set handle [open $spice_file]
    foreach line [split [read $handle] "\n"] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            dict set ports $name [regexp -all -inline {\S+} $rest]
        }
    }
    close $handle
    return $ports
}

# Name a bit of the netlist
proc bit_name {names bit} {
    if {$bit eq "0" || $bit eq "1" || $bit eq "x"} {
        error "constant $bit in the mapped netlist: map constants to conb_1 cells"
    }
    if {![dict exists $names $bit]} {
        error "bit $bit has no net name"
    }
    return [dict get $names $bit]
}

proc main {json_file spice_file out_file} {
    set handle [open $json_file]
    set design [json::json2dict [read $handle]]
    close $handle
    set kit [kit_ports $spice_file]
    set module [dict get $design modules sliph_ctrl]
    puts "ctrl_netlist: reading [dict size [dict get $module cells]] cells"

    # Name every bit, ports first and then public nets
    set names [dict create]
    set ports {}
    dict for {port info} [dict get $module ports] {
        set bits [dict get $info bits]
        set width [llength $bits]
        for {set index 0} {$index < $width} {incr index} {
            set name [expr {$width > 1 ? "$port$index" : $port}]
            dict set names [lindex $bits $index] $name
            lappend ports $name
        }
    }
    dict for {net info} [dict get $module netnames] {
        set bits [dict get $info bits]
        set width [llength $bits]
        for {set index 0} {$index < $width} {incr index} {
            set bit [lindex $bits $index]
            if {![dict exists $names $bit]} {
                regsub -all {[^A-Za-z0-9_]} $net _ clean
                dict set names $bit [expr {$width > 1 ? "n_${clean}_$index" : "n_$clean"}]
            }
        }
    }

    # Write one instance a cell
    set lines [list "* sliph_ctrl mapped onto sky130_fd_sc_hd" \
        "* Written by scripts/ctrl_netlist.tcl from the Yosys netlist; do not edit" \
        ".subckt sliph_ctrl [join $ports] VDD VSS"]
    set supplies {VPWR VDD VPB VDD VGND VSS VNB VSS}
    set count 0
    dict for {instance info} [dict get $module cells] {
        set type [dict get $info type]
        if {![dict exists $kit $type]} {
            error "cell $type of $instance is not in the kit netlist"
        }
        set connections [dict get $info connections]
        set nodes {}
        foreach pin [dict get $kit $type] {
            if {[dict exists $supplies $pin]} {
                lappend nodes [dict get $supplies $pin]
            } elseif {[dict exists $connections $pin] && [llength [dict get $connections $pin]] > 0} {
                lappend nodes [bit_name $names [lindex [dict get $connections $pin] 0]]
            } else {
                error "pin $pin of $instance ($type) is not connected"
            }
        }
        lappend lines "Xcell[incr count] [join $nodes] $type"
    }
    lappend lines ".ends sliph_ctrl"

    # Every port must reach a cell pin
    # Two ports on one net would leave the second one open in SPICE.
    set body [join [lrange $lines 3 end] " "]
    foreach port $ports {
        if {![regexp "\\m$port\\M" $body]} {
            error "port $port reaches no cell pin"
        }
    }

    set handle [open $out_file w]
    puts $handle [join $lines "\n"]
    close $handle
    puts "ctrl_netlist: wrote $out_file"
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh ctrl_netlist.tcl NETLIST.json KIT.spice OUT.spice"
    exit 2
}
if {[catch {main {*}$argv} message]} {
    puts stderr "ctrl_netlist: $message"
    exit 1
}
