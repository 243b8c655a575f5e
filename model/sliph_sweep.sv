// Energy per cycle against conversion level and frequency

module sliph_sweep;

    localparam integer LEVELS = 9;
    localparam integer FREQUENCIES = 7;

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
    real sweep_frequency;
    real sweep_level;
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

    real energies [LEVELS][FREQUENCIES];
    real powers [LEVELS][FREQUENCIES];
    real peaks [LEVELS][FREQUENCIES];
    bit converting [LEVELS][FREQUENCIES];
    bit skipping [LEVELS][FREQUENCIES];
    integer failures = 0;
    integer i;
    integer j;
    string file;
    string row;
    bit ok;

    sliph_parameters parameters (.cp(cp), .ip(ip), .rp(rp), .rload(rload), .frequency(frequency), .vbat(vbat),
        .level_ratio(level_ratio), .flip_efficiency(flip_efficiency), .convert_efficiency(convert_efficiency),
        .end_drop(end_drop), .quiescent(quiescent), .lag(lag));

    sliph_harvest harvest (.cp(cp), .ip(ip), .rp(rp), .rload(rload), .frequency(sweep_frequency), .vbat(vbat),
        .level_ratio(sweep_level), .flip_efficiency(flip_efficiency), .convert_efficiency(convert_efficiency),
        .end_drop(end_drop), .quiescent(quiescent), .lag(lag), .evaluate(evaluate),
        .detect_level(detect_level), .peak_level(peak_level), .end_level(end_level), .start_level(start_level),
        .flip_phase(flip_phase), .from_cp(from_cp), .energy(energy), .power(power), .converts(converts),
        .valid(valid), .half_cycles(half_cycles), .period(period));

    // Print one table, a row for each level
    // A trailing dash marks a point where the peak stays below the conversion level,
    // and a star one where CP converts in some half cycles only.
    task automatic print_table(input string title, input integer which);
        real value;

        $display("");
        $display("%s", title);
        row = "level / Hz";
        for (j = 0; j < FREQUENCIES; j = j + 1)
            row = {row, $sformatf("%9.0f", 100.0 + 50.0 * j)};
        $display("%s", row);
        for (i = 0; i < LEVELS; i = i + 1) begin
            row = $sformatf("%-10.2f", 1.0 + 0.05 * i);
            for (j = 0; j < FREQUENCIES; j = j + 1) begin
                value = which == 0 ? energies[i][j] : which == 1 ? powers[i][j] : peaks[i][j];
                row = {row, $sformatf("%8.2f%s", value, !converting[i][j] ? "-" : skipping[i][j] ? "*" : " ")};
            end
            $display("%s", row);
        end
    endtask

    initial begin
        // Read the parameter file
        if (!$value$plusargs("params=%s", file))
            $fatal(1, "sliph_sweep: error: no parameter file (+params=FILE)");
        $display("sliph_sweep: reading %s", file);
        parameters.load(file, ok);
        if (!ok)
            $fatal(1, "sliph_sweep: error: %s refused", file);

        // Solve every point of the grid
        for (i = 0; i < LEVELS; i = i + 1) begin
            $display("sliph_sweep: level %0.2f of VBAT", 1.0 + 0.05 * i);
            for (j = 0; j < FREQUENCIES; j = j + 1) begin
                sweep_level = 1.0 + 0.05 * i;
                sweep_frequency = 100.0 + 50.0 * j;
                evaluate = 1'b0;
                #1 evaluate = 1'b1;
                #1;
                if (valid !== 1'b1 || (converts !== 1'b0 && converts !== 1'b1)) begin
                    failures = failures + 1;
                    $display("sliph_sweep: error: no valid steady state at level %0.2f, %0.0f Hz",
                        sweep_level, sweep_frequency);
                end
                energies[i][j] = energy * 1e9;
                powers[i][j] = power * 1e6;
                peaks[i][j] = detect_level;
                converting[i][j] = converts;
                skipping[i][j] = period > 1;
            end
        end

        print_table("Net energy into the battery per vibration cycle (nJ)", 0);
        print_table("Net power into the battery (uW)", 1);
        print_table("CP voltage when the peak is detected (V)", 2);
        if (failures != 0)
            $fatal(1, "sliph_sweep: error: %0d points without a steady state", failures);
        $finish;
    end

endmodule
