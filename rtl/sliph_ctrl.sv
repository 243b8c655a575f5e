// SLIPH mode controller

module sliph_ctrl (
    input  logic       reset_n,
    input  logic       pkp,
    input  logic       pkn,
    input  logic       zcp,
    input  logic       zcn,
    input  logic       above,
    input  logic       ton_done,
    input  logic       toff_done,
    input  logic       tflip_done,
    input  logic       mode_clock,
    input  logic       lxb_high,
    input  logic       pulse_clock,
    input  logic       supply_ok,
    input  logic       lxf_free,
    output logic       mode_trigger,
    output logic       flip_on,
    output logic       fpn,
    output logic       shp,
    output logic       shn,
    output logic       sls,
    output logic       sdmp,
    output logic       clamp,
    output logic       armp,
    output logic       armn,
    output logic       enzp,
    output logic       enzn,
    output logic       fast,
    output logic       ton,
    output logic       tflip,
    output logic       pulse_trigger,
    output logic       lxb_clamp,
    output logic       lxf_watch,
    output logic       lxf_clamp,
    output logic [2:0] state
);

    // Bit 2 is the side, bit 1 flip, bit 0 leaves charge
    localparam logic [2:0] P_CHARGE  = 3'b000;
    localparam logic [2:0] P_CONVERT = 3'b001;
    localparam logic [2:0] P_FLIP    = 3'b011;
    localparam logic [2:0] N_CHARGE  = 3'b100;
    localparam logic [2:0] N_CONVERT = 3'b101;
    localparam logic [2:0] N_FLIP    = 3'b111;

    logic [2:0] mode;
    logic       side, charge, convert, flip;
    logic       peak, crossing, zero_armed, zero_end, flip_end;
    logic       keep_set, keep_clear_n, keep, mode_clear_n;
    logic       phase_off, tail, stop, conv_end, pulse_on, pulse_off;
    logic       advance, pulse_step, pulse_clear_n;
    logic       level, level_open;

    assign side    = mode[2];
    assign charge  = ~mode[0];
    assign convert = mode[0] & ~mode[1];
    assign flip    = mode[0] & mode[1];

    // Triggers of this side
    assign peak     = side ? pkn : pkp;
    assign crossing = side ? zcn : zcp;

    // Arm the ZCD once its output is seen low
    sliph_arm zero_arm (.clear_n(flip & supply_ok), .crossing(crossing), .armed(zero_armed));

    assign zero_end = flip & zero_armed & crossing;
    assign flip_end = zero_end | (flip & tflip_done);

    // Keep the N-side half on until LXF leaves its diode clamp
    // A timed-out N_FLIP has passed its current zero, and in N_CHARGE a reset can
    // come while the P_FLIP tail still flows, so in both cases the N-side half stays
    // on and the LXF-side body diode carries the current. The half opens, and SCL
    // closes, once the sense reports that the diode tail has ended.
    // The set term is masked while the mode clock is high, because every bit of
    // the mode changes between P_FLIP and N_CHARGE and the decode can glitch.
    assign keep_set     = ~mode_clock & side & ((flip & tflip_done & ~zero_end) | (charge & ~reset_n));
    assign keep_clear_n = supply_ok & ~lxf_free;
    sliph_keep n_side_keep (.enable_n(supply_ok), .set(keep_set), .clear_n(keep_clear_n), .kept(keep));

    // Latch the level detector
    // The latch closes as the off-time starts and as the peak arrives, so the
    // comparator output has the off-time, or the clock hold, to settle before the
    // pulse or mode register samples it.
    assign level_open = charge ? ~peak : (convert & ~phase_off);
    sky130_fd_sc_hd__dlxtp_1 level_latch (.D(above), .GATE(level_open), .Q(level));

    // Buck pulse sequence: on, off, then the diode tail
    // The first pulse waits for the mode clock hold, which gives SDMP time to open.
    // Each later pulse starts when LXB is sensed rising at the end of the tail.
    assign pulse_on  = convert & ~phase_off & ~stop & ~mode_clock;
    assign pulse_off = convert & phase_off & ~tail;
    assign conv_end  = convert & stop;

    assign pulse_step = convert & ((~phase_off & ~stop & ton_done) | (pulse_off & toff_done)
                                   | (tail & lxb_high));
    assign pulse_clear_n = supply_ok & convert;

    // Send the step through the analog pulse former
    // A step term drops as soon as the register it clocks changes. The former
    // holds the clock high for 1.7 to 4.6 ns, and the step is masked while the
    // clock is high, so a step inside the hold gives a fresh edge afterwards.
    assign pulse_trigger = pulse_step & ~pulse_clock;

    // Decide at the end of every tail whether to start another pulse
    always_ff @(posedge pulse_clock or negedge pulse_clear_n) begin
        if (!pulse_clear_n) begin
            phase_off <= 1'b0;
            tail      <= 1'b0;
            stop      <= 1'b0;
        end else begin
            phase_off <= ~tail;
            tail      <= phase_off & ~tail;
            stop      <= tail & ~(level & reset_n);
        end
    end

    // Mode register, clocked by the trigger its mode enables
    // The trigger leaves the controller and comes back as mode_clock through the
    // analog clock hold, which keeps it high for about 90 ns after the mode change
    // has cut it. Delay gates could only give a nanosecond or two. The trigger is
    // masked while the clock is high, so a trigger that comes within the hold (a
    // ZCD already past its trip point at flip entry) gives a fresh edge once the
    // hold ends instead of holding the clock high for ever.
    assign advance = (charge & peak) | conv_end | flip_end;
    assign mode_trigger = advance & ~mode_clock;

    // Reset clears the register at once only in a charge mode, and in N_CHARGE only
    // once the N-side half is kept. A flip or a convert under reset runs to its own
    // end, and a convert then returns to the charge mode of its side. The clear
    // waits for the clock hold to end, so a mode change never meets it halfway.
    assign mode_clear_n = supply_ok & (reset_n | mode_clock | ~charge | (side & ~keep));

    always_ff @(posedge mode_clock or negedge mode_clear_n) begin
        if (!mode_clear_n)
            mode <= P_CHARGE;
        else if (charge)
            mode <= {side, ~level, 1'b1};
        else if (convert)
            mode <= {side, reset_n, reset_n};
        else
            mode <= {~side, 2'b00};
    end

    // Switch drives
    // SLS closes through its driver's turn-on delay. SHP, SHN and SDMP close at
    // once, so the sequence above keeps them apart. The SFLIP NMOS and the LXF-side
    // PMOS half switch together. Reset leaves SDMP and SCL closed and opens no
    // switch that can carry coil current.
    assign flip_on = flip & ~flip_end;
    assign fpn   = (mode == P_FLIP) | (side & ~zero_end) | keep;
    assign clamp = (~side & ~mode[1] & ~keep) | ((mode == N_FLIP) & zero_end);
    assign shp   = ~side & pulse_on;
    assign shn   = side & pulse_on;
    // The low side and the off-time timer share one drive
    assign sls   = pulse_off;
    assign sdmp  = ~convert | stop;
    assign lxb_clamp = convert & phase_off;

    // Detector and timer enables
    assign armp  = reset_n & (mode == P_CHARGE);
    assign armn  = reset_n & (mode == N_CHARGE);
    assign enzp  = mode == P_FLIP;
    assign enzn  = mode == N_FLIP;
    assign fast  = convert;
    assign ton   = pulse_on;
    assign tflip = flip;
    assign lxf_watch = keep;

    // LXF catch clamp
    // LXF is pulled below ground by the LF current left at an N_FLIP crossing end
    // until SCL closes, by the reversed current after a P_FLIP timeout, and by the
    // ring after a normal P_FLIP tail. The clamp is enabled from every ending edge
    // through the mode clock hold, and through the N-side charge and convert modes.
    // LXF rests at the grounded P there, so the clamp then carries no current. The
    // peak term keeps a charge mode's own trigger from glitching it.
    assign lxf_clamp = flip_end | (charge & mode_clock & ~peak) | (side & ~mode[1]);
    assign state = mode;

endmodule
