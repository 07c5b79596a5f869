// specify_small: test input written for tests/specify.test

`timescale 1ns / 1ps
module specify_small (
    input  A,
    input  PRE,
    input  DIS,
    output Y,
    output Z
);

    reg n;

    always @(PRE or DIS or A)
        if (!PRE) n = 1'b1;
        else if (DIS || A) n = 1'b0;

    assign Y = n;
    assign Z = !n;

endmodule
