# Controller event-driven view writer

package require json

# Read the controller's ports in netlist order
proc controller_ports {json_file} {
    set handle [open $json_file]
    set design [json::json2dict [read $handle]]
    close $handle
    set inputs {}
    set outputs {}
    dict for {port info} [dict get $design modules sliph_ctrl ports] {
        set width [llength [dict get $info bits]]
        for {set index 0} {$index < $width} {incr index} {
            set pin [expr {$width > 1 ? [list $port $index] : [list $port]}]
            switch -- [dict get $info direction] {
                input  { lappend inputs $pin }
                output { lappend outputs $pin }
                default { error "port $port is [dict get $info direction]: the view takes inputs and outputs only" }
            }
        }
    }
    if {![llength $inputs] || ![llength $outputs]} {
        error "the controller has no inputs or no outputs"
    }
    return [list $inputs $outputs]
}

# SPICE node name of a pin, as the transistor netlist spells it
proc node_name {pin} {
    return [join $pin ""]
}

# Write the Icarus wrapper with one input and one output vector
# The first node of a d_cosim vector is its most significant bit, so the wrapper
# numbers the pins from the top down.
proc write_wrapper {inputs outputs file} {
    set in_top [expr {[llength $inputs] - 1}]
    set out_top [expr {[llength $outputs] - 1}]
    set lines [list "// sliph_ctrl inside ngspice's d_cosim" \
        "// Written by scripts/ctrl_cosim.tcl from the Yosys netlist; do not edit" \
        "`timescale 1ns/1ps" \
        "module sliph_ctrl_cosim (input wire \[$in_top:0\] inputs, output wire \[$out_top:0\] outputs);"]
    set connections {}
    set assigns {}
    set buses [dict create]
    foreach pin $inputs bit [lreverse [lsearch -all $inputs *]] {
        lappend connections "        .[lindex $pin 0](inputs\[$bit\])"
    }
    foreach pin $outputs bit [lreverse [lsearch -all $outputs *]] {
        lassign $pin port index
        if {$index eq ""} {
            lappend connections "        .$port\(outputs\[$bit\])"
        } else {
            dict set buses $port $index
            lappend assigns "    assign outputs\[$bit\] = $port\[$index\];"
        }
    }

    # Bits come in rising order, so the last one seen is a bus's top
    dict for {bus top} $buses {
        lappend lines "    wire \[$top:0\] $bus;"
        lappend connections "        .$bus\($bus\)"
    }
    lappend lines "    sliph_ctrl core (" [join $connections ",\n"] "    );" {*}$assigns "endmodule"
    set handle [open $file w]
    puts $handle [join $lines "\n"]
    close $handle
}

# Write the SPICE view with bridges at the pins
# Inputs switch at half the logic supply. Outputs drive the logic supply with the
# 0.3 ns edges of a kit cell behind the output resistance of a small cell.
proc write_view {inputs outputs vvp file} {
    set in_nodes [lmap pin $inputs {node_name $pin}]
    set out_nodes [lmap pin $outputs {node_name $pin}]
    set lines [list "* sliph_ctrl event-driven view" \
        "* Written by scripts/ctrl_cosim.tcl from the Yosys netlist; do not edit" \
        ".subckt sliph_ctrl_view [join [concat $in_nodes $out_nodes]] VDD VSS"]
    lappend lines "" "* Input bridges" \
        ".model ctrl_in adc_bridge in_low = {vlogic / 2} in_high = {vlogic / 2} rise_delay = 1e-12 fall_delay = 1e-12"
    foreach node $in_nodes {
        lappend lines "ain_$node \[%vd($node VSS)\] \[${node}_d\] ctrl_in"
    }
    lappend lines "" "* Controller" \
        ".model ctrl_logic d_cosim simulation = \"ivlng\" sim_args = \[\"$vvp\"\]" \
        "acore \[[join [lmap node $in_nodes {string cat $node _d}]]\] \[[join [lmap node $out_nodes {string cat $node _d}]]\] ctrl_logic"
    lappend lines "" "* Output bridges" \
        ".model ctrl_out dac_bridge out_low = 0 out_high = {vlogic} out_undef = {vlogic / 2} t_rise = 0.3n t_fall = 0.3n"
    foreach node $out_nodes {
        lappend lines "aout_$node \[${node}_d\] \[${node}_ideal\] ctrl_out" \
            "rout_$node ${node}_ideal $node 1k"
    }
    lappend lines ".ends sliph_ctrl_view"
    set handle [open $file w]
    puts $handle [join $lines "\n"]
    close $handle
}

# Write the transistor view, the same subcircuit around the kit's cells
proc write_cells {inputs outputs file} {
    set nodes [lmap pin [concat $inputs $outputs] {node_name $pin}]
    set lines [list "* sliph_ctrl transistor view" \
        "* Written by scripts/ctrl_cosim.tcl from the Yosys netlist; do not edit" \
        ".subckt sliph_ctrl_view [join $nodes] VDD VSS" \
        "xcells [join $nodes] VDD VSS sliph_ctrl" \
        ".ends sliph_ctrl_view"]
    set handle [open $file w]
    puts $handle [join $lines "\n"]
    close $handle
}

proc main {json_file folder vvp} {
    lassign [controller_ports $json_file] inputs outputs
    puts "ctrl_cosim: [llength $inputs] inputs, [llength $outputs] outputs"
    write_wrapper $inputs $outputs [file join $folder sliph_ctrl_cosim.v]
    write_view $inputs $outputs $vvp [file join $folder sliph_ctrl_event.spice]
    write_cells $inputs $outputs [file join $folder sliph_ctrl_cells.spice]
    puts "ctrl_cosim: wrote the wrapper and both views in $folder"
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh ctrl_cosim.tcl NETLIST.json FOLDER VVP_PATH"
    exit 2
}
if {[catch {main {*}$argv} message]} {
    puts stderr "ctrl_cosim: $message"
    exit 1
}
