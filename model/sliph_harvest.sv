// Harvested energy per vibration cycle

module sliph_harvest (
    input  real    cp,
    input  real    ip,
    input  real    rp,
    input  real    rload,
    input  real    frequency,
    input  real    vbat,
    input  real    level_ratio,
    input  real    flip_efficiency,
    input  real    convert_efficiency,
    input  real    end_drop,
    input  real    quiescent,
    input  real    lag,
    input  logic   evaluate,
    output real    detect_level,
    output real    peak_level,
    output real    end_level,
    output real    start_level,
    output real    flip_phase,
    output real    from_cp,
    output real    energy,
    output real    power,
    output logic   converts,
    output logic   valid,
    output integer half_cycles
);

    localparam real PI = 3.14159265358979323846;
    localparam integer MAX_HALF_CYCLES = 1000;
    localparam integer SEARCH_STEPS = 400;
    localparam integer BISECTIONS = 80;
    localparam real SETTLED = 1e-11;

    // Source terms of Equation (3.2)
    real a;
    real b;
    real wrc;

    // CP voltage at a source phase, charging from start_level at phase start
    function automatic real level_at(input real phase, input real start, input real start_level);
        return a * $sin(phase) + b * $cos(phase)
            + (start_level - a * $sin(start) - b * $cos(start)) * $exp(-(phase - start) / wrc);
    endfunction

    function automatic real slope_at(input real phase, input real start, input real start_level);
        return a * $cos(phase) - b * $sin(phase)
            - (start_level - a * $sin(start) - b * $cos(start)) * $exp(-(phase - start) / wrc) / wrc;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // NaN and infinity both fail
    function automatic bit finite(input real value);
        return (value - value) == 0.0;
    endfunction

    // Find the first maximum within one period after a flip
    // The slope is negative right after a flip that lands before the current zero, so
    // the first fall of the slope through zero is the peak and not the dip.
    task automatic find_peak(input real start, input real start_level, output real phase, output bit found);
        real step;
        real low;
        real high;
        real middle;
        integer i;

        step = 2.0 * PI / SEARCH_STEPS;
        found = 1'b0;
        phase = start;
        low = start;
        for (i = 1; i <= SEARCH_STEPS && !found; i = i + 1) begin
            high = start + i * step;
            if (slope_at(low, start, start_level) > 0.0 && slope_at(high, start, start_level) <= 0.0)
                found = 1'b1;
            else
                low = high;
        end
        if (!found)
            return;

        for (i = 0; i < BISECTIONS; i = i + 1) begin
            middle = 0.5 * (low + high);
            if (slope_at(middle, start, start_level) > 0.0)
                low = middle;
            else
                high = middle;
        end
        phase = 0.5 * (low + high);
    endtask

    always @(posedge evaluate) begin : steady_state
        real r;
        real level;
        real drop_level;
        real phase;
        real start;
        real frame_phase;
        real frame_start;
        real peak_phase;
        real detect_phase;
        real detected;
        real next_phase;
        real next_start;
        bit found;
        bit settled;

        valid = 1'b0;
        converts = 1'b0;
        half_cycles = 0;

        // Source with the terminal's DC load
        r = rp * rload / (rp + rload);
        wrc = 2.0 * PI * frequency * r * cp;
        a = ip * r / (1.0 + wrc * wrc);
        b = -wrc * a;

        // Conversion level and end level
        // A buck cannot take CP below the battery, so the end level stops at VBAT.
        level = level_ratio * vbat;
        drop_level = level - end_drop;
        if (drop_level < vbat)
            drop_level = vbat;

        // Iterate half cycles from a flip at the current zero until the flips repeat
        phase = 0.0;
        start = flip_efficiency * drop_level;
        settled = 1'b0;
        found = 1'b1;
        detected = 0.0;
        peak_phase = 0.0;
        frame_phase = 0.0;
        frame_start = start;
        while (!settled && found && half_cycles < MAX_HALF_CYCLES) begin
            half_cycles = half_cycles + 1;
            frame_phase = phase;
            frame_start = start;
            find_peak(phase, start, peak_phase, found);
            if (found) begin
                detect_phase = peak_phase + lag * PI;
                detected = level_at(detect_phase, phase, start);
                converts = detected > level;
                next_start = flip_efficiency * (converts ? drop_level : detected);
                next_phase = detect_phase - PI;
                settled = magnitude(next_start - start) < SETTLED && magnitude(next_phase - phase) < SETTLED;
                start = next_start;
                phase = next_phase;
            end
        end
        if (!found)
            $display("sliph_harvest: error: no peak within a period of the flip at %0.4g deg", phase * 180.0 / PI);
        else if (!settled)
            $display("sliph_harvest: error: flips not repeating after %0d half cycles", half_cycles);

        // Steady-state figures, two conversions a cycle
        detect_level = detected;
        peak_level = level_at(peak_phase, frame_phase, frame_start);
        end_level = converts ? drop_level : detected;
        start_level = frame_start;
        flip_phase = frame_phase;
        from_cp = converts ? cp * (detected * detected - drop_level * drop_level) : 0.0;
        energy = convert_efficiency * from_cp - quiescent / frequency;
        power = energy * frequency;
        valid = found && settled && finite(detect_level) && finite(peak_level) && finite(end_level)
            && finite(start_level) && finite(flip_phase) && finite(from_cp) && finite(energy) && finite(power);
    end

endmodule
