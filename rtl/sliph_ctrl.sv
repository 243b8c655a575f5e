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
    logic       peak, crossing, zero_armed, flip_end;
    logic       phase_off, stop, conv_end, pulse_on, pulse_off;
    logic       advance, pulse_step, pulse_clear_n;
    logic       pulse_clock;

    assign side    = mode[2];
    assign charge  = ~mode[0];
    assign convert = mode[0] & ~mode[1];
    assign flip    = mode[0] & mode[1];

    // Triggers of this side
    assign peak     = side ? pkn : pkp;
    assign crossing = side ? zcn : zcp;

    // Arm the ZCD once its output is seen low
    sliph_arm zero_arm (.clear_n(flip & reset_n), .crossing(crossing), .armed(zero_armed));

    assign flip_end = flip & ((zero_armed & crossing) | tflip_done);

    // Buck pulse sequence
    assign pulse_on  = convert & ~phase_off & ~stop;
    assign pulse_off = convert & phase_off;
    assign conv_end  = convert & stop & ~phase_off;

    assign pulse_step    = convert & ((~phase_off & ton_done) | (phase_off & toff_done));
    assign pulse_clear_n = reset_n & convert;

    // Stretch the pulse register clock
    // A trigger term drops as soon as the register it clocks changes, which would
    // cut the clock pulse to a few gate delays. A delay gate holds it high longer.
    sliph_pulse_stretch pulse_stretch (.a(pulse_step), .x(pulse_clock));

    // Decide at the end of every off-time whether to start another pulse
    always_ff @(posedge pulse_clock or negedge pulse_clear_n) begin
        if (!pulse_clear_n) begin
            phase_off <= 1'b0;
            stop      <= 1'b0;
        end else begin
            phase_off <= ~phase_off;
            stop      <= phase_off & ~above;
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

    always_ff @(posedge mode_clock or negedge reset_n) begin
        if (!reset_n)
            mode <= P_CHARGE;
        else if (charge)
            mode <= {side, ~above, 1'b1};
        else if (convert)
            mode <= {side, 2'b11};
        else
            mode <= {~side, 2'b00};
    end

    // Switch drives
    // Dead times come from the drivers, which close a switch several ns after its
    // command and open it at once. The SFLIP NMOS and the LXF-side PMOS half switch together.
    assign flip_on = reset_n & flip & ~flip_end;
    assign fpn   = reset_n & ((mode == P_FLIP) | (side & ~flip_end));
    assign clamp = reset_n & ((~side & ~mode[1]) | ((mode == N_FLIP) & flip_end));
    assign shp   = reset_n & ~side & pulse_on;
    assign shn   = reset_n & side & pulse_on;
    // The low side and the off-time timer share one drive
    assign sls   = reset_n & pulse_off;
    assign sdmp  = reset_n & ~pulse_on & ~pulse_off;

    // Detector and timer enables
    assign armp  = reset_n & (mode == P_CHARGE);
    assign armn  = reset_n & (mode == N_CHARGE);
    assign enzp  = reset_n & (mode == P_FLIP);
    assign enzn  = reset_n & (mode == N_FLIP);
    assign fast  = reset_n & convert;
    assign ton   = reset_n & pulse_on;
    assign tflip = reset_n & flip;
    assign state = mode;

endmodule
