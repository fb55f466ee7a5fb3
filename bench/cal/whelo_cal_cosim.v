// whelo_cal with one input and one output vector, as d_cosim needs them

`timescale 1ns / 1ps

module whelo_cal_cosim #(
    parameter TARGET = 250
) (
    input  wire [4:0]  in,
    output wire [10:0] out
);

    // inputs, first in the bridge's list is the MSB
    wire clk32 = in[4];
    wire rst_n = in[3];
    wire start = in[2];
    wire pd    = in[1];
    wire div   = in[0];

    wire [6:0] code;
    wire busy, done, range_error, aborted;

    whelo_cal calibration (
        .clk32(clk32),
        .rst_n(rst_n),
        .start(start),
        .pd(pd),
        .div(div),
        .target(TARGET[9:0]),
        .code(code),
        .busy(busy),
        .done(done),
        .range_error(range_error),
        .aborted(aborted)
    );

    assign out = {code, busy, done, range_error, aborted};

endmodule
