// burail_drtspc_dff_1: dual-rail TSPC register

`timescale 1ns / 1ps
`celldefine
module burail_drtspc_dff_1 (
    input  D_T,
    input  D_F,
    input  CLK,
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
`endif
    output Q_T,
    output Q_F
);

    // One positive-edge register per rail on the shared CLK; in a datapath CLK is DIS
    reg q_t;
    reg q_f;

    always @(posedge CLK) begin
        q_t <= D_T;
        q_f <= D_F;
    end

    assign Q_T = q_t;
    assign Q_F = q_f;

endmodule
`endcelldefine
