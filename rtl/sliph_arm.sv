// ZCD arming latch

// Set while the comparator output is low during a flip, cleared outside flips.
// A comparator already past its trip point when the flip starts would otherwise
// never give an edge. The kit's resettable latch is named here because a
// synthesised latch whose data and enable both follow the flip races at flip
// entry and can arm itself.
module sliph_arm (
    input  logic clear_n,
    input  logic crossing,
    output logic armed
);
    logic open_gate;

    // The data is the clear itself, high whenever the reset is released
    sky130_fd_sc_hd__inv_1 invert (.A(crossing), .Y(open_gate));
    sky130_fd_sc_hd__dlrtp_1 latch (.D(clear_n), .GATE(open_gate), .RESET_B(clear_n), .Q(armed));
endmodule
