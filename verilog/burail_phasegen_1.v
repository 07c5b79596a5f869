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

    // Specify block from char/specify.tcl
    // From build/lib/burail__tt_025C_1v80.lib
    // Middle point of each delay table, at the slowest side state
    // Timing checks at the middle point of the larger constraint table
    specify
        (posedge CLK => (PRE : CLK)) = (0.604, 0.525);
        (negedge RESET_B => (PRE +: RESET_B)) = 0.601;
        (posedge CLK => (DIS : CLK)) = (0.683, 0.558);
        (negedge RESET_B => (DIS +: RESET_B)) = 0.453;
        $width(posedge CLK, 0.307);
        $width(negedge CLK, 0.417);
        $width(negedge RESET_B, 0.409);
        $recrem(posedge RESET_B, posedge CLK, -0.205, 0.280);
    endspecify
    // End of the specify block from char/specify.tcl

endmodule
`endcelldefine
