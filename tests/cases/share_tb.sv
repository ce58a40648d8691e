// C_peh, C1 and C2 joined at once through the model's switch network, drive off and diodes held off.
// C1 closes ka-p with kb-n and C2 ka-n with kb-p, so C2 is seen at p - n reversed.

`timescale 1ns / 1ps

module share_tb;
    logic        hold, clk, cond_p, cond_n, rise_p, rise_n;
    logic [16:0] s;

    solflip_model model (.hold(hold), .s(s), .clk(clk), .cond_p(cond_p), .cond_n(cond_n), .rise_p(rise_p),
                         .rise_n(rise_n));

    real v_peh0, v_c10, v_c20;

    initial begin
        if (!$value$plusargs("v_peh0=%f", v_peh0) || !$value$plusargs("v_c10=%f", v_c10)
                || !$value$plusargs("v_c20=%f", v_c20))
            $fatal(1, "share_tb: give +v_peh0, +v_c10 and +v_c20");
        hold = 1'b1;
        s = '0;
        #1;
        model.v_peh = v_peh0;
        model.v_fly[1] = v_c10;
        model.v_fly[2] = v_c20;
        #10us;
        s[1] = 1'b1;
        s[2] = 1'b1;
        s[7] = 1'b1;
        s[8] = 1'b1;
        #100us;
        $display("v_peh = %.9f", model.v_peh);
        $display("v_c1 = %.9f", model.v_fly[1]);
        $display("v_c2 = %.9f", model.v_fly[2]);
        $display("q_motional = %.9e", model.q_motional);
        $finish;
    end
endmodule
