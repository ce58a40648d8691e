// Steady-state harness: the sequencer RTL around the real-number model. It runs from rest until the
// flips repeat, then measures net power over whole drive periods, and can write the state that presets the
// transistor window one lead time ahead of the zero crossing that ends a p-side conduction.

`timescale 1ns / 1ps

module model_tb;

    localparam real PERIOD_S = 10e-3;
    localparam int FLIPS_STORED = 1024;
    // The trigger falls on the clock grid, which slides against the drive, so flips scatter by up to a mV
    // in a pattern that repeats over tens of flips (20 at slow_cold). Steady state is judged on means over
    // SPAN flips against the SPAN before.
    localparam int SPAN = 16;

    logic        clk, en, mode, hold, cond_p, cond_n, rise_p, rise_n;
    logic [16:0] s;

    sequencer core (.clk(clk), .en(en), .mode(mode), .cond_p(cond_p), .cond_n(cond_n), .rise_p(rise_p),
                    .rise_n(rise_n), .hold(hold), .s(s));
    solflip_model model (.hold(hold), .s(s), .clk(clk), .cond_p(cond_p), .cond_n(cond_n), .rise_p(rise_p),
                         .rise_n(rise_n));

    // run settings
    int  mode_sshc, flips_max, periods_max, measure_periods;
    real tolerance, lead;
    bit  presets;

    initial begin
        if (!$value$plusargs("mode=%d", mode_sshc))
            mode_sshc = 1;
        if (!$value$plusargs("flips_max=%d", flips_max))
            flips_max = 400;
        if (!$value$plusargs("periods_max=%d", periods_max))
            periods_max = 250;
        if (!$value$plusargs("measure_periods=%d", measure_periods))
            measure_periods = 4;
        if (!$value$plusargs("tolerance_uv=%f", tolerance))
            tolerance = 200.0;
        tolerance *= 1e-6;
        presets = $value$plusargs("preset_lead_us=%f", lead);
        lead *= 1e-6;
        if (flips_max + 2 * measure_periods + 4 > FLIPS_STORED)
            $fatal(1, "model_tb: flips_max above %0d", FLIPS_STORED - 2 * measure_periods - 4);
        mode = mode_sshc != 0;
        en = 1'b0;
        #20us en = 1'b1;
    end

    // per flip: V(p) - V(n) at its start and end, motional charge during it, flying capacitors after it
    localparam int V_START = 0, V_END = 1, Q_DURING = 2, FLY = 3, QUANTITIES = 7;
    real record [FLIPS_STORED][QUANTITIES];
    real start_charge;
    int  flips;
    bit  steady;

    initial begin
        flips = 0;
        steady = 0;
    end

    // a run that never settles, or never flips, stops after periods_max drive periods
    initial begin
        #1us;
        wait (model.t > periods_max * PERIOD_S);
        $fatal(1, "model_tb: no steady state in %0d drive periods (%0d flips)", periods_max, flips);
    end

    always @(posedge hold) begin
        start_charge = model.q_motional;
        record[flips][V_START] = model.v_peh;
    end

    always @(negedge hold) begin
        record[flips][V_END] = model.v_peh;
        record[flips][Q_DURING] = model.q_motional - start_charge;
        for (int k = 0; k < 4; k++)
            record[flips][FLY + k] = model.v_fly[k + 1];
        flips++;
        if (flips >= 2 * SPAN && !steady) begin
            real change;
            change = 0.0;
            for (int quantity = 0; quantity < QUANTITIES; quantity++)
                if (quantity != Q_DURING)
                    change = max_abs(change, mean_change(quantity));
            if (change < tolerance) begin
                steady = 1;
                $display("settled_flips = %0d", flips);
                $display("settled_ms = %.3f", model.t * 1e3);
            end
        end
        if (flips >= flips_max && !steady)
            $fatal(1, "model_tb: no steady state after %0d flips", flips);
    end

    // mean of a quantity over the last SPAN flips less its mean over the SPAN before
    function automatic real mean_change(input int quantity);
        real recent, earlier;
        recent = 0.0;
        earlier = 0.0;
        for (int k = 0; k < SPAN; k++) begin
            recent += record[flips - 1 - k][quantity];
            earlier += record[flips - 1 - SPAN - k][quantity];
        end
        return (recent - earlier) / SPAN;
    endfunction

    function automatic real max_abs(input real so_far, input real value);
        real size;
        size = value < 0.0 ? -value : value;
        return size > so_far ? size : so_far;
    endfunction

    function automatic real abs_value(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // flip figures, averaged over the flips after a p-side conduction from first to last - 1
    task automatic report_flips(input int first, input int last);
        real sum_before, sum_after, sum_net, sum_fly [4];
        int count;
        sum_before = 0.0;
        sum_after = 0.0;
        sum_net = 0.0;
        count = 0;
        for (int k = 0; k < 4; k++)
            sum_fly[k] = 0.0;
        for (int flip = first; flip < last; flip++)
            if (record[flip][V_START] > 0.0) begin
                sum_before += record[flip][V_START];
                sum_after += abs_value(record[flip][V_END]);
                sum_net += abs_value(record[flip][V_END] - record[flip][Q_DURING] / model.C_PEH);
                for (int k = 0; k < 4; k++)
                    sum_fly[k] += record[flip][FLY + k];
                count++;
            end
        $display("flips_measured = %0d", count);
        $display("v_before_v = %.6f", sum_before / count);
        $display("v_after_v = %.6f", sum_after / count);
        $display("flip_eff_pct = %.4f", 100.0 * sum_after / sum_before);
        $display("flip_eff_net_pct = %.4f", 100.0 * sum_net / sum_before);
        for (int k = 0; k < 4; k++)
            $display("v_fly%0d_v = %.6f", k + 1, sum_fly[k] / count);
    endtask

    task automatic next_flip_after_p();
        do
            @(posedge hold);
        while (model.v_peh <= 0.0);
    endtask

    // power over whole periods, from one p-side flip to the one measure_periods later
    real t0, e_forward0, e_reversed0, e_idle0, e_load0, e_shunt0, vrec0;
    int  first;

    initial begin
        wait (steady);
        next_flip_after_p();
        first = flips;
        t0 = model.t;
        e_forward0 = model.e_forward;
        e_reversed0 = model.e_reversed;
        e_idle0 = model.e_idle;
        e_load0 = model.e_load;
        e_shunt0 = model.e_shunt;
        vrec0 = model.vrec;
        repeat (measure_periods)
            next_flip_after_p();
        @(negedge hold);
        report_flips(first, flips - 1);
        if (!model.flips_only) begin
            real span;
            span = model.t - t0;
            $display("periods = %0d", measure_periods);
            $display("measured_ms = %.3f", span * 1e3);
            $display("p_forward_uw = %.5f", (model.e_forward - e_forward0) / span * 1e6);
            $display("p_net_uw = %.5f",
                     (model.e_forward - e_forward0 - model.e_reversed + e_reversed0 - model.e_idle + e_idle0)
                     / span * 1e6);
            $display("p_load_uw = %.5f", (model.e_load - e_load0) / span * 1e6);
            $display("p_shunt_uw = %.5f", (model.e_shunt - e_shunt0) / span * 1e6);
            $display("vrec_v = %.6f", model.vrec);
            $display("vrec_drift_mv = %.4f", (model.vrec - vrec0) * 1e3);
        end
        charge_after_crossing();
        if (presets)
            write_presets();
        $finish;
    end

    // Net charge into C_L over the 2 ms after the zero crossing that ends the next p-side conduction, as the
    // window counts it: the diodes' forward less reverse charge, less the IP's idle current (zero when a run for
    // the flip alone leaves it out) and the load at the present vrec (+rl, open when not given). The end of the
    // flip that follows the crossing sets how long a transistor run that judges the flip alone must last.
    localparam real CHARGE_SPAN_S = 2e-3;

    task automatic charge_after_crossing();
        real crossing, q0, drawn, flip_end;
        @(negedge model.conducting_p);
        crossing = model.t;
        q0 = model.q_forward - model.q_reversed;
        flip_end = -1.0;
        fork
            begin
                @(negedge hold);
                flip_end = model.t - crossing;
            end
        join_none
        wait (model.t >= crossing + CHARGE_SPAN_S);
        if (flip_end > 0.0)
            $display("flip_end_us = %.3f", flip_end * 1e6);
        drawn = (model.i_idle + (model.r_load > 0.0 ? model.vrec / model.r_load : 0.0)) * CHARGE_SPAN_S;
        $display("q_diodes_2ms_nc = %.4f", (model.q_forward - model.q_reversed - q0) * 1e9);
        $display("q_cl_2ms_nc = %.4f", (model.q_forward - model.q_reversed - q0 - drawn) * 1e9);
    endtask

    // State one lead time before the zero crossing that ends the next p-side conduction. The steady
    // state repeats every drive period, so that crossing's time is taken one period ahead of the last.
    task automatic write_presets();
        real crossing;
        @(negedge model.conducting_p);
        crossing = model.t + PERIOD_S;
        wait (model.t >= crossing - lead);
        $display("preset_amp = %.6f", model.amplitude);
        $display("preset_phase_deg = %.6f", phase_degrees(model.omega * model.t));
        $display("preset_im0 = %.6e", model.i_motional);
        $display("preset_vcm0 = %.6f", model.v_cm);
        $display("preset_vpeh0 = %.6f", model.v_peh);
        for (int k = 1; k <= 4; k++)
            $display("preset_vfly%0d = %.6f", k, model.v_fly[k]);
        $display("preset_t_zero = %.6e", crossing - model.t);
    endtask

    function automatic real phase_degrees(input real radians);
        real turns;
        turns = radians / (2.0 * model.PI);
        return 360.0 * (turns - $floor(turns));
    endfunction

endmodule
