// Feedforward adder: the weighted sum of u, x1 and x2 as sampled at the end of phi1

`timescale 1ns / 1ps

module adder_model (
    input  logic clk,
    input  real  u,
    input  real  x1,
    input  real  x2,
    output real  sum
);

    import model_params::*;

    always @(negedge clk)
        sum <= adder_u * u + adder_x1 * x1 + adder_x2 * x2;

endmodule
