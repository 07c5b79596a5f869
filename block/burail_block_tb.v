// burail_block testbench

`timescale 1ns / 1ps

module burail_block_tb;

    parameter real PERIOD = 2.5;
    parameter CYCLES = 200;
    parameter SEED = 130;
    parameter RESET_PERIODS = 3;
    parameter PROGRESS = 50;

    reg CLK = 1'b0;
    reg RESET_B = 1'b0;
    reg [7:0] D = 8'h00;
    reg [2:0] S = 3'd0;
    wire Q_T;
    wire Q_F;

`ifdef BLOCK_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
`endif

    burail_block dut (
`ifdef BLOCK_POWER_PINS
        .VPWR(VPWR),
        .VGND(VGND),
`endif
        .CLK(CLK),
        .RESET_B(RESET_B),
        .D(D),
        .S(S),
        .Q_T(Q_T),
        .Q_F(Q_F)
    );

    always #(PERIOD / 2.0) CLK = !CLK;

    integer cycles;
    integer seed;
    integer cycle;
    integer passed = 0;
    integer failed = 0;
    integer periods = 0;
    integer limit;
    reg [7:0] d_held;
    reg [2:0] s_held;
    reg expected;

    // Print the totals and stop
    task finish;
        begin
            $display("%0d passed, %0d failed", passed, failed);
            $fflush;
            $finish(0);
        end
    endtask

    // Stop a run that overruns its cycles
    always @(posedge CLK) begin
        periods = periods + 1;
        if (periods > limit) begin
            $display("watchdog: no summary after %0d CLK periods", limit);
            failed = failed + 1;
            finish;
        end
    end

    initial begin
        // Read the run length and seed
        if (!$value$plusargs("cycles=%d", cycles))
            cycles = CYCLES;
        if (!$value$plusargs("seed=%d", seed))
            seed = SEED;
        if (cycles < 1) begin
            $display("cycles must be at least 1, not %0d", cycles);
            failed = failed + 1;
            finish;
        end
        limit = RESET_PERIODS + 4 * (cycles + 4);
        $display("burail_block_tb: %0d datapath cycles of 4 CLK periods at %0.3f ns, seed %0d",
            cycles, PERIOD, seed);

        // Hold reset, then let go in the middle of the first precharge
        repeat (RESET_PERIODS) @(posedge CLK);
        @(negedge CLK);
        RESET_B = 1'b1;

        // Run one datapath cycle per pass from the middle of its precharge. Inputs load at
        // this cycle's DIS rise and reach Q_T and Q_F at the next one, so the gap of cycle n
        // shows the inputs of cycle n - 1.
        for (cycle = 1; cycle <= cycles + 1; cycle = cycle + 1) begin
            d_held = D;
            s_held = S;
            if (cycle <= cycles) begin
                D = $urandom(seed);
                S = $urandom(seed);
            end

            // Wait for the middle of the gap
            repeat (3) @(negedge CLK);

            // Check the capture of the previous cycle's inputs
            if (cycle > 1) begin
                expected = d_held[s_held];
                if (^{Q_T, Q_F} === 1'bx) begin
                    failed = failed + 1;
                    $display("FAIL cycle %0d: D=%h S=%0d, output unknown: Q_T=%b Q_F=%b",
                        cycle - 1, d_held, s_held, Q_T, Q_F);
                end else if (Q_T === Q_F) begin
                    failed = failed + 1;
                    $display("FAIL cycle %0d: D=%h S=%0d, rails not complementary: Q_T=%b Q_F=%b",
                        cycle - 1, d_held, s_held, Q_T, Q_F);
                end else if (Q_F !== expected) begin
                    failed = failed + 1;
                    $display("FAIL cycle %0d: D=%h S=%0d, expected Q_F=%b: Q_T=%b Q_F=%b",
                        cycle - 1, d_held, s_held, expected, Q_T, Q_F);
                end else begin
                    passed = passed + 1;
                end
                if ((cycle - 1) % PROGRESS == 0)
                    $display("cycle %0d: %0d passed, %0d failed so far", cycle - 1, passed, failed);
            end

            // Move on to the middle of the next precharge
            $fflush;
            @(negedge CLK);
        end

        finish;
    end

endmodule
