# SLIPH controller constraints

# Clock the mode register
# The clock hold stays high for at least 59.5 ns (fast corner, clock_hold bench). A
# trigger that comes during the hold raises the clock again 1.44 ns after it ends,
# the hold's rise delay, so two rising edges are at least 60.9 ns apart.
create_clock -name mode_clock -period 60 -waveform {0 58.6} [get_ports mode_clock]

# Clock the pulse register
# Two edges are one phase of a buck pulse apart. The shortest phase is the tail,
# 17.3 ns at tt (convert bench), and the fast corner's on-time generator runs up to
# 27% short. The former stays high for at least 1.76 ns (fast corner, pulse_hold
# bench).
create_clock -name pulse_clock -period 10 -waveform {0 1.7} [get_ports pulse_clock]

# Define the mode triggers as clocks
# A trigger stays high at least until the mode clock that it raises has risen. The
# peak detectors fire once a vibration period and are blanked for at least 0.5 ms
# after each flip, and the ZCD and the flip timeout end one flip, so none of them
# comes twice within 0.48 ms, a multiple of the mode clock period.
foreach trigger {pkp pkn zcp zcn tflip_done} {
    create_clock -name $trigger -period 480000 -waveform {0 1.4} [get_ports $trigger]
}

# Define the pulse triggers as clocks
# Each ends one phase of a buck pulse, and a pulse lasts at least its 130 ns
# on-time. A trigger stays high at least until the pulse clock has risen.
foreach trigger {ton_done toff_done lxb_high} {
    create_clock -name $trigger -period 120 -waveform {0 0.8} [get_ports $trigger]
}

# Derive the off-time clock
# phase_off rises on the first of three pulse clock edges and falls on the third.
set phase_off [get_pins -of_objects [get_nets phase_off] -filter "direction == output"]
create_generated_clock -name phase_off -source [get_ports pulse_clock] -edges {1 5 7} $phase_off

# Clock the latch gates through their gating logic
# The level latch closes as the peak of its side arrives in a charge mode, and as the
# off-time starts in a convert mode. The ZCD arming latch opens while the crossing of
# its side is low, and the N-side keep latch opens on a flip timeout. The first two
# gates invert their triggers, so their clocks are inverted. The tree builder
# stops at a second clock on one pin (CTS-0114), so the clocks of the other side and
# of the off-time are created once the tree is built.
set level_gate [get_pins level_latch/GATE]
set arm_gate [get_pins zero_arm.latch/GATE]
create_generated_clock -name level_pkp -combinational -invert -source [get_ports pkp] -master_clock pkp $level_gate
create_generated_clock -name arm_zcp -combinational -invert -source [get_ports zcp] -master_clock zcp $arm_gate
create_generated_clock -name keep_timeout -combinational -source [get_ports tflip_done] -master_clock tflip_done \
    [get_pins n_side_keep.latch/GATE]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    create_generated_clock -name level_pkn -combinational -invert -source [get_ports pkn] -master_clock pkn -add $level_gate
    create_generated_clock -name level_off -combinational -invert -source $phase_off -master_clock phase_off -add $level_gate
    create_generated_clock -name arm_zcn -combinational -invert -source [get_ports zcn] -master_clock zcn -add $arm_gate
}

# Time the asynchronous inputs from a virtual clock
# The reset, the supply monitor, the LXF release sense and the level comparator
# follow no trigger. The reset also opens the keep latch in N_CHARGE, which needs no
# timing because the latch's data is the static supply_ok.
set async_inputs [get_ports {reset_n supply_ok lxf_free above}]
create_clock -name async -period 60
set_input_delay 0 -clock async $async_inputs

# Derate cells and nets by 5% for on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Bound the crossings between triggers
# Triggers follow one another through the mode and pulse sequences, never on a
# common time base. A path from one trigger's logic to another's must settle within
# the capturing trigger's period, and has no hold check: the hold check of a gated
# trigger would flag the mode change that ends it, which is how every trigger ends.
set families {
    mode_clock {mode_clock}
    pulse_clock {pulse_clock phase_off level_off}
    pkp {pkp level_pkp}
    pkn {pkn level_pkn}
    zcp {zcp arm_zcp}
    zcn {zcn arm_zcn}
    tflip_done {tflip_done keep_timeout}
    ton_done {ton_done}
    toff_done {toff_done}
    lxb_high {lxb_high}
    async {async}
}
dict for {launch launch_clocks} $families {
    set launch_clocks [get_clocks -quiet $launch_clocks]
    dict for {capture capture_clocks} $families {
        set capture_clocks [get_clocks -quiet $capture_clocks]
        if {$launch eq $capture || "$launch $capture" eq "mode_clock tflip_done"} continue
        set period [get_property [get_clocks $capture] period]
        set_max_delay $period -ignore_clock_latency -from $launch_clocks -to $capture_clocks
        set_false_path -hold -from $launch_clocks -to $capture_clocks
    }
}

# Keep the gating check of the flip state on the timeout
# The one clock gating check that OpenSTA infers here is the flip state gating
# tflip_done, and a path delay exception would remove it from the report. It keeps
# its setup check against the mode clock period, far less than the 2.4 us from flip
# entry to the timeout, and loses its hold check as the crossings do. The mode clock
# that the timeout raises closes the masks after the timeout has passed them, so the
# data checks of the masks against the timeout have no setup check.
set_false_path -hold -from [get_clocks mode_clock] -to [get_clocks {tflip_done keep_timeout}]
set_false_path -setup -from [get_ports mode_clock] -to [get_clocks {tflip_done keep_timeout}]

# Drop the removal check of the mode register clear
# A rising mode clock releases the clear only while it is asserted, in a charge mode
# under reset, where both peak detectors are disarmed and no mode clock comes.
set_false_path -hold -from [get_clocks mode_clock] -to [get_pins -of_objects [get_nets mode_clear_n] -filter "direction == input"]

# Check that each mask closes before its decode changes
# While the mode clock is high it masks the mode decode from the mode trigger and the
# keep latch's gate, and the pulse clock masks the pulse decode from the pulse
# trigger. Each mask must close before the register outputs that it hides change, or
# the decode can glitch into the keep latch or a trigger.
# Return the cell and input pin of a net's one-input driver
proc single_input {net} {
    set driver [get_pins -quiet -of_objects $net -filter "direction == output"]
    if {[llength $driver] != 1} { return "" }
    set cell [get_cells -of_objects $driver]
    set inputs [get_pins -of_objects $cell -filter "direction == input"]
    if {[llength $inputs] != 1} { return "" }
    return [list $cell $inputs]
}

# Count the inverters from a pin back to a clock port, or return -1
proc clock_inversions {pin clock} {
    set inversions 0
    set net [get_nets -of_objects $pin]
    while {[get_full_name $net] ne $clock} {
        set stage [single_input $net]
        if {$stage eq ""} { return -1 }
        lassign $stage cell input
        if {[string match *inv* [get_property $cell ref_name]]} { incr inversions }
        set net [get_nets -of_objects $input]
    }
    return $inversions
}

# Find each mask gate behind the buffers on its output
foreach {net clock} {keep_set mode_clock mode_trigger mode_clock pulse_trigger pulse_clock} {
    set net [get_nets $net]
    while {[set stage [single_input $net]] ne ""} {
        set net [get_nets -of_objects [lindex $stage 1]]
    }
    set gate [get_cells -of_objects [get_pins -of_objects $net -filter "direction == output"]]
    set masks 0
    set decode {}
    foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
        set inversions [clock_inversions $pin $clock]
        if {$inversions >= 0} {
            set mask $pin
            set closing [expr {$inversions % 2 ? "-fall_to" : "-rise_to"}]
            incr masks
        } else {
            lappend decode $pin
        }
    }
    if {$masks != 1} { error "the gate that drives $net has $masks inputs from $clock" }
    foreach pin $decode {
        set_data_check -rise_from $pin $closing $mask -setup 0
        set_data_check -fall_from $pin $closing $mask -setup 0
    }
}

# Bound every output
# The blocks that the outputs drive sample nothing, so each output has a bound in
# place of an output delay: it settles within the 10 ns that the plan gives the
# control path of a pulse phase.
set_max_delay 10 -to [all_outputs]
