// Energy per cycle at one parameter set

module sliph_model;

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
    integer period;
    logic evaluate = 1'b0;
    string file;
    bit ok;

    sliph_parameters parameters (.cp(cp), .ip(ip), .rp(rp), .rload(rload), .frequency(frequency), .vbat(vbat),
        .level_ratio(level_ratio), .flip_efficiency(flip_efficiency), .convert_efficiency(convert_efficiency),
        .end_drop(end_drop), .quiescent(quiescent), .lag(lag));

    sliph_harvest harvest (.cp(cp), .ip(ip), .rp(rp), .rload(rload), .frequency(frequency), .vbat(vbat),
        .level_ratio(level_ratio), .flip_efficiency(flip_efficiency), .convert_efficiency(convert_efficiency),
        .end_drop(end_drop), .quiescent(quiescent), .lag(lag), .evaluate(evaluate),
        .detect_level(detect_level), .peak_level(peak_level), .end_level(end_level), .start_level(start_level),
        .flip_phase(flip_phase), .from_cp(from_cp), .energy(energy), .power(power), .converts(converts),
        .valid(valid), .half_cycles(half_cycles), .period(period));

    initial begin
        // Read the parameter file
        if (!$value$plusargs("params=%s", file))
            $fatal(1, "sliph_model: error: no parameter file (+params=FILE)");
        $display("sliph_model: reading %s", file);
        parameters.load(file, ok);
        if (!ok)
            $fatal(1, "sliph_model: error: %s refused", file);

        // Solve the steady state
        #1 evaluate = 1'b1;
        #1;
        if (valid !== 1'b1 || (converts !== 1'b0 && converts !== 1'b1))
            $fatal(1, "sliph_model: error: no valid steady state");
        $display("sliph_model: steady state after %0d half cycles", half_cycles);

        // Print the figures
        $display("detect_v = %0.6g", detect_level);
        $display("peak_v = %0.6g", peak_level);
        $display("end_v = %0.6g", end_level);
        $display("start_v = %0.6g", start_level);
        $display("flip_phase_deg = %0.6g", flip_phase * 180.0 / 3.14159265358979323846);
        $display("converts = %0d", converts);
        $display("repeat_half_cycles = %0d", period);
        $display("from_cp_nj = %0.6g", from_cp * 1e9);
        $display("energy_nj = %0.6g", energy * 1e9);
        $display("power_uw = %0.6g", power * 1e6);
        $finish;
    end

endmodule
