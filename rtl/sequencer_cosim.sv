// d_cosim wrapper: one input and one output vector, as ngspice's vlnggen and ivlng expect.

`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [6:0]  in,    // {en, mode, rise_n, rise_p, cond_n, cond_p, clk}
    output logic [17:0] out    // {hold, s[16:0]}
);
    sequencer core (
        .clk(in[0]), .cond_p(in[1]), .cond_n(in[2]), .rise_p(in[3]), .rise_n(in[4]), .mode(in[5]), .en(in[6]),
        .hold(out[17]), .s(out[16:0])
    );
endmodule
