// Controller delay cells

// Dead-time delay of two kit delay gates, about 1.2 ns at typical. The cells are named here because
// synthesis would remove a delay written as logic.
module sliph_delay (
    input  logic a,
    output logic x
);
    logic middle;

    sky130_fd_sc_hd__dlygate4sd3_1 first  (.A(a), .X(middle));
    sky130_fd_sc_hd__dlygate4sd3_1 second (.A(middle), .X(x));
endmodule

// Clock pulse stretcher

// The output rises with the input and falls one delay gate after it.
module sliph_pulse_stretch (
    input  logic a,
    output logic x
);
    logic late;

    sky130_fd_sc_hd__dlygate4sd3_1 hold (.A(a), .X(late));
    sky130_fd_sc_hd__or2_1 merge (.A(a), .B(late), .X(x));
endmodule
