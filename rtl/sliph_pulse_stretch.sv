// Controller pulse stretcher

// The output rises with the input and falls one delay gate after it.
module sliph_pulse_stretch (
    input  logic a,
    output logic x
);
    logic late;

    sky130_fd_sc_hd__dlygate4sd3_1 hold (.A(a), .X(late));
    sky130_fd_sc_hd__or2_1 merge (.A(a), .B(late), .X(x));
endmodule
