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
    output integer half_cycles,
    output integer period
);

    localparam real PI = 3.14159265358979323846;
    localparam integer MAX_HALF_CYCLES = 1000;
    localparam integer MAX_PERIOD = 16;
    localparam integer SEARCH_STEPS = 400;
    localparam integer BISECTIONS = 80;
    localparam real SETTLED = 1e-11;

    // Source terms of Equation (3.2)
    real a;
    real b;
    real wrc;

    // Latest half cycles, newest first: start state, levels reached and the decision
    real past_start [MAX_PERIOD];
    real past_phase [MAX_PERIOD];
    real past_detected [MAX_PERIOD];
    real past_peak [MAX_PERIOD];
    bit past_converts [MAX_PERIOD];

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
        real peak_phase;
        real detect_phase;
        real detected;
        real next_phase;
        real next_start;
        real orbit_from_cp;
        integer filled;
        integer highest;
        integer i;
        bit found;
        bit settled;
        bit converting;

        valid = 1'b0;
        converts = 1'b0;
        half_cycles = 0;
        period = 0;
        detect_level = 0.0;
        peak_level = 0.0;
        end_level = 0.0;
        start_level = 0.0;
        flip_phase = 0.0;
        from_cp = 0.0;
        energy = 0.0;
        power = 0.0;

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
        // A peak just below the conversion level can make CP skip a conversion, flip
        // from that peak and convert in the next half cycle, so the flips may repeat
        // only after several half cycles.
        phase = 0.0;
        start = flip_efficiency * drop_level;
        settled = 1'b0;
        found = 1'b1;
        filled = 0;
        while (!settled && found && half_cycles < MAX_HALF_CYCLES) begin
            half_cycles = half_cycles + 1;
            find_peak(phase, start, peak_phase, found);
            if (found) begin
                detect_phase = peak_phase + lag * PI;
                detected = level_at(detect_phase, phase, start);
                converting = detected > level;

                // Keep this half cycle
                for (i = MAX_PERIOD - 1; i > 0; i = i - 1) begin
                    past_start[i] = past_start[i - 1];
                    past_phase[i] = past_phase[i - 1];
                    past_detected[i] = past_detected[i - 1];
                    past_peak[i] = past_peak[i - 1];
                    past_converts[i] = past_converts[i - 1];
                end
                past_start[0] = start;
                past_phase[0] = phase;
                past_detected[0] = detected;
                past_peak[0] = level_at(peak_phase, phase, start);
                past_converts[0] = converting;
                if (filled < MAX_PERIOD)
                    filled = filled + 1;

                // Compare the next flip with the starts of the kept half cycles, shortest period first
                next_start = flip_efficiency * (converting ? drop_level : detected);
                next_phase = detect_phase - PI;
                for (i = 0; i < filled && !settled; i = i + 1)
                    if (magnitude(next_start - past_start[i]) < SETTLED && magnitude(next_phase - past_phase[i]) < SETTLED) begin
                        settled = 1'b1;
                        period = i + 1;
                    end
                start = next_start;
                phase = next_phase;
            end
        end
        if (!found)
            $display("sliph_harvest: error: no peak within a period of the flip at %0.4g deg", phase * 180.0 / PI);
        else if (!settled)
            $display("sliph_harvest: error: flips not repeating after %0d half cycles", half_cycles);
        else begin
            // Energy of the repeating half cycles, two of which make a vibration cycle
            highest = 0;
            orbit_from_cp = 0.0;
            for (i = 0; i < period; i = i + 1) begin
                if (past_detected[i] > past_detected[highest])
                    highest = i;
                if (past_converts[i]) begin
                    converts = 1'b1;
                    orbit_from_cp = orbit_from_cp + 0.5 * cp * (past_detected[i] * past_detected[i] - drop_level * drop_level);
                end
            end

            // Levels of the half cycle with the highest peak
            detect_level = past_detected[highest];
            peak_level = past_peak[highest];
            end_level = past_converts[highest] ? drop_level : past_detected[highest];
            start_level = past_start[highest];
            flip_phase = past_phase[highest];
            from_cp = 2.0 * orbit_from_cp / period;
            energy = convert_efficiency * from_cp - quiescent / frequency;
            power = energy * frequency;
            valid = finite(detect_level) && finite(peak_level) && finite(end_level) && finite(start_level)
                && finite(flip_phase) && finite(from_cp) && finite(energy) && finite(power);
        end
    end

endmodule
