// Real-number model of the Solflip analog part: the loaded Van Dyke transducer with C_peh, the bridge of
// two active diodes over the NMOS pair, the 17 switches with the four flying capacitors, the shunt
// regulator on vrec, the peak detector and the ring oscillator. The sequencer closes the loop through
// hold and s. Time advances in fixed steps, and each step applies the element equations in turn.
// The block figures (loop resistances, leakage, diode drop and delays, idle current, clock, regulator)
// come from a parameter file that the model bench writes from the corner's block runs.

`timescale 1ns / 1ps

module solflip_model (
    input  logic        hold,
    input  logic [16:0] s,
    output logic        clk,
    output logic        cond_p,
    output logic        cond_n,
    output logic        rise_p,
    output logic        rise_n
);

    // transducer and off-chip parts
    localparam real C_PEH = 100e-9;
    localparam real C_M = 5.3e-9;
    localparam real L_M = 478.0;
    localparam real R_M = 30e3;
    localparam real F_DRIVE = 100.0;
    localparam real C_FLY = 100e-9;
    localparam real C_L = 10e-6;
    localparam real PI = 3.14159265358979;

    // steps: fine while the switches may move, coarse between flips
    localparam real STEP_FLIP_S = 0.25e-6;
    localparam real STEP_IDLE_S = 1e-6;

    // block figures
    real r_pair_direct [1:4];   // ka-p with kb-n closed (share when p is high)
    real r_pair_crossed [1:4];  // ka-n with kb-p closed (return when p is high)
    real r_short, leak, f_clock, drop, offset, cond_delay, q_reverse, i_idle, v_regulated, r_regulator;

    // run settings
    real v_open_circuit;        // open-circuit amplitude of the drive
    real v_held;                // vrec held here when given, else vrec floats on C_L and R_L
    real r_load;
    bit  vrec_held;
    bit  flips_only;

    // state
    real t, amplitude, omega;
    real i_motional, v_cm, v_peh, vrec;
    real v_fly [1:4];

    // accumulators that the harnesses read
    real q_motional, q_forward, q_reversed, e_forward, e_reversed, e_idle, e_load, e_shunt;

    // parameter file
    // The last three feed only the power balance, so a run for the flip alone (+flips_only) may leave them
    // out; they then count as zero.
    localparam int PARAMETERS = 18;
    localparam int FLIP_PARAMETERS = 15;
    string names [PARAMETERS];
    real   values [PARAMETERS];
    bit    seen [PARAMETERS];

    function automatic int index_of(input string name);
        for (int k = 0; k < PARAMETERS; k++)
            if (names[k] == name)
                return k;
        return -1;
    endfunction

    function automatic real figure(input string name);
        return values[index_of(name)];
    endfunction

    task automatic read_parameters(input string path);
        integer fd, fields, index;
        string line, name, tail;
        real value;

        names = '{"r_share1_ohm", "r_return1_ohm", "r_share2_ohm", "r_return2_ohm", "r_share3_ohm",
                  "r_return3_ohm", "r_share4_ohm", "r_return4_ohm", "r_short_ohm", "leak_na", "f_khz",
                  "drop_mv", "offset_mv", "cond_delay_us", "q_rev_nc", "i_idle_na", "vreg_v", "r_reg_ohm"};
        foreach (seen[k]) begin
            seen[k] = 0;
            values[k] = 0.0;
        end
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "solflip_model: cannot open parameter file %s", path);
        while ($fgets(line, fd)) begin
            for (int k = 0; k < line.len(); k++)
                if (line[k] == "#") begin
                    line = line.substr(0, k - 1);
                    break;
                end
            fields = $sscanf(line, "%s %f %s", name, value, tail);
            if (fields <= 0)
                continue;
            if (fields != 2)
                $fatal(1, "solflip_model: cannot read line '%s' of %s", line, path);
            index = index_of(name);
            if (index < 0)
                $fatal(1, "solflip_model: unknown parameter %s in %s", name, path);
            if (seen[index])
                $fatal(1, "solflip_model: %s given twice in %s", name, path);
            if (value != value || value > 1e30 || value < 0.0)
                $fatal(1, "solflip_model: %s = %g in %s is not a finite non-negative figure", name, value, path);
            seen[index] = 1;
            values[index] = value;
        end
        $fclose(fd);
        foreach (seen[k])
            if (!seen[k] && !(flips_only && k >= FLIP_PARAMETERS))
                $fatal(1, "solflip_model: %s missing from %s", names[k], path);

        r_pair_direct[1] = figure("r_share1_ohm");
        r_pair_direct[2] = figure("r_share2_ohm");
        r_pair_direct[3] = figure("r_share3_ohm");
        r_pair_direct[4] = figure("r_share4_ohm");
        r_pair_crossed[1] = figure("r_return1_ohm");
        r_pair_crossed[2] = figure("r_return2_ohm");
        r_pair_crossed[3] = figure("r_return3_ohm");
        r_pair_crossed[4] = figure("r_return4_ohm");
        r_short = figure("r_short_ohm");
        leak = figure("leak_na") * 1e-9;
        f_clock = figure("f_khz") * 1e3;
        drop = figure("drop_mv") * 1e-3;
        offset = figure("offset_mv") * 1e-3;
        cond_delay = figure("cond_delay_us") * 1e-6;
        q_reverse = figure("q_rev_nc") * 1e-9;
        i_idle = figure("i_idle_na") * 1e-9;
        v_regulated = figure("vreg_v");
        r_regulator = figure("r_reg_ohm");
        if (f_clock <= 0.0 || r_short <= 0.0 || (r_regulator <= 0.0 && !flips_only))
            $fatal(1, "solflip_model: f_khz, r_short_ohm and r_reg_ohm must be above zero in %s", path);
        for (int k = 1; k <= 4; k++)
            if (r_pair_direct[k] <= 0.0 || r_pair_crossed[k] <= 0.0)
                $fatal(1, "solflip_model: loop resistances must be above zero in %s", path);
    endtask

    // Source amplitude behind the branch that gives v_open_circuit across C_peh with nothing connected:
    // |Z_branch + Z_peh| / |Z_peh|, with Z_branch = R_M + j(w L_M - 1/(w C_M)) and Z_peh = -j/(w C_PEH).
    function automatic real drive_amplitude(input real v_oc);
        real w, x_branch, x_peh;
        w = 2.0 * PI * F_DRIVE;
        x_branch = w * L_M - 1.0 / (w * C_M);
        x_peh = -1.0 / (w * C_PEH);
        return v_oc * $sqrt(R_M * R_M + (x_branch + x_peh) * (x_branch + x_peh)) / (-x_peh);
    endfunction

    // Backward-Euler conductance of a branch R in series with C over one step, in coulombs per volt:
    // q = g (v_peh_new - v_c_old).
    function automatic real branch_g(input real r, input real c, input real dt);
        return (dt / r) / (1.0 + dt / (r * c));
    endfunction

    initial begin
        string path;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "solflip_model: no +params=FILE");
        flips_only = $test$plusargs("flips_only");
        read_parameters(path);
        if (!$value$plusargs("v_oc=%f", v_open_circuit))
            v_open_circuit = 1.5;
        vrec_held = $value$plusargs("vrec=%f", v_held);
        if (!$value$plusargs("rl=%f", r_load))
            r_load = 0.0;
        if (!vrec_held && !$value$plusargs("vrec0=%f", vrec))
            $fatal(1, "solflip_model: give +vrec=V to hold vrec, or +vrec0=V to let it float from V");
        if (flips_only && !vrec_held)
            $fatal(1, "solflip_model: +flips_only needs vrec held (+vrec=V)");

        omega = 2.0 * PI * F_DRIVE;
        amplitude = drive_amplitude(v_open_circuit);
        t = 0.0;
        i_motional = 0.0;
        v_cm = 0.0;
        v_peh = 0.0;
        if (vrec_held)
            vrec = v_held;
        foreach (v_fly[k])
            v_fly[k] = 0.0;
        q_motional = 0.0;
        q_forward = 0.0;
        q_reversed = 0.0;
        e_forward = 0.0;
        e_reversed = 0.0;
        e_idle = 0.0;
        e_load = 0.0;
        e_shunt = 0.0;
        clk = 1'b0;
        cond_p = 1'b0;
        cond_n = 1'b0;
        rise_p = 1'b0;
        rise_n = 1'b0;
    end

    // ring oscillator
    always begin
        #1;
        forever #(0.5e9 / f_clock) clk = ~clk;
    end

    // element equations, one step at a time
    real dt, source, c_sum, q_sum, v_free, dq, q_diode, i_shunt, i_load;
    real g_branch [0:4];
    real v_branch [0:4];
    real sign_branch [0:4];
    bit  conducting_p, conducting_n, held;
    real end_p, end_n;

    initial begin
        end_p = -1.0;
        end_n = -1.0;
        conducting_p = 0;
        conducting_n = 0;
        #2;
        forever begin
            // hold is unknown until the sequencer's first clock edge, and counts as low until then
            held = hold === 1'b1;
            dt = held ? STEP_FLIP_S : STEP_IDLE_S;

            // motional branch: L di/dt = v_source - R i - v_cm - v_peh, C_M dv_cm/dt = i
            source = amplitude * $sin(omega * t);
            i_motional += (source - R_M * i_motional - v_cm - v_peh) / L_M * dt;
            v_cm += i_motional / C_M * dt;
            q_motional += i_motional * dt;

            // switch network: C_peh joined through each closed loop to a flying capacitor, seen at p - n
            // with sign +1 (ka-p, kb-n) or -1 (ka-n, kb-p); s0 joins p to n through r_short.
            for (int k = 0; k <= 4; k++) begin
                g_branch[k] = 0.0;
                v_branch[k] = 0.0;
                sign_branch[k] = 0.0;
            end
            if (s[0])
                g_branch[0] = dt / r_short;
            for (int k = 1; k <= 4; k++) begin
                if (s[4 * k - 3] && s[4 * k - 2] && !(s[4 * k - 1] && s[4 * k])) begin
                    g_branch[k] = branch_g(r_pair_direct[k], C_FLY, dt);
                    sign_branch[k] = 1.0;
                end else if (s[4 * k - 1] && s[4 * k] && !(s[4 * k - 3] && s[4 * k - 2])) begin
                    g_branch[k] = branch_g(r_pair_crossed[k], C_FLY, dt);
                    sign_branch[k] = -1.0;
                end
                v_branch[k] = sign_branch[k] * v_fly[k];
            end
            c_sum = C_PEH;
            q_sum = C_PEH * v_peh + i_motional * dt;
            for (int k = 0; k <= 4; k++) begin
                c_sum += g_branch[k];
                q_sum += g_branch[k] * v_branch[k];
            end

            q_diode = 0.0;
            if (c_sum > C_PEH) begin
                // C_peh v_new + sum g (v_new - v_branch) = C_peh v + i dt
                v_peh = q_sum / c_sum;
                for (int k = 1; k <= 4; k++)
                    if (g_branch[k] > 0.0) begin
                        dq = g_branch[k] * (v_peh - v_branch[k]);
                        v_fly[k] += sign_branch[k] * dq / C_FLY;
                    end
                conducting_p = 0;
                conducting_n = 0;
            end else begin
                // bridge: a diode turns on once |v_peh| passes vrec by its offset while the motional current
                // flows its way, and stays on until that current reverses, holding |v_peh| at most drop above
                // vrec and passing the excess charge to vrec. The drop is above the offset, so without the
                // current's direction a diode that has just turned off would turn on again at once.
                v_free = v_peh + i_motional * dt / C_PEH;
                if (conducting_p && (held || i_motional <= 0.0)) begin
                    conducting_p = 0;
                    end_p = t;
                    q_reversed += q_reverse;
                    e_reversed += vrec * q_reverse;
                end
                if (conducting_n && (held || i_motional >= 0.0)) begin
                    conducting_n = 0;
                    end_n = t;
                    q_reversed += q_reverse;
                    e_reversed += vrec * q_reverse;
                end
                if (!held && !conducting_p && !conducting_n && v_free > vrec + offset && i_motional > 0.0)
                    conducting_p = 1;
                if (!held && !conducting_p && !conducting_n && v_free < -(vrec + offset) && i_motional < 0.0)
                    conducting_n = 1;
                v_peh = v_free;
                if (conducting_p && v_free > vrec + drop) begin
                    q_diode = (v_free - vrec - drop) * C_PEH;
                    v_peh = vrec + drop;
                end
                if (conducting_n && v_free < -(vrec + drop)) begin
                    q_diode = (-(vrec + drop) - v_free) * C_PEH;
                    v_peh = -(vrec + drop);
                end
                q_forward += q_diode;
                e_forward += vrec * q_diode;
            end

            // off-leakage drains each flying capacitor toward zero
            for (int k = 1; k <= 4; k++)
                if (v_fly[k] > 0.0)
                    v_fly[k] = (v_fly[k] - leak * dt / C_FLY > 0.0) ? v_fly[k] - leak * dt / C_FLY : 0.0;
                else
                    v_fly[k] = (v_fly[k] + leak * dt / C_FLY < 0.0) ? v_fly[k] + leak * dt / C_FLY : 0.0;

            // vrec: held, or C_L dv/dt = diode current - idle - load - shunt
            e_idle += vrec * i_idle * dt;
            if (!vrec_held) begin
                i_shunt = vrec > v_regulated ? (vrec - v_regulated) / r_regulator : 0.0;
                i_load = r_load > 0.0 ? vrec / r_load : 0.0;
                e_shunt += vrec * i_shunt * dt;
                e_load += vrec * i_load * dt;
                vrec += (q_diode - (i_idle + i_shunt + i_load) * dt) / C_L;
            end

            // cond follows conduction and falls cond_delay after it ends
            cond_p = conducting_p || (end_p >= 0.0 && t - end_p < cond_delay);
            cond_n = conducting_n || (end_n >= 0.0 && t - end_n < cond_delay);

            // peak detector: a node's rise is high while it rises, and held low during a flip
            rise_p = !held && v_peh > 0.0 && i_motional > 0.0;
            rise_n = !held && v_peh < 0.0 && i_motional < 0.0;

            t += dt;
            #(dt * 1e9);
        end
    end

endmodule
