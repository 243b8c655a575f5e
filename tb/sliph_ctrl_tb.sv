// Controller self-checking testbench

`timescale 1ns/1ps

module sliph_ctrl_tb;

    localparam logic [2:0] P_CHARGE  = 3'b000;
    localparam logic [2:0] P_CONVERT = 3'b001;
    localparam logic [2:0] P_FLIP    = 3'b011;
    localparam logic [2:0] N_CHARGE  = 3'b100;
    localparam logic [2:0] N_CONVERT = 3'b101;
    localparam logic [2:0] N_FLIP    = 3'b111;

    logic reset_n = 1'b1;
    logic supply_ok;
    logic tail_flowing = 1'b0;
    logic pkp = 0, pkn = 0, zcp = 0, zcn = 0, above = 0;
    logic ton_done = 0, toff_done = 0, tflip_done = 0;
    logic lxb_high = 1;
    wire  mode_trigger, mode_clock, pulse_trigger, pulse_clock;
    wire  flip_on, fpn, shp, shn, sls, sdmp, clamp, armp, armn, enzp, enzn, fast, ton, tflip, lxb_clamp;
    wire  lxf_watch, lxf_free, lxf_clamp;
    wire  [2:0] state;

    sliph_ctrl dut (.*);

    // Analog clock hold: rises with the trigger, falls about 90 ns after it
    assign #(0.5, 90) mode_clock = mode_trigger;

    // Analog pulse former: the same, with a hold of a few ns
    assign #(0.5, 3) pulse_clock = pulse_trigger;

    // LXF sense: LXF sits below the SFLIP common source unless SFLIP is on or a
    // diode tail still flows
    assign #5 lxf_free = lxf_watch & ~flip_on & ~tail_flowing;

    integer failures = 0;
    integer reset_unknowns = 0;
    integer checks = 0;
    integer cycles = 0;
    integer pulses = 0;
    integer tail_ns = 20;
    logic tail_running = 0;
    logic first_pulse = 0;
    integer seed = 20261220;
    logic [2:0] expected;
    logic early;

    // Report a failed check
    task automatic check(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %t: %s (state %b)", $time, what, state);
        end
    endtask

    // Timers as the on-time generator behaves
    always @(posedge ton) begin
        #(150 + $urandom(seed) % 1000);
        if (ton) ton_done = 1'b1;
    end
    always @(negedge ton) #2 ton_done = 1'b0;
    always @(posedge sls) begin
        #(20 + $urandom(seed) % 20);
        if (sls) toff_done = 1'b1;
    end
    always @(negedge sls) #2 toff_done = 1'b0;
    always @(negedge tflip) #2 tflip_done = 1'b0;

    // LXB as the power stage moves it
    // It falls when the high side opens and stays low through the off-time and the
    // diode tail, then rings up.
    always @(negedge shp or negedge shn) #0.5 lxb_high = 1'b0;
    always @(posedge shp or posedge shn) #1 lxb_high = 1'b1;
    always @(negedge sls) begin
        tail_running = 1'b1;
        #(tail_ns);
        tail_running = 1'b0;
        if (!shp && !shn && !sls) lxb_high = 1'b1;
    end
    // Switch rules that hold at every instant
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

    // Count buck pulses
    // Every pulse but the first of a convert phase starts from a sensed tail end.
    always @(posedge shp or posedge shn) begin
        pulses++;
        check(!tail_running, "a pulse starts only after the tail has ended");
        if (first_pulse) begin
            check(!mode_clock, "the first pulse waits for the mode clock hold");
            first_pulse = 1'b0;
        end
    end
    always @(posedge fast) first_pulse = 1'b1;

    // SDMP and the LXB clamp follow the pulse phases
    always @(posedge sdmp) begin
        #0.01;
        if (reset_n === 1'b1 && fast) check(lxb_high && !tail_running, "SDMP closes only after the tail has ended");
    end
    always @(posedge sls) begin
        #0.01;
        check(lxb_clamp, "LXB clamp on in the off-time");
    end
    always @(negedge sls) begin
        #0.5;
        if (fast) check(lxb_clamp || sdmp, "LXB clamp on in the tail");
    end
    always @(posedge shp or posedge shn) begin
        #0.01;
        check(!lxb_clamp, "LXB clamp off while the high side is on");
    end

    // LXF clamp enable
    // It may overlap a flip by no more than the gates that switch both.
    always @(posedge flip_on) begin
        #1;
        check(!lxf_clamp, "LXF clamp off during a flip");
    end
    always @(posedge lxf_clamp) begin
        #0.01;
        if (supply_ok === 1'b1)
            check(state[1] || state[2] || (mode_clock && !pkp),
                  "LXF clamp rises only at a flip end, in N charge and convert, or in the clock hold after a mode change");
    end

    // Outputs that must be known
    function automatic integer unknown_outputs();
        logic [18:0] outputs;
        outputs = {flip_on, fpn, shp, shn, sls, sdmp, clamp, armp, armn, enzp, enzn, fast, ton, tflip,
                   pulse_trigger, lxb_clamp, state};
        return $countbits(outputs, 1'bx, 1'bz) + $countbits({lxf_watch, lxf_clamp}, 1'bx, 1'bz);
    endfunction

    // Wait for a mode with a bound
    task automatic wait_mode(input logic [2:0] mode, input integer limit, input string what);
        integer waited;
        waited = 0;
        while (state !== mode && waited < limit) begin
            #10;
            waited += 10;
        end
        check(state === mode, what);
    endtask

    // One charge phase ended by its peak
    task automatic charge(input logic side, input logic early_high);
        check(side ? armn : armp, "peak detector armed in charge");
        check(!flip_on, "SFLIP NMOS and LXF half off in charge");
        check(fpn === side, "N-side half on only in N charge");
        check(clamp === !side, "LF clamp on only in P charge");
        check(sdmp, "SDMP clamps LXB while idle");
        #(1000 + $urandom(seed) % 2000);
        check(lxf_clamp === side, "LXF clamp on only in N charge");
        above = $urandom(seed) % 3 != 0;
        // A comparator already past its trip point when the flip starts
        if (early_high) begin
            if (side) zcn = 1'b1; else zcp = 1'b1;
        end
        if (side) pkn = 1'b1; else pkp = 1'b1;
        expected = above ? (side ? N_CONVERT : P_CONVERT) : (side ? N_FLIP : P_FLIP);
        // A level that moves just after the peak is latched out of the choice
        #0.6 above = ~above;
        #5;
        check(state === expected, "peak moves charge to convert or flip");
        check(!armp && !armn, "peak detectors disarmed after the peak");
        above = ~expected[1];
        #20;
        pkp = 1'b0;
        pkn = 1'b0;
    endtask

    // Buck pulses until the level falls below VR
    // The level falls in the on-time, in the off-time or in the tail of pulse
    // number limit. It is latched as the off-time starts, so a fall in the on-time
    // ends the phase after that pulse and a later fall after the next one. While
    // the latch is closed the level is also made unknown for a while, which must
    // not reach any output.
    task automatic convert(input logic side);
        integer count;
        integer limit;
        integer where;
        integer expected_pulses;
        count = 0;
        limit = 1 + $urandom(seed) % 12;
        where = $urandom(seed) % 3;
        expected_pulses = where == 0 ? limit : limit + 1;
        tail_ns = 5 + $urandom(seed) % 30;
        check(fast, "level detector fast in convert");
        check(lxf_clamp === side, "LXF clamp on only in N convert");
        while (state === (side ? N_CONVERT : P_CONVERT) && count < 40) begin
            @(posedge ton or state);
            if (ton) begin
                count++;
                if (count == limit) begin
                    if (where == 0) begin
                        #(20 + $urandom(seed) % 100);
                        above = 1'b0;
                    end else begin
                        @(posedge sls);
                        #1 above = 1'bx;
                        #(2 + $urandom(seed) % 10);
                        check(unknown_outputs() == 0, "an unknown level in the off-time reaches no output");
                        if (where == 2) @(negedge sls);
                        #1;
                        above = 1'b0;
                    end
                end
            end
            #1;
        end
        wait_mode(side ? N_FLIP : P_FLIP, 5000, "convert ends in a flip");
        check(count == expected_pulses, "convert stops after the pulse in whose on-time the level fell");
    endtask

    // One flip ended by the ZCD or the timeout
    task automatic flip(input logic side, input logic early_high, input logic timeout);
        check(flip_on && fpn, "SFLIP on in a flip");
        check(side ? enzn : enzp, "ZCD enabled in a flip");
        check(tflip, "flip timeout running");
        if (early_high) begin
            #50;
            check(flip_on, "a ZCD high at flip entry does not end the flip");
            if (side) zcn = 1'b0; else zcp = 1'b0;
        end
        #(1500 + $urandom(seed) % 800);
        if (timeout) begin
            // The current has passed its zero, and after an N_FLIP it flows on
            // through the LXF-side body diode
            tail_flowing = side;
            tflip_done = 1'b1;
        end else begin
            if (side) zcn = 1'b1; else zcp = 1'b1;
        end
        #0.5;
        check(!flip_on, "flip switches open on the ending edge");
        check(fpn === (!side || timeout), "N-side half stays on after P_FLIP and a timeout");
        check(clamp === (side && !timeout), "LF clamp closes as N_FLIP ends on its crossing");
        check(lxf_clamp, "LXF clamp on at the flip end");
        #5;
        check(state === (side ? P_CHARGE : N_CHARGE), "flip ends in the other charge");
        check(lxf_clamp, "LXF clamp on after the flip end");
        if (side && timeout) tail_end();
        #30;
        zcp = 1'b0;
        zcn = 1'b0;
        #100;
        check(lxf_clamp === !side, "LXF clamp off after the clock hold in P charge");
    endtask

    // The diode tail of a timed-out N_FLIP ends
    task automatic tail_end();
        check(fpn && !clamp, "N-side half kept and LF clamp open while the tail flows");
        check(lxf_watch, "LXF sense on while the tail flows");
        #(300 + $urandom(seed) % 1500);
        check(fpn && !clamp, "N-side half kept until LXF leaves its clamp");
        tail_flowing = 1'b0;
        #10;
        check(!fpn, "N-side half opens once LXF leaves its clamp");
        #0.5;
        check(clamp, "LF clamp closes after the N-side half opens");
        check(!lxf_watch, "LXF sense off after the tail");
    endtask

    // A P_FLIP from P_CHARGE
    task automatic p_flip_start();
        wait_mode(P_CHARGE, 500, "in P_CHARGE before the flip");
        above = 1'b0;
        #1000 pkp = 1'b1;
        #20 pkp = 1'b0;
        check(state === P_FLIP, "peak below VR starts P_FLIP");
    endtask

    // Reset held in a charge mode
    task automatic check_reset_state(input string what);
        check(state === P_CHARGE, {what, ": P_CHARGE"});
        check({flip_on, fpn, shp, shn, sls} === 5'b0, {what, ": SFLIP and buck switches open"});
        check(sdmp && clamp, {what, ": SDMP and LF clamp closed"});
        check({armp, armn, enzp, enzn, ton, tflip} === 6'b0, {what, ": detectors and timers off"});
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 12);

        // Reset test
        // The supply monitor clears the controller while VDD comes up, and both it
        // and reset are held longer than the clock hold, as the macro needs.
        #1 reset_n = 1'b0;
        supply_ok = 1'b0;
        #150 supply_ok = 1'b1;
        #150;
        reset_unknowns = unknown_outputs();
        check(reset_unknowns == 0, "no unknown output in reset");
        check_reset_state("reset");
        #20 reset_n = 1'b1;
        #20;
        reset_unknowns += unknown_outputs();

        // Vibration cycles
        repeat (40) begin
            early = $urandom(seed) % 4 == 0;
            charge(1'b0, early);
            if (state === P_CONVERT) convert(1'b0);
            flip(1'b0, early, $urandom(seed) % 5 == 0);
            early = $urandom(seed) % 4 == 0;
            charge(1'b1, early);
            if (state === N_CONVERT) convert(1'b1);
            flip(1'b1, early, $urandom(seed) % 5 == 0);
            cycles++;
        end

        // A ZCD edge inside the clock hold
        // At power-up a flip can start with the ZCD just short of its trip point, so
        // the ending edge comes a few ns after the mode clock rose and is still held.
        above = 1'b0;
        #1000 pkp = 1'b1;
        #13 zcp = 1'b1;
        #0.5;
        check(!flip_on, "a ZCD edge inside the clock hold opens the flip switches");
        wait_mode(N_CHARGE, 500, "a ZCD edge inside the clock hold still ends the flip");
        #20;
        pkp = 1'b0;
        zcp = 1'b0;
        charge(1'b1, 1'b0);
        if (state === N_CONVERT) convert(1'b1);
        flip(1'b1, 1'b0, 1'b0);

        // Reset inside an on-time
        // The pulse runs through its on-time and off-time, and no pulse follows.
        wait_mode(P_CHARGE, 500, "in P_CHARGE before the convert");
        #1000 above = 1'b1;
        pkp = 1'b1;
        #20 pkp = 1'b0;
        check(state === P_CONVERT, "peak above VR starts a convert");
        @(posedge shp);
        #20 reset_n = 1'b0;
        #1;
        check(shp, "reset leaves the on-time running");
        @(posedge sls);
        #0.5;
        check(!shp, "the on-time ends on its timer under reset");
        @(negedge sls);
        #1;
        check(!shp && !shn, "no pulse starts under reset");
        wait_mode(P_CHARGE, 500, "a convert under reset returns to P_CHARGE");
        check_reset_state("reset in convert");
        #300 reset_n = 1'b1;
        above = 1'b0;

        // Reset at the peak of a P_FLIP
        // The flip ends on its crossing, then the N-side half opens once LXF is free.
        p_flip_start();
        #1200 reset_n = 1'b0;
        #1;
        check(flip_on && fpn, "reset leaves the flip running");
        #500 zcp = 1'b1;
        #0.5;
        check(!flip_on && fpn, "the flip under reset ends on its crossing");
        wait_mode(P_CHARGE, 500, "a flip under reset reaches P_CHARGE");
        #20;
        check_reset_state("reset after a P_FLIP");
        zcp = 1'b0;
        #300 reset_n = 1'b1;

        // Reset at the peak of an N_FLIP that times out
        p_flip_start();
        #500 zcp = 1'b1;
        #50 zcp = 1'b0;
        wait_mode(N_CHARGE, 500, "P_FLIP ends");
        #1000 pkn = 1'b1;
        #20 pkn = 1'b0;
        check(state === N_FLIP, "peak below VR starts N_FLIP");
        #1200 reset_n = 1'b0;
        #1;
        check(flip_on && fpn, "reset leaves the N_FLIP running");
        #1000;
        tail_flowing = 1'b1;
        tflip_done = 1'b1;
        #0.5;
        check(!flip_on && fpn && !clamp, "a timed-out N_FLIP under reset keeps the N-side half");
        #5;
        check(state === P_CHARGE, "a timed-out N_FLIP under reset reaches P_CHARGE");
        tail_end();
        check_reset_state("reset after a timed-out N_FLIP");
        #300 reset_n = 1'b1;

        // Reset in N_CHARGE
        p_flip_start();
        #500 zcp = 1'b1;
        #50 zcp = 1'b0;
        wait_mode(N_CHARGE, 500, "P_FLIP ends");
        #500 reset_n = 1'b0;
        #20;
        check_reset_state("reset in N_CHARGE");
        #300 reset_n = 1'b1;

        // Supply lost and restored
        #100 supply_ok = 1'b0;
        #10;
        check(state === P_CHARGE, "supply monitor: P_CHARGE");
        check({flip_on, fpn, shp, shn, sls} === 5'b0, "supply monitor: SFLIP and buck switches open");
        check(sdmp && clamp, "supply monitor: SDMP and LF clamp closed");
        #150 supply_ok = 1'b1;

        $display("sliph_ctrl_tb: %0d cycles, %0d pulses, %0d checks", cycles, pulses, checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

    // Bound the run
    initial begin
        #50ms;
        $display("FAIL: the bench timed out");
        $display("failures = %0d", failures + 1);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
