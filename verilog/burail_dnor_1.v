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

endmodule
`endcelldefine
