// Testbenches of the flip sequencer

`timescale 1ns / 1ps

// Checks shared by the benches. Every failed check adds one to failures and prints a line starting with FAIL.
// DELAY_NS allows for the cells' output delay after a clock edge.
module flip_checker #(
    parameter realtime DELAY_NS = 0.0
) (
    input logic        clk,
    input logic        en,
    input logic        hold,
    input logic [16:0] s
);
    localparam int SYNC_STAGES = 2;
    localparam int QUIET_CYCLES = 16;
    localparam int LATENCY = SYNC_STAGES + QUIET_CYCLES;
    localparam int BLANK_CYCLES = 127;
    localparam int SSHC_CYCLES = 36;
    localparam int SHORT_CYCLES = 4;
    localparam realtime TOLERANCE = DELAY_NS + 0.001;

    int failures = 0;
    int rises = 0;
    bit flip_allowed = 0;
    realtime period = 8000.0;
    realtime last_rise = -1.0, last_fall = -1.0, last_en_fall = -1.0;

    task automatic fail(input string check, input string message);
        failures++;
        $display("FAIL %s at %0.3f us: %s", check, $realtime / 1000.0, message);
    endtask

    // clock bookkeeping
    always @(posedge clk) begin
        if (last_rise >= 0.0)
            period = $realtime - last_rise;
        last_rise = $realtime;
        rises++;
    end

    always @(negedge clk)
        last_fall = $realtime;

    always @(negedge en)
        last_en_fall = $realtime;

    // switch map
    function automatic logic [16:0] pair(input int phase, input bit from_p);
        int k;
        bit share;
        if (phase == 5)
            return 17'b1;
        k = phase <= 4 ? phase : 10 - phase;
        share = phase <= 4;
        return (share == from_p) ? 17'b11 << (4 * k - 3) : 17'b11 << (4 * k - 1);
    endfunction

    function automatic bit one_phase(input logic [16:0] closed);
        if (closed == '0)
            return 1;
        for (int phase = 1; phase <= 9; phase++)
            if ((closed & ~pair(phase, 1)) == '0)
                return 1;
        return 0;
    endfunction

    function automatic bit near(input realtime t, input realtime edge_time);
        return edge_time >= 0.0 && t - edge_time >= 0.0 && t - edge_time <= TOLERANCE;
    endfunction

    // Switch monitor. Each change is checked 1 ps later, so that hold and s updated in the same time step are
    // seen together.
    logic [16:0] previous = '0;
    realtime opened_at = -1.0, hold_rose_at = -1.0;

    always @(s) begin : switch_monitor
        realtime changed;
        changed = $realtime;
        #0.001;
        if ($isunknown(s))
            fail("2 non-overlap", $sformatf("switch outputs unknown (%b)", s));
        else begin
            if (!one_phase(s))
                fail("2 non-overlap", $sformatf("switches of two phases closed together (%h)", s));
            if (s != '0 && hold !== 1'b1)
                fail("2 hold", $sformatf("switches %h closed while hold is low", s));
            if (en === 1'b0 && s != '0)
                fail("5 enable", $sformatf("switches %h closed while en is low", s));
            else if (en === 1'b1 && !near(changed, last_fall) && !near(changed, last_en_fall))
                fail("1 sequence", $sformatf("switches changed to %h away from a falling clock edge", s));
            if (previous != '0 && s != '0 && s != previous)
                fail("1 sequence", $sformatf("switches went from %h to %h without an open cycle", previous, s));
            if (previous == '0 && s != '0 && opened_at > hold_rose_at && changed - opened_at < period - TOLERANCE)
                fail("2 non-overlap", $sformatf("switches %h closed %0.3f us after the last phase opened",
                                                s, (changed - opened_at) / 1000.0));
            if (previous != '0 && s == '0)
                opened_at = changed;
        end
        previous = s;
    end

    always @(hold) begin : hold_monitor
        realtime changed;
        changed = $realtime;
        #0.001;
        if ($isunknown(hold))
            fail("1 sequence", "hold unknown");
        else if (en === 1'b0 && hold === 1'b1)
            fail("5 enable", "hold high while en is low");
        else if (en === 1'b1 && !near(changed, last_rise) && !near(changed, last_en_fall))
            fail("1 sequence", $sformatf("hold went %b away from a rising clock edge", hold));
        if (hold === 1'b1) begin
            hold_rose_at = changed;
            if (!flip_allowed)
                fail("flip", "flip with no trigger");
        end
    end

    // Wait for the middle of the next high or low half of the clock.
    task automatic high_half();
        @(posedge clk);
        #(period / 4);
    endtask

    task automatic low_half();
        @(negedge clk);
        #(period / 4);
    endtask

    // Checks that nothing happens for a number of cycles.
    task automatic expect_quiet(input string check, input int cycles);
        bit reported;
        reported = 0;
        repeat (cycles) begin
            high_half();
            if ((hold !== 1'b0 || s !== '0) && !reported) begin
                fail(check, $sformatf("hold %b, switches %h where the sequencer should be idle", hold, s));
                reported = 1;
            end
        end
    endtask

    // Finds the flip that should start at the rising edge numbered trigger, searching a few cycles either side,
    // and returns the edge at which hold rose (0 if none).
    task automatic find_flip(input string check, input int trigger, output int start);
        int last;
        bit was_low;
        start = 0;
        last = trigger + 8;
        was_low = hold === 1'b0;
        flip_allowed = 1;
        while (rises < last) begin
            high_half();
            if (hold === 1'b1 && was_low) begin
                start = rises;
                break;
            end
            was_low = hold === 1'b0;
        end
        flip_allowed = 0;
        if (start == 0)
            fail(check, $sformatf("no flip by edge %0d, expected at edge %0d", last, trigger));
        else if (start != trigger)
            fail(check, $sformatf("flip started at edge %0d, expected at edge %0d", start, trigger));
    endtask

    // Steps through a flip from its first cycle (called in the middle of its high half), comparing hold and the
    // switches with the expected map in the middle of every half cycle. One failure is counted a phase.
    task automatic follow_flip(input string check, input bit from_p, input bit sshc);
        int cycles, phase;
        logic [16:0] expected, seen;
        bit [9:0] bad;
        string side, kind;
        cycles = sshc ? SSHC_CYCLES : SHORT_CYCLES;
        bad = '0;
        side = from_p ? "p" : "n";
        kind = sshc ? "SSHC" : "Switch-only";
        for (int cycle = 0; cycle < cycles; cycle++) begin
            phase = sshc ? cycle / 4 + 1 : 5;
            if (cycle > 0)
                high_half();
            expected = (cycle % 4 != 0) ? pair(phase, from_p) : '0;
            seen = s;
            if ((seen !== expected || hold !== 1'b1) && !bad[phase]) begin
                fail(check, $sformatf("phase %0d (%s, %s) cycle %0d high: hold %b, switches %h, expected %h",
                                      phase, side, kind, cycle % 4, hold, seen, expected));
                bad[phase] = 1;
            end
            low_half();
            expected = (cycle % 4 != 3) ? pair(phase, from_p) : '0;
            seen = s;
            if ((seen !== expected || hold !== 1'b1) && !bad[phase]) begin
                fail(check, $sformatf("phase %0d (%s, %s) cycle %0d low: hold %b, switches %h, expected %h",
                                      phase, side, kind, cycle % 4, hold, seen, expected));
                bad[phase] = 1;
            end
        end
        high_half();
        if (hold !== 1'b0 || s !== '0)
            fail(check, $sformatf("flip did not end after %0d cycles: hold %b, switches %h", cycles, hold, s));
    endtask

    task automatic check_flip(input string check, input bit from_p, input bit sshc, input int trigger);
        int start;
        find_flip(check, trigger, start);
        if (start != 0)
            follow_flip(check, from_p, sshc);
    endtask
endmodule


// Directed checks with the testbench driving cond and rise. Inputs change in the middle of a low clock half.
module sequencer_tb #(
    parameter realtime DELAY_NS = 0.0
);
    localparam realtime PERIOD = 8000.0;
    localparam bit P = 1, N = 0;
    localparam bit SSHC = 1, SHORT = 0;

    logic clk = 0, en = 0, mode = 1;
    logic cond_p = 0, cond_n = 0, rise_p = 0, rise_n = 0;
    logic hold;
    logic [16:0] s;

    sequencer dut (
        .clk(clk), .en(en), .mode(mode), .cond_p(cond_p), .cond_n(cond_n), .rise_p(rise_p), .rise_n(rise_n),
        .hold(hold), .s(s)
    );

    flip_checker #(.DELAY_NS(DELAY_NS)) check (.clk(clk), .en(en), .hold(hold), .s(s));

    always #(PERIOD / 2) clk = ~clk;

    // stimulus
    task automatic wait_cycles(input int cycles);
        repeat (cycles) check.low_half();
    endtask

    task automatic set_cond(input bit p_side, input logic value);
        if (p_side)
            cond_p = value;
        else
            cond_n = value;
    endtask

    task automatic set_rise(input bit p_side, input logic value);
        if (p_side)
            rise_p = value;
        else
            rise_n = value;
    endtask

    // A conduction or rise of some cycles; trigger is the edge at which the flip should start.
    task automatic conduct(input bit p_side, input int cycles, output int trigger);
        set_cond(p_side, 1);
        wait_cycles(cycles);
        set_cond(p_side, 0);
        trigger = check.rises + check.LATENCY;
    endtask

    task automatic rise(input bit p_side, input int cycles, output int trigger);
        set_rise(p_side, 1);
        wait_cycles(cycles);
        set_rise(p_side, 0);
        trigger = check.rises + check.LATENCY;
    endtask

    // en dropped in a phase (0 is the quiet wait, 10 the gap after phase 2), checked 10 ns later, then raised
    // again. No flip may follow without a new trigger, and the next conduction must flip normally.
    task automatic drop_enable(input int phase, input bit sshc);
        int trigger, start, cycle;
        string where;
        mode = sshc;
        if (phase == 0)
            where = "quiet wait";
        else if (phase == 10)
            where = "gap after phase 2";
        else
            where = $sformatf("phase %0d", phase);
        conduct(phase % 2 ? P : N, 6, trigger);
        if (phase == 0)
            wait_cycles(8);
        else begin
            check.find_flip({"5 enable ", where}, trigger, start);
            cycle = !sshc ? 1 : phase == 10 ? 7 : 4 * (phase - 1) + 1;
            repeat (cycle) check.high_half();
            if (phase % 2 == 0)
                #(PERIOD / 2);
            if (hold !== 1'b1 || (phase != 10 && s == '0))
                check.fail({"5 enable ", where}, $sformatf("flip not where the drop was aimed: hold %b, switches %h",
                                                            hold, s));
        end
        en = 0;
        #10;
        if (hold !== 1'b0 || s !== '0)
            check.fail({"5 enable ", where}, $sformatf("hold %b, switches %h 10 ns after en fell", hold, s));
        check.expect_quiet({"5 enable ", where, ", en low"}, 3);
        check.low_half();
        en = 1;
        check.expect_quiet({"5 enable ", where, ", after en"}, 40);
        conduct(phase % 2 ? N : P, 6, trigger);
        check.check_flip({"5 enable ", where, ", first flip after en"}, phase % 2 ? N : P, sshc, trigger);
    endtask

    // Pulses on one input: high and low cycles alternate, and the last low lasts.
    task automatic chatter(input bit p_side, input int pattern[], output int trigger);
        foreach (pattern[i]) begin
            set_cond(p_side, i % 2 == 0);
            wait_cycles(pattern[i]);
        end
        set_cond(p_side, 0);
        trigger = check.rises + check.LATENCY;
    endtask

    int trigger;
    int gaps_p[] = '{2, 15, 1, 1, 3, 10, 2, 15, 1};
    int gaps_n[] = '{4, 7, 2, 15, 5};

    initial begin
        // reset
        wait_cycles(3);
        en = 1;
        check.expect_quiet("5 enable, first start", 40);

        // 1, 3: both polarities in both modes
        conduct(P, 20, trigger);
        check.check_flip("1 sequence, p", P, SSHC, trigger);
        conduct(N, 20, trigger);
        check.check_flip("1 sequence, n", N, SSHC, trigger);
        mode = 0;
        conduct(P, 20, trigger);
        check.check_flip("1 sequence, p Switch-only", P, SHORT, trigger);
        conduct(N, 20, trigger);
        check.check_flip("1 sequence, n Switch-only", N, SHORT, trigger);
        mode = 1;

        // 3: one diode after the other
        conduct(P, 10, trigger);
        wait_cycles(5);
        conduct(N, 10, trigger);
        check.check_flip("3 polarity, p then n", N, SSHC, trigger);
        conduct(N, 10, trigger);
        wait_cycles(12);
        conduct(P, 3, trigger);
        check.check_flip("3 polarity, n then p", P, SSHC, trigger);
        cond_p = 1;
        wait_cycles(5);
        cond_n = 1;
        wait_cycles(3);
        cond_p = 0;
        wait_cycles(4);
        cond_n = 0;
        trigger = check.rises + check.LATENCY;
        check.check_flip("3 polarity, p overlapped by n", N, SSHC, trigger);
        cond_n = 1;
        wait_cycles(5);
        cond_p = 1;
        wait_cycles(3);
        cond_n = 0;
        wait_cycles(4);
        cond_p = 0;
        trigger = check.rises + check.LATENCY;
        check.check_flip("3 polarity, n overlapped by p", P, SSHC, trigger);

        // 4: mode changed during a flip is not taken by that flip, and is taken by the next
        conduct(P, 10, trigger);
        fork
            check.check_flip("4 mode, SSHC to Switch-only during the flip", P, SSHC, trigger);
            begin
                wait (hold === 1'b1);
                wait_cycles(10);
                mode = 0;
            end
        join
        conduct(N, 10, trigger);
        fork
            check.check_flip("4 mode, Switch-only taken at the next trigger", N, SHORT, trigger);
            begin
                wait (hold === 1'b1);
                wait_cycles(1);
                mode = 1;
            end
        join
        conduct(P, 10, trigger);
        check.check_flip("4 mode, SSHC taken at the next trigger", P, SSHC, trigger);

        // 4: mode changed in the quiet wait, the last time just ahead of its two synchronizer stages
        conduct(N, 10, trigger);
        wait_cycles(10);
        mode = 0;
        check.check_flip("4 mode, Switch-only set in the quiet wait", N, SHORT, trigger);
        conduct(P, 10, trigger);
        wait_cycles(check.LATENCY - 3);
        mode = 1;
        check.check_flip("4 mode, SSHC set just before the trigger", P, SSHC, trigger);

        // 5: en dropped in every phase, in the quiet wait and in a gap
        for (int phase = 0; phase <= 10; phase++)
            drop_enable(phase, SSHC);
        drop_enable(5, SHORT);
        mode = 1;

        // 6: chattering cond
        chatter(P, gaps_p, trigger);
        check.check_flip("6 chatter, p", P, SSHC, trigger);
        chatter(N, gaps_n, trigger);
        check.check_flip("6 chatter, n", N, SSHC, trigger);

        // 7: idle trigger, each rise once the blanking after the last flip is over
        wait_cycles(check.BLANK_CYCLES);
        rise(P, 3, trigger);
        check.check_flip("7 idle, rise_p", P, SSHC, trigger);
        wait_cycles(check.BLANK_CYCLES);
        rise(N, 3, trigger);
        check.check_flip("7 idle, rise_n", N, SSHC, trigger);
        wait_cycles(check.BLANK_CYCLES);
        rise(P, 1, trigger);
        wait_cycles(6);
        rise(N, 1, trigger);
        check.check_flip("7 idle, rise_p then rise_n", N, SSHC, trigger);

        // 7: a rise after a conduction since the last flip is ignored
        wait_cycles(check.BLANK_CYCLES);
        conduct(P, 10, trigger);
        wait_cycles(4);
        rise_n = 1;
        wait_cycles(3);
        rise_n = 0;
        check.check_flip("7 idle, rise_n after p conduction", P, SSHC, trigger);
        wait_cycles(check.BLANK_CYCLES);
        cond_n = 1;
        wait_cycles(4);
        rise_p = 1;
        wait_cycles(3);
        rise_p = 0;
        wait_cycles(3);
        cond_n = 0;
        trigger = check.rises + check.LATENCY;
        wait_cycles(9);
        rise_p = 1;
        wait_cycles(2);
        rise_p = 0;
        check.check_flip("7 idle, rise_p during and after n conduction", N, SSHC, trigger);

        // 7: a rise inside a flip is ignored
        wait_cycles(check.BLANK_CYCLES);
        rise(P, 2, trigger);
        fork
            check.check_flip("7 idle, rise_n inside an SSHC flip", P, SSHC, trigger);
            begin
                wait (hold === 1'b1);
                wait_cycles(8);
                rise_n = 1;
                wait_cycles(4);
                rise_n = 0;
            end
        join
        check.expect_quiet("7 idle, after a rise inside an SSHC flip", 60);
        mode = 0;
        wait_cycles(check.BLANK_CYCLES);
        rise(N, 2, trigger);
        fork
            check.check_flip("7 idle, rise_p inside a Switch-only flip", N, SHORT, trigger);
            begin
                wait (hold === 1'b1);
                rise_p = 1;
                wait_cycles(1);
                rise_p = 0;
            end
        join
        check.expect_quiet("7 idle, after a rise inside a Switch-only flip", 60);
        mode = 1;

        // 10: blanking. After a flip the peak detector's rise can drop while its hold capacitor catches up with
        // its node. A drop inside the blanking, even one longer than the quiet wait, starts no flip, and neither
        // does a fall that stays low; the first fall after the blanking does.
        wait_cycles(check.BLANK_CYCLES);
        rise(P, 3, trigger);
        check.check_flip("10 blanking, flip ahead of the drop", P, SSHC, trigger);
        rise_n = 1;
        wait_cycles(40);
        rise_n = 0;
        check.expect_quiet("10 blanking, rise_n low for 30 cycles inside the blanking", 30);
        check.low_half();
        rise_n = 1;
        wait_cycles(check.BLANK_CYCLES);
        rise_n = 0;
        trigger = check.rises + check.LATENCY;
        check.check_flip("10 blanking, the fall after the blanking", N, SSHC, trigger);
        rise_p = 1;
        wait_cycles(20);
        rise_p = 0;
        check.expect_quiet("10 blanking, a fall inside the blanking", check.BLANK_CYCLES + 40);

        // 9: the ring oscillator no longer makes runts (none at any corner over 10 mismatch samples), so no
        // runt is driven here.

        $display("failures = %0d", check.failures);
        $finish;
    end

    // Stop on simulated time in case a wait never ends.
    initial begin
        #200ms;
        check.fail("bench", "time limit reached");
        $display("failures = %0d", check.failures);
        $finish;
    end
endmodule


// Loop through the real-number model, from rest with vrec held (+vrec=V). Each flip must start LATENCY edges
// after its trigger fell (the last cond since the previous flip, or the last rise if no diode conducted) and
// take that side's polarity. Over the last half of the run every flip must come from a conduction.
module sequencer_model_tb;
    localparam int PERIODS = 8;
    localparam int LATE_PERIODS = PERIODS / 2;
    localparam realtime DRIVE_PERIOD = 10ms;

    logic en, mode = 1;
    logic clk, cond_p, cond_n, rise_p, rise_n, hold;
    logic [16:0] s;

    sequencer dut (
        .clk(clk), .en(en), .mode(mode), .cond_p(cond_p), .cond_n(cond_n), .rise_p(rise_p), .rise_n(rise_n),
        .hold(hold), .s(s)
    );

    solflip_model model (
        .hold(hold), .s(s), .clk(clk), .cond_p(cond_p), .cond_n(cond_n), .rise_p(rise_p), .rise_n(rise_n)
    );

    flip_checker check (.clk(clk), .en(en), .hold(hold), .s(s));

    // trigger sources since the last flip, with the edge count at their fall
    bit conducted = 0, rose = 0, cond_side, rise_side, verbose;
    int cond_fall, rise_fall;

    always @(posedge cond_p or posedge cond_n)
        conducted = 1;

    always @(negedge cond_p) begin
        cond_side = 1;
        cond_fall = check.rises;
    end

    always @(negedge cond_n) begin
        cond_side = 0;
        cond_fall = check.rises;
    end

    // A rise counts from the end of the blanking after the last flip, and from the start before the first.
    bit flipped = 0;
    int flip_end;

    always @(negedge hold)
        if (check.rises > 0) begin
            flipped = 1;
            flip_end = check.rises;
        end

    always @(negedge rise_p)
        if (!hold && (!flipped || check.rises > flip_end + check.BLANK_CYCLES)) begin
            rose = 1;
            rise_side = 1;
            rise_fall = check.rises;
        end

    always @(negedge rise_n)
        if (!hold && (!flipped || check.rises > flip_end + check.BLANK_CYCLES)) begin
            rose = 1;
            rise_side = 0;
            rise_fall = check.rises;
        end

    // flips
    int flips = 0, conduction_flips = 0, late_flips = 0, late_conduction_flips = 0;
    bit previous_side;
    realtime late_start = (PERIODS - LATE_PERIODS) * DRIVE_PERIOD;

    always @(posedge hold) begin : flip
        bit side, from_conduction;
        int expected;
        string label, source;
        from_conduction = conducted;
        side = conducted ? cond_side : rise_side;
        expected = (conducted ? cond_fall : rise_fall) + check.LATENCY;
        label = $sformatf("8 model, flip %0d", flips + 1);
        if (conducted)
            source = "conduction";
        else if (rose)
            source = "idle trigger";
        else
            source = "no trigger";
        if (verbose)
            $display("flip %0d at %0.3f ms: %s, %s side, edge %0d, expected %0d, v_peh %0.4f V", flips + 1,
                     $realtime / 1e6, source, side ? "p" : "n", check.rises, expected, model.v_peh);
        if (!conducted && !rose)
            check.fail(label, "flip with neither a conduction nor a rise since the last flip");
        else if (check.rises != expected)
            check.fail(label, $sformatf("flip at edge %0d, %0d edges after its trigger fell, expected %0d",
                                        check.rises, check.rises - expected + check.LATENCY, check.LATENCY));
        if (flips > 0 && side == previous_side)
            check.fail(label, $sformatf("second flip in a row with %s polarity", side ? "p" : "n"));
        flips++;
        conduction_flips += from_conduction;
        if ($realtime >= late_start) begin
            late_flips++;
            late_conduction_flips += from_conduction;
        end
        previous_side = side;
        conducted = 0;
        rose = 0;
        #(check.period / 4);
        check.follow_flip(label, side, 1);
    end

    initial begin
        verbose = $test$plusargs("verbose");
        check.flip_allowed = 1;

        // The model steps by zero while hold is unknown, so en falls at 0.5 ns to clear hold before its first
        // step at 2 ns.
        #0.5 en = 0;
        #20us;
        en = 1;
        #(PERIODS * DRIVE_PERIOD);
        if (late_conduction_flips < 2 * LATE_PERIODS)
            check.fail("8 model", $sformatf("%0d conduction flips over the last %0d periods, expected %0d",
                                            late_conduction_flips, LATE_PERIODS, 2 * LATE_PERIODS));
        if (late_flips != late_conduction_flips)
            check.fail("8 model", $sformatf("%0d idle-triggered flips over the last %0d periods",
                                            late_flips - late_conduction_flips, LATE_PERIODS));
        if (verbose)
            $display("%0d flips, %0d from conduction, vrec %0.3f V", flips, conduction_flips, model.vrec);
        $display("failures = %0d", check.failures);
        $finish;
    end
endmodule


// Reset test. Registers start unknown with en low and the clock running, and after en rises every output bit
// must be known at every check, through 64 quiet cycles and one flip.
module sequencer_reset_tb;
    localparam realtime PERIOD = 8000.0;

    logic clk = 0, en = 0, mode = 1;
    logic cond_p = 0, cond_n = 0, rise_p = 0, rise_n = 0;
    logic hold;
    logic [16:0] s;
    logic [17:0] unknown = '0;

    sequencer dut (
        .clk(clk), .en(en), .mode(mode), .cond_p(cond_p), .cond_n(cond_n), .rise_p(rise_p), .rise_n(rise_n),
        .hold(hold), .s(s)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic sample();
        logic [17:0] outputs;
        outputs = {hold, s};
        for (int i = 0; i < 18; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !unknown[i]) begin
                unknown[i] = 1;
                $display("FAIL reset at %0.3f us: output bit %0d is %b", $realtime / 1000.0, i, outputs[i]);
            end
    endtask

    task automatic half_cycles(input int count);
        repeat (count) begin
            #(PERIOD / 2);
            sample();
        end
    endtask

    initial begin
        #(4.25 * PERIOD);
        en = 1;
        #10;
        sample();
        half_cycles(128);
        cond_p = 1;
        half_cycles(20);
        cond_p = 0;
        half_cycles(120);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end
endmodule
