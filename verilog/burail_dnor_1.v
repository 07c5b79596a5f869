// burail_dnor_1: DNOR pair

`timescale 1ns / 1ps
`celldefine
module burail_dnor_1 (
    input  A_T,
    input  A_F,
    input  PRE,
    input  DIS,
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
`endif
    output Y_T,
    output Y_F
);

    // Each output is a stored node: set while PRE is low, cleared by DIS or by PRE with
    // its input, held otherwise
    reg y_t;
    reg y_f;

    always @(PRE or DIS or A_T)
        if (!PRE) y_t = 1'b1;
        else if (DIS || A_T) y_t = 1'b0;

    always @(PRE or DIS or A_F)
        if (!PRE) y_f = 1'b1;
        else if (DIS || A_F) y_f = 1'b0;

    assign Y_T = y_t;
    assign Y_F = y_f;

    // Specify block from char/specify.tcl
    // From build/lib/burail__tt_025C_1v80.lib
    // Middle point of each delay table, at the slowest side state. Arcs under a
    // when condition, the fastest side state, are left out.
    specify
        (A_T => Y_T) = 0.126;
        (PRE => Y_T) = (0.246, 0.133);
        (DIS => Y_T) = 0.101;
        (A_F => Y_F) = 0.126;
        (PRE => Y_F) = (0.246, 0.133);
        (DIS => Y_F) = 0.101;
    endspecify
    // End of the specify block from char/specify.tcl

endmodule
`endcelldefine
