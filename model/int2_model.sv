// Second integrator: samples x1 in phi1 and integrates it in phi2

`timescale 1ns / 1ps

module int2_model (
    input  logic clk,
    input  logic int_reset,
    input  real  x1,
    output real  x2
);

    import model_params::*;

    real x1_sample;

    always @(negedge clk)
        x1_sample <= x1;

    always @(posedge clk) begin
        if (int_reset)
            x2 <= 0.0;
        else
            x2 <= clip(int2_pole * x2 + a2 * (x1_sample + int2_offset_v), int2_swing_v);
    end

endmodule
