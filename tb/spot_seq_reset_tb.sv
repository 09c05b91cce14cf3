// ============================================================================
// spot_seq_reset_tb.sv: sequencer outputs known after reset
// ============================================================================
`timescale 1ns / 1ps

module spot_seq_reset_tb;

    localparam real PERIOD     = 125.0;
    localparam int  TICK_LIMIT = 200;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'bx;
    logic [3:0] ts_code = 4'bx;
    logic       gain = 1'bx;
    logic       pd, rst, sel, en, irst, smp, acq, shr, shs, rng, valid;

    spot_seq dut (.*);

    always #(PERIOD / 2) clk = !clk;

    // ------------------------------------------------------------ unknown count
    int unknowns = 0;
    int samples = 0;

    // Icarus 13 reports a function's result as unknown under $isunknown, so
    // the outputs are gathered in a wire first.
    wire [10:0] lines = {pd, rst, sel, en, irst, smp, acq, shr, shs, rng, valid};

    task automatic inspect(input string when);
        int count;
        samples++;
        count = $countbits(lines, 1'bx, 1'bz);
        if (count > 0 && unknowns < 10)
            $display("unknown output %b %s", lines, when);
        unknowns += count;
    endtask

    task automatic wait_for(input string what, input logic level);
        int ticks;
        ticks = 0;
        do begin
            @(negedge clk);
            inspect(what);
            ticks++;
        end while (pd !== level && ticks < TICK_LIMIT);
        if (pd !== level) begin
            $display("PD never reached %b while waiting for %s", level, what);
            $finish;
        end
    endtask

    // A wrong range stops the test before its figure, so the logic bench
    // fails as it does when PD never moves.
    task automatic expect_range(input logic level, input string when);
        if (rng !== level) begin
            $display("RNG %b %s, expected %b", rng, when, level);
            $finish;
        end
    endtask

    // ------------------------------------------------------------ sequence
    // The registers power up unknown and the inputs stay unknown for a few
    // ticks. Reset then falls in the middle of a tick and is released on a
    // falling edge. One whole cycle follows, sampled in every tick.
    initial begin
        repeat (4) @(negedge clk);
        if (!$isunknown(lines))
            $display("note: outputs already known before reset");

        #20;
        rst_n = 1'b0;
        #1;
        inspect("right after reset fell");
        expect_range(1'b0, "right after reset fell");
        repeat (3) begin
            @(negedge clk);
            inspect("during reset");
        end

        start   = 1'b0;
        ts_code = 4'd9;
        gain    = 1'b1;
        rst_n   = 1'b1;
        repeat (3) begin
            @(negedge clk);
            inspect("after reset");
            expect_range(1'b0, "after reset with gain high before any start");
        end

        start = 1'b1;
        @(negedge clk);
        start   = 1'b0;
        ts_code = 4'd2;
        gain    = 1'b0;
        wait_for("wake A", 1'b0);
        wait_for("the end of the reset read", 1'b1);

        // PD rises one tick before the sequencer takes a start again
        @(negedge clk);
        inspect("in sleep");
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        wait_for("wake B", 1'b0);
        wait_for("the end of the signal read", 1'b1);
        repeat (3) begin
            @(negedge clk);
            inspect("after the cycle");
        end

        expect_range(1'b1, "after a cycle whose first start saw gain high");
        if (valid !== 1'b1)
            $display("note: VALID not high after the cycle");
        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
