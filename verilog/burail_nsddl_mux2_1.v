// burail_nsddl_mux2_1: NSDDL 2:1 multiplexer

`timescale 1ns / 1ps
`celldefine
module burail_nsddl_mux2_1 (
    input  A_T,
    input  A_F,
    input  B_T,
    input  B_F,
    input  S_T,
    input  S_F,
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

    // DNOR outputs are stored nodes: set while PRE is low, cleared by DIS or by PRE with
    // their input, held otherwise. The false block's left DNOR takes B_F and its right one A_F.
    reg nl_t;
    reg nr_t;
    reg nl_f;
    reg nr_f;

    always @(PRE or DIS or A_T)
        if (!PRE) nl_t = 1'b1;
        else if (DIS || A_T) nl_t = 1'b0;

    always @(PRE or DIS or B_T)
        if (!PRE) nr_t = 1'b1;
        else if (DIS || B_T) nr_t = 1'b0;

    always @(PRE or DIS or B_F)
        if (!PRE) nl_f = 1'b1;
        else if (DIS || B_F) nl_f = 1'b0;

    always @(PRE or DIS or A_F)
        if (!PRE) nr_f = 1'b1;
        else if (DIS || A_F) nr_f = 1'b0;

    // Inverting mux of each block
    assign Y_T = !(nl_t & S_F | S_T & nr_t);
    assign Y_F = !(nl_f & S_T | S_F & nr_f);

    // Specify block from char/specify.tcl
    // From build/lib/burail__tt_025C_1v80.lib
    // Middle point of each delay table, at the slowest side state. Arcs under a
    // when condition, the fastest side state, are left out.
    specify
        (A_T => Y_T) = 0.365;
        (B_T => Y_T) = 0.330;
        (PRE => Y_T) = (0.364, 0.241);
        (DIS => Y_T) = 0.307;
        (A_F => Y_F) = 0.330;
        (B_F => Y_F) = 0.365;
        (PRE => Y_F) = (0.363, 0.241);
        (DIS => Y_F) = 0.307;
    endspecify
    // End of the specify block from char/specify.tcl

endmodule
`endcelldefine
