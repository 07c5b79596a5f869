// Test input written for tests/specify.test: a register for each rail, the false rail inverted
`timescale 1ns / 1ps
module specify_ff (
    input D_T, input D_F, input CLK, output reg Q_T, output reg Q_F
);
    always @(posedge CLK) begin
        Q_T <= D_T;
        Q_F <= !D_F;
    end
endmodule
