// Flip sequencer of the SSHC rectifier.
// A flip starts 16 clock cycles after an active diode stops conducting, with the polarity of that diode; while
// no diode has conducted since the last flip or reset, the peak detector's rise_p and rise_n stand in for cond,
// from 127 cycles after the last flip on.
// A flip holds both pass devices off and steps through nine phases of four cycles (only the short in
// Switch-only mode, sampled at the trigger), each phase's switches closed for its middle three cycles.
// The phase logic runs on a gated clock, and en low clears everything at once.

`timescale 1ns / 1ps

module sequencer (
    input  logic        clk,
    input  logic        en,
    input  logic        mode,     // 1 SSHC, 0 Switch-only
    input  logic        cond_p,
    input  logic        cond_n,
    input  logic        rise_p,
    input  logic        rise_n,
    output logic        hold,
    output logic [16:0] s
);

    localparam int QUIET_CYCLES = 16;
    localparam int BLANK_CYCLES = 127;
    localparam logic [3:0] SHORT_PHASE = 4'd4;
    localparam logic [3:0] LAST_PHASE = 4'd8;

    // cond, rise and mode synchronizers
    // mode comes from the system with no relation to clk, and sets both the first phase and sshc at the
    // trigger, so it is synchronized too: taken raw, the two could disagree and run the shares without
    // the returns.
    logic [1:0] sync_p, sync_n, sync_rise_p, sync_rise_n, sync_mode;
    always_ff @(posedge clk or negedge en)
        if (!en) begin
            sync_p      <= '0;
            sync_n      <= '0;
            sync_rise_p <= '0;
            sync_rise_n <= '0;
            sync_mode   <= '0;
        end else begin
            sync_p      <= {sync_p[0], cond_p};
            sync_n      <= {sync_n[0], cond_n};
            sync_rise_p <= {sync_rise_p[0], rise_p};
            sync_rise_n <= {sync_rise_n[0], rise_n};
            sync_mode   <= {sync_mode[0], mode};
        end

    logic conducting_p, conducting_n;
    assign conducting_p = sync_p[1];
    assign conducting_n = sync_n[1];

    logic armed, from_p, busy, done;

    // Blanking after a flip. The peak detector's hold capacitor starts empty after every flip, and where it has
    // caught up with its node, rise drops for 80 us at the typical corner while the node still rises, against
    // the 128 us of 16 quiet cycles at 125 kHz that would start a false flip. The drop ends within 500 us of
    // the flip at 1.5 V, and about 600 us at 1.8 V by the catch-up's slew; 127 cycles last 1.0 ms at the typical
    // 125 kHz, 0.82 ms at the fastest 1.8 V clock (154 kHz), 0.66 ms at the fastest 1.2 V one (194 kHz) and
    // 1.4 ms at the slowest (91 kHz), and the next peak comes 5 ms later.
    logic [6:0] blank;
    always_ff @(posedge clk or negedge en)
        if (!en)
            blank <= '0;
        else if (busy)
            blank <= 7'(BLANK_CYCLES);
        else if (blank != '0)
            blank <= blank - 7'd1;

    // A node's rise counts only while no diode has conducted since the last flip (idle), once blanking is over.
    logic idle, rise_counts, active_p, active_n;
    assign rise_counts = idle && blank == '0;
    assign active_p = conducting_p || (rise_counts && sync_rise_p[1]);
    assign active_n = conducting_n || (rise_counts && sync_rise_n[1]);

    // trigger
    logic [3:0] quiet;
    logic       trigger;
    assign trigger = armed && !busy && !active_p && !active_n && quiet == 4'(QUIET_CYCLES - 1);

    always_ff @(posedge clk or negedge en)
        if (!en) begin
            armed  <= 1'b0;
            from_p <= 1'b0;
            quiet  <= '0;
            busy   <= 1'b0;
            idle   <= 1'b1;
        end else begin
            if (busy) begin
                armed <= 1'b0;
                quiet <= '0;
            end else if (active_p || active_n) begin
                armed  <= 1'b1;
                from_p <= active_p;
                quiet  <= '0;
            end else if (armed && !trigger) begin
                quiet <= quiet + 4'd1;
            end

            if (conducting_p || conducting_n)
                idle <= 1'b0;
            else if (done)
                idle <= 1'b1;

            if (trigger)
                busy <= 1'b1;
            else if (done)
                busy <= 1'b0;
        end

    assign hold = busy;

    // phase clock gate
    logic phase_clk;
    clock_gate gate (.clk(clk), .enable(busy || trigger), .gated(phase_clk));

    // phase and cycle counters
    logic [3:0] phase;
    logic [1:0] cycle;
    logic       p_was_high, sshc;

    always_ff @(posedge phase_clk or negedge en)
        if (!en) begin
            phase      <= '0;
            cycle      <= '0;
            p_was_high <= 1'b0;
            sshc       <= 1'b0;
        end else if (trigger) begin
            phase      <= sync_mode[1] ? 4'd0 : SHORT_PHASE;
            cycle      <= '0;
            p_was_high <= from_p;
            sshc       <= sync_mode[1];
        end else if (busy) begin
            cycle <= cycle + 2'd1;
            if (cycle == 2'd3 && !done)
                phase <= phase + 4'd1;
        end

    assign done = busy && cycle == 2'd3 && phase == (sshc ? LAST_PHASE : SHORT_PHASE);

    // switch decode
    // Capacitor k shares through ka-p and kb-n when p was high, and returns through ka-n and kb-p.
    // s[4k-3] ka-p, s[4k-2] kb-n, s[4k-1] ka-n, s[4k] kb-p; s[0] shorts p to n.
    logic [16:0] closed;
    always_comb begin
        closed = '0;
        if (phase == SHORT_PHASE)
            closed[0] = 1'b1;
        else if (phase < SHORT_PHASE) begin
            if (p_was_high)
                closed[4 * phase + 1 +: 2] = 2'b11;
            else
                closed[4 * phase + 3 +: 2] = 2'b11;
        end else if (phase <= LAST_PHASE) begin
            if (p_was_high)
                closed[4 * (LAST_PHASE - phase) + 3 +: 2] = 2'b11;
            else
                closed[4 * (LAST_PHASE - phase) + 1 +: 2] = 2'b11;
        end
    end

    // Switch outputs change on the falling edge, half a cycle inside each phase.
    always_ff @(negedge phase_clk or negedge en)
        if (!en)
            s <= '0;
        else
            s <= (busy && cycle != 2'd3) ? closed : '0;

endmodule


// Latch-based clock gate: enable is taken while clk is low, so gated never glitches.
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);
    logic enable_latched;
    always_latch
        if (!clk)
            enable_latched = enable;
    assign gated = clk & enable_latched;
endmodule
