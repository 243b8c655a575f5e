// Energy model self-check

module sliph_harvest_tb;

    localparam real PI = 3.14159265358979323846;
    localparam real TOLERANCE = 1e-9;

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

    integer checks = 0;
    integer failures = 0;
    real lossless_from_cp;
    real lossless_energy;
    real lossless_detect;
    real lossless_phase;
    bit ok;

    sliph_harvest harvest (.cp(cp), .ip(ip), .rp(rp), .rload(rload), .frequency(frequency), .vbat(vbat),
        .level_ratio(level_ratio), .flip_efficiency(flip_efficiency), .convert_efficiency(convert_efficiency),
        .end_drop(end_drop), .quiescent(quiescent), .lag(lag), .evaluate(evaluate),
        .detect_level(detect_level), .peak_level(peak_level), .end_level(end_level), .start_level(start_level),
        .flip_phase(flip_phase), .from_cp(from_cp), .energy(energy), .power(power), .converts(converts),
        .valid(valid), .half_cycles(half_cycles), .period(period));

    sliph_parameters parameters ();

    // Run the model on one parameter set, in the units of the parameter file
    task automatic run_case(input real cp_nf, input real ip_ua, input real rp_kohm, input real rload_mohm,
            input real frequency_hz, input real vbat_v, input real ratio, input real flip,
            input real convert_pct, input real drop_v, input real quiescent_uw, input real lag_pct);
        cp = cp_nf * 1e-9;
        ip = ip_ua * 1e-6;
        rp = rp_kohm * 1e3;
        rload = rload_mohm * 1e6;
        frequency = frequency_hz;
        vbat = vbat_v;
        level_ratio = ratio;
        flip_efficiency = flip;
        convert_efficiency = convert_pct * 1e-2;
        end_drop = drop_v;
        quiescent = quiescent_uw * 1e-6;
        lag = lag_pct * 1e-2;
        evaluate = 1'b0;
        #1 evaluate = 1'b1;
        #1;
    endtask

    // Compare one figure, failing on NaN or infinity
    task automatic expect_figure(input string name, input real got, input real want);
        checks = checks + 1;
        if ((got - got) != 0.0) begin
            failures = failures + 1;
            $display("sliph_harvest_tb: FAIL %s is %g, not a number", name, got);
        end
        else if ((got > want ? got - want : want - got) > TOLERANCE * (want < 0.0 ? -want : want) + 1e-12) begin
            failures = failures + 1;
            $display("sliph_harvest_tb: FAIL %s = %0.12g, expected %0.12g", name, got, want);
        end
    endtask

    // Compare the state bits, failing on any unknown
    task automatic expect_state(input string label, input logic want_converts);
        checks = checks + 1;
        // Icarus 13 returns 1 for $isunknown of a known concatenation inside a condition,
        // so the reduction is compared with x instead.
        if ((^{converts, valid, half_cycles, period}) === 1'bx) begin
            failures = failures + 1;
            $display("sliph_harvest_tb: FAIL %s: unknown output (converts %b, valid %b)", label, converts, valid);
        end
        else if (valid !== 1'b1) begin
            failures = failures + 1;
            $display("sliph_harvest_tb: FAIL %s: no valid steady state", label);
        end
        else if (converts !== want_converts) begin
            failures = failures + 1;
            $display("sliph_harvest_tb: FAIL %s: converts = %b, expected %b", label, converts, want_converts);
        end
    endtask

    task automatic expect_figures(input string label, input real detect_v, input real peak_v, input real end_v,
            input real start_v, input real phase_deg, input real from_cp_nj, input real energy_nj,
            input real power_uw);
        expect_figure({label, " detect_v"}, detect_level, detect_v);
        expect_figure({label, " peak_v"}, peak_level, peak_v);
        expect_figure({label, " end_v"}, end_level, end_v);
        expect_figure({label, " start_v"}, start_level, start_v);
        expect_figure({label, " flip_phase_deg"}, flip_phase * 180.0 / PI, phase_deg);
        expect_figure({label, " from_cp_nj"}, from_cp * 1e9, from_cp_nj);
        expect_figure({label, " energy_nj"}, energy * 1e9, energy_nj);
        expect_figure({label, " power_uw"}, power * 1e6, power_uw);
    endtask

    // Compare the half cycles after which the flips repeat
    task automatic expect_period(input string label, input integer want);
        checks = checks + 1;
        if (period !== want) begin
            failures = failures + 1;
            $display("sliph_harvest_tb: FAIL %s: flips repeat every %0d half cycles, expected %0d", label, period, want);
        end
    endtask

    // Check the energy of an orbit with one conversion in a given number of half cycles
    task automatic expect_orbit_energy(input string label, input integer half_cycles_per_conversion);
        real want_from_cp;
        want_from_cp = cp * (detect_level * detect_level - end_level * end_level) / half_cycles_per_conversion;
        expect_figure({label, " from_cp_nj"}, from_cp * 1e9, want_from_cp * 1e9);
        expect_figure({label, " energy_nj"}, energy * 1e9, (convert_efficiency * want_from_cp - quiescent / frequency) * 1e9);
        expect_figure({label, " power_uw"}, power * 1e6, energy * frequency * 1e6);
        expect_figure({label, " end_v"}, end_level, level_ratio * vbat - end_drop);
        checks = checks + 1;
        if (!(detect_level > level_ratio * vbat)) begin
            failures = failures + 1;
            $display("sliph_harvest_tb: FAIL %s: highest detected level %g is below the conversion level", label, detect_level);
        end
    endtask

    // Load a parameter file and compare the verdict
    task automatic expect_load(input string file, input bit want_ok);
        checks = checks + 1;
        parameters.load(file, ok);
        if (ok !== want_ok) begin
            failures = failures + 1;
            $display("sliph_harvest_tb: FAIL %s was %0s", file, ok ? "accepted" : "refused");
        end
        else if (ok)
            $display("sliph_harvest_tb: %s accepted as expected", file);
        else
            $display("sliph_harvest_tb: %s refused as expected", file);
    endtask

    initial begin
        // Lossless, flip at the true peak
        // RP 750 kohm with a 3 Mohm load is 600 kohm, so wRC = 10.1335, a = 0.115732 V,
        // b = -1.172768 V and exp(-pi/wRC) = 0.733432. Flips land at -22.86 deg.
        $display("sliph_harvest_tb: lossless case");
        run_case(12.0, 20.0, 750.0, 3.0, 224.0, 3.3, 1.12, 1.0, 100.0, 0.0, 0.0, 0.0);
        expect_period("lossless", 1);
        expect_state("lossless", 1'b1);
        expect_figures("lossless", 4.661933757, 4.661933757, 3.696, 3.696, -22.8608539219, 96.8785242561,
            96.8785242561, 21.7007894334);
        lossless_from_cp = from_cp;
        lossless_energy = energy;
        lossless_detect = detect_level;
        lossless_phase = flip_phase;

        // Twice CP and IP on half the resistance
        // wRC and every voltage stay, so the energy doubles exactly.
        $display("sliph_harvest_tb: factor-of-2 case");
        run_case(24.0, 40.0, 375.0, 1.5, 224.0, 3.3, 1.12, 1.0, 100.0, 0.0, 0.0, 0.0);
        expect_period("double", 1);
        expect_state("double", 1'b1);
        expect_figures("double", 4.661933757, 4.661933757, 3.696, 3.696, -22.8608539219, 193.757048512,
            193.757048512, 43.4015788667);
        expect_figure("double over lossless from_cp", from_cp / lossless_from_cp, 2.0);
        expect_figure("double over lossless energy", energy / lossless_energy, 2.0);
        expect_figure("double over lossless detect_v", detect_level / lossless_detect, 1.0);
        expect_figure("double minus lossless flip_phase", flip_phase - lossless_phase, 0.0);

        // Every loss, detected 10% of the half period late
        $display("sliph_harvest_tb: lossy case");
        run_case(12.0, 20.0, 600.0, 60.0, 224.0, 3.3, 1.12, 0.9, 90.0, 0.05, 0.4, 10.0);
        expect_period("lossy", 1);
        expect_state("lossy", 1'b1);
        expect_figures("lossy", 4.43848158789, 4.4938620077, 3.646, 3.2814, -4.2242973517, 76.8816336725,
            67.4077560196, 15.0993373484);

        // Peak below the conversion level, so only the quiescent power remains
        $display("sliph_harvest_tb: no-conversion case");
        run_case(12.0, 20.0, 600.0, 60.0, 224.0, 3.3, 1.4, 0.6, 90.0, 0.05, 0.5, 5.0);
        expect_period("none", 1);
        expect_state("none", 1'b0);
        expect_figures("none", 3.62871672024, 3.6427550204, 3.62871672024, 2.17723003215, -8.85436223269, 0.0,
            -2.23214285714, -0.5);

        // Conversion level at the battery, where the end level stops at VBAT
        $display("sliph_harvest_tb: end-level clamp case");
        run_case(12.0, 20.0, 600.0, 60.0, 224.0, 3.3, 1.0, 0.9, 90.0, 0.05, 0.4, 10.0);
        expect_period("clamp", 1);
        expect_state("clamp", 1'b1);
        expect_figures("clamp", 4.20927719092, 4.26497936985, 3.3, 2.97, -3.03689823508, 81.9361736398,
            71.9568419901, 16.1183326058);

        // Peak just above the conversion level at 400 Hz
        // A conversion leaves the next peak below the level, so CP converts in every
        // other half cycle and the energy of one conversion is spread over two.
        $display("sliph_harvest_tb: skipped-conversion case");
        run_case(12.0, 20.0, 600.0, 30.0, 400.0, 3.3, 1.30, 0.89, 90.0, 0.18, 0.4, 11.0);
        expect_state("skip", 1'b1);
        expect_period("skip", 2);
        expect_orbit_energy("skip", 2);

        // The same at 1.40 VBAT, where two half cycles pass without a conversion
        $display("sliph_harvest_tb: two-skip case");
        run_case(12.0, 20.0, 600.0, 30.0, 400.0, 3.3, 1.40, 0.89, 90.0, 0.18, 0.4, 11.0);
        expect_state("two skips", 1'b1);
        expect_period("two skips", 3);
        expect_orbit_energy("two skips", 3);

        // Parameter files
        $display("sliph_harvest_tb: parameter files");
        expect_load("model/typical.par", 1'b1);
        expect_load("tests/cases/model_absent.par", 1'b0);
        expect_load("tests/cases/model_garbled.par", 1'b0);
        expect_load("tests/cases/model_missing.par", 1'b0);
        expect_load("tests/cases/model_unknown.par", 1'b0);
        expect_load("tests/cases/model_twice.par", 1'b0);
        expect_load("tests/cases/model_range.par", 1'b0);
        expect_load("tests/cases/model_nan.par", 1'b0);

        $display("sliph_harvest_tb: %0d checks, %0d failures", checks, failures);
        if (failures != 0)
            $fatal(1, "sliph_harvest_tb: FAILED");
        $display("sliph_harvest_tb: PASSED");
        $finish;
    end

endmodule
