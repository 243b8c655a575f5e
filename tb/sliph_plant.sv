// Harvester view for the controller bench

`timescale 1ns/1ps

module sliph_plant (
    input  logic mode_trigger,
    input  logic pulse_trigger,
    input  logic flip_on,
    input  logic shp,
    input  logic shn,
    input  logic sls,
    input  logic sdmp,
    input  logic armp,
    input  logic armn,
    input  logic enzp,
    input  logic enzn,
    input  logic fast,
    input  logic ton,
    input  logic tflip,
    input  logic lxf_watch,
    output logic mode_clock,
    output logic pulse_clock,
    output logic pkp,
    output logic pkn,
    output logic zcp,
    output logic zcn,
    output logic above,
    output logic ton_done,
    output logic toff_done,
    output logic tflip_done,
    output logic lxb_high,
    output logic lxf_free
);

    localparam real PI = 3.14159265358979323846;

    // Coils and the buck's peak current
    localparam real LF = 47e-6;
    localparam real LB = 47e-6;
    localparam real PULSE_PEAK = 4e-3;

    // Timers at tt, from the vot bench and the floor that caps the on-time
    localparam real ON_TIME_MAX = 1.26e-6;
    localparam real OFF_TIME = 24e-9;
    localparam real FLIP_TIMEOUT = 3.19e-6;

    // Detectors, clamps and senses
    localparam real BLANKING = 0.7e-3;
    localparam real LXB_CLAMP_DROP = 0.4;
    localparam real LXF_CLAMP_DROP = 0.5;
    localparam real LXB_RING = 5e-9;
    localparam real SENSE_CONFIRM = 30e-9;
    localparam real EARLY_HIGH = 50e-9;
    localparam real CHARGE_STEP = 1e-6;

    // Places where the level detector output falls in the convert phase
    localparam integer FALL_ON_TIME = 0;
    localparam integer FALL_OFF_TIME = 1;
    localparam integer FALL_TAIL = 2;
    localparam integer FALL_NEXT_PULSE = 3;

    // Model parameters and steady state
    real cp;
    real ip;
    real rp;
    real rload;
    real frequency;
    real vbat;
    real level_ratio;
    real flip_efficiency;
    real convert_efficiency;
    real end_drop;
    real quiescent;
    real lag;
    real detect_level;
    real peak_level;
    real end_level;
    real start_level;
    real flip_phase;
    real from_cp;
    real energy;
    real power;
    logic converts;
    logic valid;
    integer half_cycles;
    logic evaluate = 1'b0;
    logic ready = 1'b0;

    sliph_parameters parameters (.cp(cp), .ip(ip), .rp(rp), .rload(rload), .frequency(frequency), .vbat(vbat),
        .level_ratio(level_ratio), .flip_efficiency(flip_efficiency), .convert_efficiency(convert_efficiency),
        .end_drop(end_drop), .quiescent(quiescent), .lag(lag));

    sliph_harvest harvest (.cp(cp), .ip(ip), .rp(rp), .rload(rload), .frequency(frequency), .vbat(vbat),
        .level_ratio(level_ratio), .flip_efficiency(flip_efficiency), .convert_efficiency(convert_efficiency),
        .end_drop(end_drop), .quiescent(quiescent), .lag(lag), .evaluate(evaluate),
        .detect_level(detect_level), .peak_level(peak_level), .end_level(end_level), .start_level(start_level),
        .flip_phase(flip_phase), .from_cp(from_cp), .energy(energy), .power(power), .converts(converts),
        .valid(valid), .half_cycles(half_cycles));

    real omega;
    real level;
    real half_resonance;
    real lag_time;

    // Bench controls, set by the testbench before each phase
    logic zcd_lost = 1'b0;
    logic zcd_early = 1'b0;
    integer fall_where = FALL_ON_TIME;
    integer fall_offset = 0;

    // CP state
    // CP holds P minus N. Between discrete changes it follows the source from
    // the last anchor, as in Equation (3.2) of the model.
    real anchor_time = 0.0;
    real anchor_level = 0.0;
    logic pulse_running = 1'b0;
    real pulse_start;
    real pulse_vin;
    real pulse_sign;
    logic flipping = 1'b0;
    real flip_start;
    real flip_from;

    // Coil states and figures for the testbench
    logic lb_flowing = 1'b0;
    logic lf_tail = 1'b0;
    logic tail_pending = 1'b0;
    real lb_peak;
    real high_side_open;
    real on_time;
    integer hazards = 0;
    integer pulse_index = 0;
    integer crossing_pulse = 0;
    logic crossing_seen = 1'b0;
    logic peak_above;
    real peak_voltage;
    real flip_end_voltage;
    real flip_length;

    // Clock hold and pulse former
    assign #(0.5, 90) mode_clock = mode_trigger;
    assign #(0.5, 3) pulse_clock = pulse_trigger;

    // LXF sense, confirmed before it reports
    assign #(SENSE_CONFIRM * 1e9) lxf_free = lxf_watch & ~flip_on & ~lf_tail;

    function automatic real now_s();
        return $realtime * 1e-9;
    endfunction

    // Report a physical fault of the switch sequence
    task automatic hazard(input string what);
        hazards++;
        $display("FAIL at %t: %s", $realtime, what);
    endtask

    // Flip waveform, a half resonance that loses a fixed voltage
    // The extreme at each half resonance period is the flip efficiency times the
    // start, and a flip held past it rings back with the same loss.
    function automatic real flip_wave(input real elapsed, input real from);
        real x;
        x = elapsed / half_resonance;
        if (x > 1.0) begin
            from = -flip_efficiency * from;
            x = x - 1.0;
        end
        return from * (0.5 * (1.0 - flip_efficiency) + 0.5 * (1.0 + flip_efficiency) * $cos(PI * x));
    endfunction

    function automatic real flip_current(input real elapsed, input real from);
        real x;
        x = elapsed / half_resonance;
        if (x > 1.0) begin
            from = -flip_efficiency * from;
            x = x - 1.0;
        end
        return cp * from * 0.5 * (1.0 + flip_efficiency) * PI / half_resonance * $sin(PI * x);
    endfunction

    // CP voltage drawn by the high side after it has been on for elapsed
    function automatic real pulse_drop(input real elapsed);
        return (pulse_vin - vbat) * elapsed * elapsed / (2.0 * LB * cp);
    endfunction

    // CP voltage now
    function automatic real cp_voltage();
        real t;
        real v;
        t = now_s();
        if (flipping)
            return flip_wave(t - flip_start, flip_from);
        v = harvest.level_at(omega * t, omega * anchor_time, anchor_level);
        if (pulse_running)
            v = v - pulse_sign * pulse_drop(t - pulse_start);
        return v;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic anchor(input real v);
        anchor_time = now_s();
        anchor_level = v;
    endtask

    // On-time as the generator sets it, inversely proportional to Vin - VBAT
    function automatic real on_time_for(input real vin);
        if (vin - vbat <= LB * PULSE_PEAK / ON_TIME_MAX)
            return ON_TIME_MAX;
        return LB * PULSE_PEAK / (vin - vbat);
    endfunction

    // Load the model and its steady state
    initial begin : load
        string file;
        bit ok;
        if (!$value$plusargs("params=%s", file))
            $fatal(1, "sliph_plant: error: no parameter file (+params=FILE)");
        parameters.load(file, ok);
        if (!ok)
            $fatal(1, "sliph_plant: error: %s refused", file);
        #0.001 evaluate = 1'b1;
        #0.001;
        if (valid !== 1'b1)
            $fatal(1, "sliph_plant: error: the model has no steady state for %s", file);
        omega = 2.0 * PI * frequency;
        level = level_ratio * vbat;
        half_resonance = PI * $sqrt(LF * cp);
        lag_time = lag / (2.0 * frequency);
        $display("sliph_plant: %s, conversion level %0.4f V, flip %0.1f ns, model steady state %0.4f V to %0.4f V",
                 file, level, half_resonance * 1e9, detect_level, end_level);
        ready = 1'b1;
    end

    // Peak detectors
    // Each is blanked after it is armed, then tracks the highest voltage of its
    // terminal and fires one lag after it, as the model places the detection.
    logic [1:0] arm;
    logic [1:0] fired = 2'b00;
    real highest [2];
    real highest_time [2];
    real blank_end [2];

    assign arm = {armn, armp};
    always @(posedge armp) blank_end[0] = now_s() + BLANKING;
    always @(posedge armn) blank_end[1] = now_s() + BLANKING;
    always @(negedge armp) begin
        fired[0] = 1'b0;
        #1 pkp = 1'b0;
    end
    always @(negedge armn) begin
        fired[1] = 1'b0;
        #1 pkn = 1'b0;
    end

    // Step the level detector and the peak trackers
    always begin : charge_step
        real v;
        real terminal;
        integer side;
        #(CHARGE_STEP * 1e9);
        if (ready && !flipping && !pulse_running) begin
            v = cp_voltage();
            if (!fast)
                above = magnitude(v) > level;
            for (side = 0; side < 2; side++) begin
                terminal = side == 0 ? v : -v;
                if (terminal < 0.0)
                    terminal = 0.0;
                if (arm[side] !== 1'b1 || fired[side] || now_s() < blank_end[side]) begin
                    highest[side] = -1.0;
                end else if (terminal > highest[side]) begin
                    highest[side] = terminal;
                    highest_time[side] = now_s();
                end else if (now_s() - highest_time[side] >= lag_time) begin
                    fired[side] = 1'b1;
                    peak_voltage = terminal;
                    peak_above = above;
                    if (zcd_early) begin
                        if (side == 0) zcp = 1'b1; else zcn = 1'b1;
                    end
                    #1;
                    if (side == 0) pkp = 1'b1; else pkn = 1'b1;
                end
            end
        end
    end

    // Flip through LF
    always @(posedge flip_on) begin
        if (lb_flowing)
            hazard("a flip starts while LB carries current");
        flip_from = cp_voltage();
        flip_start = now_s();
        flipping = 1'b1;
    end

    always @(negedge flip_on) begin : flip_end
        real current;
        if (flipping) begin
            flip_length = now_s() - flip_start;
            flip_end_voltage = flip_wave(flip_length, flip_from);
            current = flip_current(flip_length, flip_from);
            flipping = 1'b0;
            anchor(flip_end_voltage);

            // A flip held past its current zero leaves the reversed current in LF,
            // which the LXF clamp and the body diodes carry to ground.
            if (flip_length > half_resonance * 1.01) begin
                lf_tail = 1'b1;
                #(LF * magnitude(current) / LXF_CLAMP_DROP * 1e9);
                lf_tail = 1'b0;
            end
        end
    end

    // Zero-crossing detectors
    // An early output is already high at the peak, before the flip that
    // follows starts, and falls once the enabled comparator settles. A lost
    // crossing gives no edge, so only the timeout ends the flip.
    always @(posedge enzp or posedge enzn) begin : zcd
        if (zcd_early) begin
            #(EARLY_HIGH * 1e9);
            zcp = 1'b0;
            zcn = 1'b0;
            #(half_resonance * 1e9 - EARLY_HIGH * 1e9);
        end else begin
            #(half_resonance * 1e9);
        end
        if (!zcd_lost) begin
            if (enzp) zcp = 1'b1;
            if (enzn) zcn = 1'b1;
        end
    end
    always @(negedge enzp) #1 zcp = 1'b0;
    always @(negedge enzn) #1 zcn = 1'b0;

    // Flip timeout
    always @(posedge tflip) begin
        #(FLIP_TIMEOUT * 1e9);
        if (tflip) tflip_done = 1'b1;
    end
    always @(negedge tflip) #2 tflip_done = 1'b0;

    // Buck pulse on-time
    always @(posedge shp or posedge shn) begin
        if (lb_flowing)
            hazard("a high side closes while LB still carries the last tail");
        if (!fast)
            hazard("a high side closes outside a convert phase");
        pulse_vin = magnitude(cp_voltage());
        pulse_sign = shp ? 1.0 : -1.0;
        anchor(cp_voltage());
        pulse_start = now_s();
        pulse_running = 1'b1;
        lb_flowing = 1'b1;
        pulse_index++;
        fork
            level_fall();
        join_none
        #1 lxb_high = 1'b1;
    end

    always @(posedge ton) begin
        on_time = on_time_for(magnitude(cp_voltage()));
        #(on_time * 1e9);
        if (ton) ton_done = 1'b1;
    end
    always @(negedge ton) #2 ton_done = 1'b0;

    // High side opens, the current falls through SLS and then the LXB clamp
    always @(negedge shp or negedge shn) begin
        real elapsed;
        if (pulse_running && !shp && !shn) begin
            tail_pending = 1'b1;
            elapsed = now_s() - pulse_start;
            lb_peak = (pulse_vin - vbat) * elapsed / LB;
            anchor(cp_voltage());
            pulse_running = 1'b0;
            high_side_open = now_s();
            #0.5 lxb_high = 1'b0;
        end
    end

    always @(posedge sls) begin
        #(OFF_TIME * 1e9);
        if (sls) toff_done = 1'b1;
    end

    always @(negedge sls) #2 toff_done = 1'b0;

    always @(negedge sls) begin : tail
        real current;
        real tail_time;
        if (!tail_pending)
            disable tail;
        tail_pending = 1'b0;
        current = lb_peak - vbat * (now_s() - high_side_open) / LB;
        if (current <= 0.0) begin
            hazard("SLS stays closed past the LB current zero");
            tail_time = 0.0;
        end else begin
            tail_time = LB * current / (vbat + LXB_CLAMP_DROP);
        end
        #(tail_time * 1e9);
        lb_flowing = 1'b0;
        #(LXB_RING * 1e9);
        if (!shp && !shn && !sls) lxb_high = 1'b1;
    end

    always @(posedge sdmp) begin
        if (lb_flowing)
            hazard("SDMP closes while LB carries current");
    end

    // Level detector in the convert phase
    // CP crosses the conversion level inside an on-time, and the testbench
    // picks where the detector output falls after it, as a detector delay
    // would place it. The fall is kept 3 ns clear of the off-time command,
    // because the mapped level latch closes a few tenths of a ns after it.
    task automatic level_fall();
        real vin;
        real crossing;
        real length;
        if (fast && above && !crossing_seen) begin
            vin = pulse_vin;
            length = on_time_for(vin);
            if (vin <= level)
                crossing = 0.0;
            else
                crossing = $sqrt(2.0 * LB * cp * (vin - level) / (vin - vbat));
            if (crossing < length) begin
                crossing_seen = 1'b1;
                crossing_pulse = pulse_index;
                case (fall_where)
                    FALL_ON_TIME: begin
                        if (crossing > length - 3e-9)
                            crossing = length - 3e-9;
                        #(crossing * 1e9 + 0.5);
                    end
                    FALL_OFF_TIME: begin
                        @(posedge sls or negedge fast);
                        #(3 + fall_offset % 18);
                    end
                    FALL_TAIL: begin
                        @(negedge sls or negedge fast);
                        #(1 + fall_offset % 3);
                    end
                    default: begin
                        @(posedge shp or posedge shn or negedge fast);
                        #(3 + fall_offset % 100);
                    end
                endcase
                above = 1'b0;
            end
        end
    endtask

    always @(posedge fast) crossing_seen = 1'b0;

    initial begin
        pkp = 1'b0;
        pkn = 1'b0;
        zcp = 1'b0;
        zcn = 1'b0;
        above = 1'b0;
        ton_done = 1'b0;
        toff_done = 1'b0;
        tflip_done = 1'b0;
        lxb_high = 1'b1;
        highest[0] = -1.0;
        highest[1] = -1.0;
        blank_end[0] = 0.0;
        blank_end[1] = 0.0;
    end

endmodule
