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

    // Specify block from char/specify.tcl
    // From build/lib/burail__tt_025C_1v80.lib
    // Middle point of each delay table, at the slowest side state
    // Timing checks at the middle point of the larger constraint table
    specify
        (posedge CLK => (Q_T +: D_T)) = (0.471, 0.424);
        (posedge CLK => (Q_F +: D_F)) = (0.471, 0.419);
        $width(posedge CLK, 0.229);
        $width(negedge CLK, 0.127);
        $setuphold(posedge CLK, D_T, 0.456, 0.178);
        $setuphold(posedge CLK, D_F, 0.456, 0.178);
    endspecify
    // End of the specify block from char/specify.tcl

endmodule
`endcelldefine
