// Reset test of whelo_cal: no output bit may be unknown once reset has been asserted
`timescale 1ns / 1ps

module whelo_cal_reset_tb;

    localparam real PERIOD = 31.25;

    logic       clk32 = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       pd = 1'b0;
    logic       div = 1'b0;
    logic       div_running = 1'b0;
    logic [9:0] target = 10'd250;
    logic [6:0] code;
    logic       busy;
    logic       done;
    logic       range_error;
    logic       aborted;

    always #(PERIOD / 2.0) clk32 = ~clk32;

    // 62.5 MHz, the DIV of a 1.00 GHz LO
    always #8.0 if (div_running) div = ~div;

    whelo_cal dut (
        .clk32, .rst_n, .start, .pd, .div, .target,
        .code, .busy, .done, .range_error, .aborted
    );

    // an output bit counts once per test if it is ever X or Z after reset is asserted
    logic [10:0] unknown;
    int          samples;
    int          total = 0;

    task automatic sample;
        logic [10:0] outputs;
        outputs = {code, busy, done, range_error, aborted};
        for (int k = 0; k < 11; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
                unknown[k] = 1'b1;
        samples++;
    endtask

    // registers start unknown, reset is asserted between clock edges, held, released and followed
    task automatic reset_test(input bit running, input string label);
        int found;
        unknown = '0;
        samples = 0;
        div_running = running;
        repeat (3) @(negedge clk32);
        #5;
        rst_n = 1'b0;
        #1;
        sample();
        repeat (4) begin
            @(negedge clk32);
            sample();
        end
        rst_n = 1'b1;
        repeat (40) begin
            @(negedge clk32);
            sample();
        end
        found = $countones(unknown);
        total += found;
        $display("%s: %0d of 11 output bits unknown over %0d samples, code %0d, busy %b, done %b, range_error %b, aborted %b",
            label, found, samples, code, busy, done, range_error, aborted);
    endtask

    initial begin
        reset_test(1'b0, "DIV stopped");
        reset_test(1'b1, "DIV running");
        $display("summary: unknown_outputs %0d", total);
        $finish;
    end

endmodule
