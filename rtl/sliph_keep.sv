// SFLIP N-side hold latch

// Set while its condition holds and cleared only by the clear input. The kit's
// resettable latch is named here for the same reason as in the ZCD arming latch.
module sliph_keep (
    input  logic enable_n,
    input  logic set,
    input  logic clear_n,
    output logic kept
);
    sky130_fd_sc_hd__dlrtp_1 latch (.D(enable_n), .GATE(set), .RESET_B(clear_n), .Q(kept));
endmodule
