`timescale 1ns/1ps

module osc_counter_cosim #(
    parameter int unsigned TIMEOUT = 262143
) (
    input  logic [3:0]  in,
    output logic [18:0] out
);

    // d_cosim puts the first node of each list on the msb, so a deck lists
    // [osc start rst_n clk] and [done count17 ... count0].
    osc_counter #(.TIMEOUT(TIMEOUT)) counter (
        .clk   (in[0]),
        .rst_n (in[1]),
        .start (in[2]),
        .osc   (in[3]),
        .count (out[17:0]),
        .done  (out[18])
    );

endmodule
