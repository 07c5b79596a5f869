// burail_phasegen_1: PRE and DIS from CLK

`timescale 1ns / 1ps
`celldefine
module burail_phasegen_1 (
    input  CLK,
    input  RESET_B,
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
`endif
    output PRE,
    output DIS
);

    // Two-bit Johnson counter: 00, 01, 11, 10 are precharge, evaluation, discharge and
    // gap, one CLK period each, and RESET_B low holds it in precharge
    reg q0;
    reg q1;

    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B) begin
            q0 <= 1'b0;
            q1 <= 1'b0;
        end else begin
            q0 <= !q1;
            q1 <= q0;
        end

    assign PRE = q0 | q1;
    assign DIS = q0 & q1;

endmodule
`endcelldefine
