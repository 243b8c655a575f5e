// Model parameter file reader

module sliph_parameters (
    output real cp,
    output real ip,
    output real rp,
    output real rload,
    output real frequency,
    output real vbat,
    output real level_ratio,
    output real flip_efficiency,
    output real convert_efficiency,
    output real end_drop,
    output real quiescent,
    output real lag
);

    localparam integer COUNT = 12;

    // Names in the file, in the order of the ports
    string names [COUNT] = '{"cp_nf", "ip_ua", "rp_kohm", "rload_mohm", "frequency_hz", "vbat_v",
        "level_ratio", "flip_efficiency", "convert_efficiency_pct", "end_drop_v", "quiescent_uw",
        "lag_pct"};
    real scales [COUNT] = '{1e-9, 1e-6, 1e3, 1e6, 1.0, 1.0, 1.0, 1.0, 1e-2, 1.0, 1e-6, 1e-2};

    // Ranges in file units, the low end open where zero makes no sense
    real lows [COUNT] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.0, 0.0, 0.0, 0.0, 0.0, 0.0};
    bit open_lows [COUNT] = '{1, 1, 1, 1, 1, 1, 0, 1, 1, 0, 0, 0};
    real highs [COUNT] = '{1e6, 1e6, 1e9, 1e12, 1e6, 10.0, 2.0, 1.0, 100.0, 10.0, 1e3, 50.0};

    real values [COUNT];

    // Read one file, naming every fault
    task automatic load(input string file, output bit ok);
        integer handle;
        integer line_number;
        integer count;
        integer hash;
        integer i;
        string line;
        string name;
        string extra;
        real value;
        bit seen [COUNT];
        bit known;

        ok = 1'b1;
        for (i = 0; i < COUNT; i = i + 1)
            seen[i] = 1'b0;
        handle = $fopen(file, "r");
        if (handle == 0) begin
            $display("sliph_parameters: error: cannot read %s", file);
            ok = 1'b0;
            return;
        end

        // Parse name and value on each line
        line_number = 0;
        while ($fgets(line, handle) > 0) begin
            line_number = line_number + 1;
            hash = line.len();
            for (i = line.len() - 1; i >= 0; i = i - 1)
                if (line[i] == "#")
                    hash = i;
            if (hash == 0)
                line = "";
            else
                line = line.substr(0, hash - 1);
            count = $sscanf(line, "%s %f %s", name, value, extra);
            if (count <= 0)
                continue;
            if (count != 2) begin
                $display("sliph_parameters: error: %s line %0d: expected a name and one number", file, line_number);
                ok = 1'b0;
                continue;
            end

            // Match the name
            known = 1'b0;
            for (i = 0; i < COUNT; i = i + 1)
                if (name == names[i]) begin
                    known = 1'b1;
                    if (seen[i]) begin
                        $display("sliph_parameters: error: %s line %0d: %s given twice", file, line_number, name);
                        ok = 1'b0;
                    end
                    seen[i] = 1'b1;
                    values[i] = value;
                end
            if (!known) begin
                $display("sliph_parameters: error: %s line %0d: unknown parameter %s", file, line_number, name);
                ok = 1'b0;
            end
        end
        $fclose(handle);

        // Check that every parameter is present and in range
        for (i = 0; i < COUNT; i = i + 1)
            if (!seen[i]) begin
                $display("sliph_parameters: error: %s: %s missing", file, names[i]);
                ok = 1'b0;
            end
            else if (!((open_lows[i] ? values[i] > lows[i] : values[i] >= lows[i]) && values[i] <= highs[i])) begin
                $display("sliph_parameters: error: %s: %s = %g out of range", file, names[i], values[i]);
                ok = 1'b0;
            end
        if (!ok)
            return;

        cp = values[0] * scales[0];
        ip = values[1] * scales[1];
        rp = values[2] * scales[2];
        rload = values[3] * scales[3];
        frequency = values[4] * scales[4];
        vbat = values[5] * scales[5];
        level_ratio = values[6] * scales[6];
        flip_efficiency = values[7] * scales[7];
        convert_efficiency = values[8] * scales[8];
        end_drop = values[9] * scales[9];
        quiescent = values[10] * scales[10];
        lag = values[11] * scales[11];
    endtask

endmodule
