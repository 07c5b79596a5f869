// Test input written for tests/specify.test: counts burail_phasegen_1 through its four phases,
// resets it, and checks PRE and DIS a short time and a long time after each CLK rise
`timescale 1ns / 1ps
module phasegen_tb;
    reg CLK = 1'b0;
    reg RESET_B = 1'b1;
    wire PRE, DIS;
    integer passed = 0;
    integer failed = 0;

    burail_phasegen_1 dut (.CLK(CLK), .RESET_B(RESET_B), .PRE(PRE), .DIS(DIS));

    // Compare both outputs with their expected levels
    task check(input pre, input dis);
        begin
            if (PRE === pre && DIS === dis)
                passed = passed + 1;
            else begin
                failed = failed + 1;
                $display("at %0t ps: PRE %b DIS %b, expected %b %b", $time, PRE, DIS, pre, dis);
            end
        end
    endtask

    // Raise CLK, check the old levels while the specify delay runs, then the new ones
    task step(input pre_was, input dis_was, input pre, input dis);
        begin
            CLK = 1'b1;
            #0.05 check(pre_was, dis_was);
            #4.95 check(pre, dis);
            CLK = 1'b0;
            #5;
        end
    endtask

    initial begin
        #1 RESET_B = 1'b0;
        #4 check(0, 0);
        step(0, 0, 0, 0);
        RESET_B = 1'b1;
        #5;
        step(0, 0, 1, 0);
        step(1, 0, 1, 1);
        step(1, 1, 1, 0);
        step(1, 0, 0, 0);
        step(0, 0, 1, 0);
        step(1, 0, 1, 1);
        RESET_B = 1'b0;
        #0.05 check(1, 1);
        #4.95 check(0, 0);
        step(0, 0, 0, 0);
        RESET_B = 1'b1;
        #5;
        step(0, 0, 1, 0);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
