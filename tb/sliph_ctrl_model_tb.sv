// Controller testbench around the energy model

`timescale 1ns/1ps

module sliph_ctrl_model_tb;

    localparam logic [2:0] P_CHARGE  = 3'b000;
    localparam logic [2:0] P_CONVERT = 3'b001;
    localparam logic [2:0] P_FLIP    = 3'b011;
    localparam logic [2:0] N_CHARGE  = 3'b100;
    localparam logic [2:0] N_CONVERT = 3'b101;
    localparam logic [2:0] N_FLIP    = 3'b111;

    logic reset_n = 1'b1;
    logic supply_ok;
    wire  pkp, pkn, zcp, zcn, above, ton_done, toff_done, tflip_done, lxb_high, lxf_free;
    wire  mode_trigger, mode_clock, pulse_trigger, pulse_clock;
    wire  flip_on, fpn, shp, shn, sls, sdmp, clamp, armp, armn, enzp, enzn, fast, ton, tflip, lxb_clamp;
    wire  lxf_watch, lxf_clamp;
    wire  [2:0] state;

    sliph_ctrl dut (.*);
    sliph_plant plant (.*);

    integer failures = 0;
    integer reset_unknowns = 0;
    integer checks = 0;
    integer seed = 20270114;
    logic watching = 1'b0;

    // Count what the run covers
    integer converting_cycles [2] = '{0, 0};
    integer plain_cycles [2] = '{0, 0};
    integer timeouts [2] = '{0, 0};
    integer early_edges [2] = '{0, 0};
    integer falls [4] = '{0, 0, 0, 0};
    integer resets [8] = '{0, 0, 0, 0, 0, 0, 0, 0};
    integer timeout_resets = 0;
    integer half_cycles = 0;
    integer pulses = 0;

    // Keep the last convert phase for the summary
    real last_detect = 0.0;
    real last_end = 0.0;

    // Report a failed check
    task automatic check(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %t: %s (state %b)", $realtime, what, state);
        end
    endtask

    // Count unknown outputs
    function automatic integer unknown_outputs();
        logic [20:0] outputs;
        outputs = {flip_on, fpn, shp, shn, sls, sdmp, clamp, armp, armn, enzp, enzn, fast, ton, tflip,
                   pulse_trigger, lxb_clamp, lxf_watch, lxf_clamp, state};
        return $countbits(outputs, 1'bx, 1'bz) + $countbits(mode_trigger, 1'bx, 1'bz);
    endfunction

    // Wait for a mode, with a bound
    task automatic wait_mode(input logic [2:0] mode, input real limit_ns, input string what);
        fork : waiting
            wait (state === mode);
            #(limit_ns);
        join_any
        disable fork;
        check(state === mode, what);
    endtask

    // Check the reset state
    task automatic check_reset_state(input string what);
        check(state === P_CHARGE, {what, ": P_CHARGE"});
        check({flip_on, fpn, shp, shn, sls} === 5'b0, {what, ": SFLIP and buck switches open"});
        check(sdmp && clamp, {what, ": SDMP and LF clamp closed"});
        check({armp, armn, enzp, enzn, ton, tflip} === 6'b0, {what, ": detectors and timers off"});
    endtask

    // Check the switch rules that hold at every instant
    always @(shp or shn or sls or sdmp or flip_on or fpn or clamp) begin
        #0.01;
        if (supply_ok === 1'b1) begin
            check(!(shp && sdmp), "SHP and SDMP on together");
            check(!(shn && sdmp), "SHN and SDMP on together");
            check(!(sls && (shp || shn)), "SLS on with a high-side switch");
            check(!(shp && shn), "SHP and SHN on together");
            check(!(clamp && flip_on), "LF clamp on during a flip");
            check(!(clamp && fpn), "LF clamp on with the N-side half");
        end
    end

    // Check the outputs of each mode
    // The rules are taken 2 ns after each change, when the mode and the
    // outputs have both settled.
    task automatic check_mode_rules();
        logic convert;
        logic flip;
        #2;
        if (!watching || supply_ok !== 1'b1)
            return;
        convert = state[0] & ~state[1];
        flip = state[0] & state[1];
        check(!shp || state === P_CONVERT, "SHP closed only in P_CONVERT");
        check(!shn || state === N_CONVERT, "SHN closed only in N_CONVERT");
        check(!sls || convert, "SLS closed only in a convert mode");
        check(sdmp || convert, "SDMP open only in a convert mode");
        check(!lxb_clamp || convert, "LXB clamp on only in a convert mode");
        check(!flip_on || flip, "SFLIP closed only in a flip");
        check(!fpn || state[2] || state === P_FLIP || lxf_watch, "N-side half on only in P_FLIP, the N modes or while kept");
        check(!clamp || state === P_CHARGE || state === P_CONVERT || (state === N_FLIP && !flip_on),
              "LF clamp on only in P_CHARGE, P_CONVERT and an N_FLIP that its crossing has ended");
        check(!lxf_clamp || (!flip_on && (state[2] || mode_clock)), "LXF clamp on only in the N modes or the clock hold");
        check(!armp || (state === P_CHARGE && reset_n), "P peak detector armed only in P_CHARGE out of reset");
        check(!armn || (state === N_CHARGE && reset_n), "N peak detector armed only in N_CHARGE out of reset");
        check(!enzp || state === P_FLIP, "P ZCD enabled only in P_FLIP");
        check(!enzn || state === N_FLIP, "N ZCD enabled only in N_FLIP");
        check(!fast || convert, "level detector fast only in a convert mode");
        check(!ton || shp || shn, "on-time timer only with a high side");
        check(!tflip || flip, "flip timer only in a flip");

        // Outputs that each mode needs
        check(clamp || lxf_watch || !(state === P_CHARGE || state === P_CONVERT),
              "LF clamp on in P_CHARGE and P_CONVERT unless the N-side half is kept");
        check((fpn && lxf_clamp) || !(state === N_CHARGE || state === N_CONVERT),
              "N-side half and LXF clamp on in N_CHARGE and N_CONVERT");
        check(!flip || (tflip && (state[2] ? enzn : enzp) && ((flip_on && fpn) || zcp || zcn || tflip_done)),
              "SFLIP, the ZCD and the flip timer on in a flip until its end");
        check(fast || !convert, "level detector fast in a convert mode");
        check(armp === (state === P_CHARGE && reset_n) && armn === (state === N_CHARGE && reset_n),
              "peak detector of the side armed in its charge mode out of reset");
    endtask

    always @(flip_on or fpn or shp or shn or sls or sdmp or clamp or lxb_clamp or lxf_clamp or armp or armn
             or enzp or enzn or fast or ton or tflip or state)
        fork
            check_mode_rules();
        join_none

    // Refuse any unknown output once the first reset is over
    always @(flip_on or fpn or shp or shn or sls or sdmp or clamp or armp or armn or enzp or enzn or fast
             or ton or tflip or pulse_trigger or mode_trigger or lxb_clamp or lxf_watch or lxf_clamp or state) begin
        #0.01;
        if (watching)
            check(unknown_outputs() == 0, "no unknown output");
    end

    // Mode order
    // Each mode ends on its own detector edge, and a charge mode chooses convert
    // exactly when the latched level was above the conversion level at the peak.
    logic [2:0] last_state = P_CHARGE;
    logic       phase_converted = 1'b0;

    always @(state) begin : mode_order
        logic [2:0] previous;
        previous = last_state;
        last_state = state;
        if (watching && supply_ok === 1'b1 && state !== previous) begin
            case (previous)
                P_CHARGE, N_CHARGE: begin
                    if (state === P_CHARGE && previous === N_CHARGE) begin
                        check(reset_n === 1'b0, "N_CHARGE returns to P_CHARGE only under reset");
                    end else begin
                        check(state === {previous[2], ~plant.peak_above, 1'b1},
                              "a charge mode converts exactly when the level is above at its peak");
                        check((previous[2] ? pkn : pkp) === 1'b1 && reset_n === 1'b1,
                              "a charge mode ends on its own peak out of reset");
                        phase_converted = state[0] & ~state[1];
                        if (state[1])
                            plain_cycles[previous[2]]++;
                    end
                end
                P_CONVERT, N_CONVERT: begin
                    if (reset_n === 1'b1)
                        check(state === {previous[2], 2'b11}, "a convert mode ends in the flip of its side");
                    else begin
                        check(state === {previous[2], 2'b00}, "a convert under reset returns to its charge mode");
                        phase_converted = 1'b0;
                    end
                    check(sdmp === 1'b1, "a convert mode ends only once the pulses have stopped");
                end
                P_FLIP, N_FLIP: begin
                    check(state === {~previous[2], 2'b00}, "a flip ends in the other charge mode");
                    check((previous[2] ? zcn : zcp) === 1'b1 || tflip_done === 1'b1,
                          "a flip ends on its crossing or its timeout");
                    if (phase_converted)
                        converting_cycles[previous[2]]++;
                    phase_converted = 1'b0;
                    half_cycles++;
                end
                default: check(1'b0, "the mode register holds a legal mode");
            endcase
        end
    end

    // Buck decisions
    // The level is latched as each off-time starts, and the decision is taken
    // as the tail ends: another pulse when the latched level was high and reset
    // is released, otherwise SDMP closes and the phase ends.
    // The phase is taken from the mode register, because the mapped decode of
    // fast pulses for zero time as every mode bit changes at a flip end.
    logic latched_level = 1'b1;
    logic decision_reset = 1'b1;
    logic first_pulse = 1'b0;
    integer first_index = 0;
    wire converting = state === P_CONVERT || state === N_CONVERT;

    always @(posedge converting) begin
        first_pulse = 1'b1;
        latched_level = 1'b1;
        decision_reset = 1'b1;
    end

    always @(posedge sls) latched_level = above;

    always @(posedge lxb_high) begin
        if (converting && !shp && !shn)
            decision_reset = reset_n;
    end

    always @(posedge shp or posedge shn) begin
        pulses++;
        if (first_pulse) begin
            check(!mode_clock, "the first pulse waits for the mode clock hold");
            first_index = plant.pulse_index + 1;
            first_pulse = 1'b0;
        end else begin
            check(latched_level === 1'b1, "a pulse follows only an off-time that latched the level high");
            check(decision_reset === 1'b1, "no pulse follows a tail that ended under reset");
        end
    end

    always @(negedge converting) begin : phase_end
        integer last;
        if (watching && supply_ok === 1'b1) begin
            if (decision_reset === 1'b1 && reset_n === 1'b1) begin
                check(latched_level === 1'b0, "a phase ends only after an off-time that latched the level low");
                check(plant.crossing_seen === 1'b1, "a phase ends only after the level has fallen");
                last = plant.crossing_pulse + (plant.fall_where == plant.FALL_ON_TIME ? 0 : 1);
                check(plant.pulse_index == last,
                      "the phase stops after the pulse whose off-time first latched the level low");
                if (plant.pulse_index != last)
                    $display("  %0d pulses from %0d, level crossed in %0d, fall case %0d", plant.pulse_index,
                             first_index, plant.crossing_pulse, plant.fall_where);
                if (plant.pulse_index == last)
                    falls[plant.fall_where]++;
                last_end = plant.cp_voltage();
                last_end = last_end < 0.0 ? -last_end : last_end;
                last_detect = plant.peak_voltage;
            end
        end
    end

    // Flip ends
    // A ZCD-ended flip lasts one half resonance period and a lost crossing the
    // timeout. After an N_FLIP timeout the N-side half is kept until the tail
    // in LF has ended, and the LF clamp then closes.
    real flip_start_ns;
    logic flip_side;

    always @(posedge flip_on) begin
        flip_start_ns = $realtime;
        flip_side = state[2];
        if (plant.zcd_early) begin
            #(60);
            check(flip_on, "a ZCD high at flip entry does not end the flip");
            early_edges[flip_side]++;
        end
    end

    always @(negedge flip_on) begin : flip_end
        real length;
        real expected;
        if (watching && supply_ok === 1'b1) begin
            length = $realtime - flip_start_ns;
            expected = 1e9 * (plant.zcd_lost ? plant.FLIP_TIMEOUT : plant.half_resonance);
            check(length > expected - 2.0 && length < expected + 2.0,
                  plant.zcd_lost ? "a flip with no crossing ends on its timeout" : "a flip ends on its crossing");
            if (plant.zcd_lost) begin
                timeouts[flip_side]++;
                #1;
                check(fpn === 1'b1 && clamp === 1'b0, "N-side half on and LF clamp open after a timeout");
                if (flip_side) begin
                    #10;
                    check(lxf_watch === 1'b1, "LXF sense on while the tail flows");
                    fork : tail
                        wait (plant.lf_tail === 1'b0);
                        #20000;
                    join_any
                    disable fork;
                    check(plant.lf_tail === 1'b0, "the LF tail ends");
                    check(fpn === 1'b1 && clamp === 1'b0, "N-side half kept until LXF leaves its clamp");
                    #40;
                    check(fpn === 1'b0, "N-side half opens once LXF leaves its clamp");
                    #2;
                    check(clamp === 1'b1, "LF clamp closes after the N-side half opens");
                    check(lxf_watch === 1'b0, "LXF sense off after the tail");
                end
            end
        end
    end

    // One half cycle of the given side with the given bench controls
    // A half cycle of the other side, with none of them, runs first when needed.
    task automatic half_cycle(input logic side, input integer fall, input logic lost, input logic early);
        wait_charge();
        if (state[2] !== side) begin
            wait_mode({side, 2'b00}, 8e6, "a half cycle ends in the other charge mode");
            wait_charge();
        end
        plant.fall_where = fall;
        plant.fall_offset = $urandom(seed) % 1000;
        plant.zcd_lost = lost;
        plant.zcd_early = early;
        wait_mode({~side, 2'b00}, 8e6, "a half cycle ends in the other charge mode");
        #200;
        plant.zcd_lost = 1'b0;
        plant.zcd_early = 1'b0;
        if ($test$plusargs("trace"))
            $display("  %t side %0d detected %0.4f V, above %0d, ended %0.4f V, flip %0.1f ns to %0.4f V",
                     $realtime, side, plant.peak_voltage, plant.peak_above, last_end, plant.flip_length * 1e9,
                     plant.flip_end_voltage);
    endtask

    // Wait for a charge mode past its clock hold
    task automatic wait_charge();
        fork : waiting
            wait (state[0] === 1'b0 && mode_clock === 1'b0);
            #8e6;
        join_any
        disable fork;
        check(state[0] === 1'b0, "a charge mode is reached");
    endtask

    // Hold reset until the P terminal leaves ground, so the P detector blanks
    // before a rising node
    task automatic release_on_rising_p();
        real last;
        real now;
        integer steps;
        last = plant.cp_voltage();
        steps = 0;
        forever begin
            #10000;
            now = plant.cp_voltage();
            steps++;
            if ((last <= 0.0 && now > 0.0) || steps > 5000)
                break;
            last = now;
        end
        check(steps <= 5000, "P leaves ground within 50 ms of reset");
        reset_n = 1'b1;
    endtask

    // Reset asserted in one mode
    // A flip or pulse in progress runs to its end, a convert returns to its
    // charge mode, and the controller then rests in P_CHARGE with every output
    // known.
    task automatic reset_in(input logic [2:0] mode, input logic lost, input string label);
        integer count;
        if (lost) begin
            wait_mode({mode[2], 2'b00}, 3e7, {label, ": charge mode before the flip"});
            #200;
            plant.zcd_lost = 1'b1;
        end
        wait_mode(mode, 3e7, {label, ": mode reached"});
        case (mode)
            P_CHARGE, N_CHARGE: #500000;
            P_CONVERT: begin
                repeat (2) @(posedge shp);
                #20;
            end
            N_CONVERT: begin
                repeat (2) @(posedge sls);
                #5;
            end
            default: #1200;
        endcase
        check(state === mode, {label, ": still in the mode when reset comes"});
        reset_n = 1'b0;
        if (lost) timeout_resets++; else resets[mode]++;
        #1;
        case (mode)
            P_CONVERT: check(shp === 1'b1, {label, ": the on-time runs on under reset"});
            N_CONVERT: check(sls === 1'b1, {label, ": the off-time runs on under reset"});
            P_FLIP, N_FLIP: check(flip_on && fpn, {label, ": the flip runs on under reset"});
            default: ;
        endcase

        // Settle in P_CHARGE with the N-side half released
        wait_mode(P_CHARGE, 20000, {label, ": P_CHARGE reached"});
        fork : released
            wait (fpn === 1'b0);
            #20000;
        join_any
        disable fork;
        #200;
        plant.zcd_lost = 1'b0;
        check_reset_state(label);
        count = unknown_outputs();
        reset_unknowns += count;
        check(count == 0, {label, ": no unknown output in reset"});
        release_on_rising_p();
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 12);
        wait (plant.ready === 1'b1);

        // Power-up reset
        // The supply monitor clears the controller while VDD comes up, and both it
        // and reset are held longer than the clock hold, as the macro needs.
        $display("sliph_ctrl_model_tb: power-up reset");
        #1 reset_n = 1'b0;
        supply_ok = 1'b0;
        #150 supply_ok = 1'b1;
        #150;
        reset_unknowns += unknown_outputs();
        check(unknown_outputs() == 0, "no unknown output in reset");
        check_reset_state("power-up reset");
        #20 reset_n = 1'b1;
        #20;
        reset_unknowns += unknown_outputs();
        watching = 1'b1;

        // Start from a discharged CP
        // The first peaks stay below the conversion level, so only flips build CP up.
        $display("sliph_ctrl_model_tb: start-up from a discharged CP");
        repeat (4) begin
            half_cycle(1'b0, plant.FALL_ON_TIME, 1'b0, 1'b0);
            half_cycle(1'b1, plant.FALL_ON_TIME, 1'b0, 1'b0);
        end

        // Buck decisions, early ZCD outputs and timeouts on both sides
        $display("sliph_ctrl_model_tb: converting half cycles");
        for (int fall = plant.FALL_ON_TIME; fall <= plant.FALL_NEXT_PULSE; fall++) begin
            half_cycle(1'b0, fall, 1'b0, 1'b0);
            half_cycle(1'b1, fall, 1'b0, 1'b0);
        end
        half_cycle(1'b0, plant.FALL_TAIL, 1'b0, 1'b1);
        half_cycle(1'b1, plant.FALL_OFF_TIME, 1'b0, 1'b1);
        half_cycle(1'b0, plant.FALL_ON_TIME, 1'b1, 1'b0);
        repeat (2) half_cycle(1'b1, plant.FALL_OFF_TIME, 1'b0, 1'b0);
        half_cycle(1'b1, plant.FALL_ON_TIME, 1'b1, 1'b0);
        repeat (2) half_cycle(1'b0, plant.FALL_TAIL, 1'b0, 1'b0);
        repeat (8) half_cycle($urandom(seed) % 2, $urandom(seed) % 4, 1'b0, $urandom(seed) % 4 == 0);

        // Reset in every mode
        $display("sliph_ctrl_model_tb: reset in every mode");
        reset_in(P_CHARGE, 1'b0, "reset in P_CHARGE");
        reset_in(P_CONVERT, 1'b0, "reset in a P_CONVERT on-time");
        reset_in(P_FLIP, 1'b0, "reset in P_FLIP");
        reset_in(N_CHARGE, 1'b0, "reset in N_CHARGE");
        reset_in(N_CONVERT, 1'b0, "reset in an N_CONVERT off-time");
        reset_in(N_FLIP, 1'b0, "reset in N_FLIP");
        reset_in(N_FLIP, 1'b1, "reset in an N_FLIP that times out");
        repeat (5) begin
            half_cycle(1'b0, plant.FALL_ON_TIME, 1'b0, 1'b0);
            half_cycle(1'b1, plant.FALL_ON_TIME, 1'b0, 1'b0);
        end

        // Every sequence must have been seen
        check(plain_cycles[0] > 0, "coverage: a P half cycle with no convert");
        check(plain_cycles[1] > 0, "coverage: an N half cycle with no convert");
        check(converting_cycles[0] > 0, "coverage: P_CHARGE, P_CONVERT, P_FLIP");
        check(converting_cycles[1] > 0, "coverage: N_CHARGE, N_CONVERT, N_FLIP");
        check(timeouts[0] > 0, "coverage: a P_FLIP timeout");
        check(timeouts[1] > 0, "coverage: an N_FLIP timeout");
        check(early_edges[0] > 0 && early_edges[1] > 0, "coverage: a ZCD high at flip entry on both sides");
        check(falls[plant.FALL_ON_TIME] > 0, "coverage: a level that falls in the on-time");
        check(falls[plant.FALL_OFF_TIME] > 0, "coverage: a level that falls inside the off-time");
        check(falls[plant.FALL_TAIL] > 0, "coverage: a level that falls in the tail");
        check(falls[plant.FALL_NEXT_PULSE] > 0, "coverage: a level that falls in the next on-time");
        check(resets[P_CHARGE] > 0 && resets[P_CONVERT] > 0 && resets[P_FLIP] > 0 && resets[N_CHARGE] > 0
              && resets[N_CONVERT] > 0 && resets[N_FLIP] > 0 && timeout_resets > 0, "coverage: reset in every mode");
        failures += plant.hazards;

        $display("sliph_ctrl_model_tb: %0d half cycles, %0d pulses, %0d checks", half_cycles, pulses, checks);
        $display("sliph_ctrl_model_tb: half cycles converting P %0d N %0d, plain P %0d N %0d, timeouts P %0d N %0d",
                 converting_cycles[0], converting_cycles[1], plain_cycles[0], plain_cycles[1], timeouts[0], timeouts[1]);
        $display("sliph_ctrl_model_tb: level falls in the on-time %0d, off-time %0d, tail %0d, next on-time %0d",
                 falls[0], falls[1], falls[2], falls[3]);
        $display("sliph_ctrl_model_tb: last convert from %0.4f V to %0.4f V, model %0.4f V to %0.4f V",
                 last_detect, last_end, plant.detect_level, plant.end_level);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

    // Bound the run
    initial begin
        #1s;
        $display("FAIL: the bench timed out");
        $display("failures = %0d", failures + 1);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
