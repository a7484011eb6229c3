// Real-number modulator around the conversion controller. The clock is high in phi1. The adder
// and int2 sample at the fall of phi1, the comparator strobes just after it, and its bit drives
// the DAC of int1 through phi2, while ctrl takes the bit at the next rising edge.

`timescale 1ns / 1ps

module modulator_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        speed,
    input  logic        slicing,
    input  real         u,
    output real         x1,
    output real         x2,
    output logic [18:0] dout,
    output logic        drdy
);

    logic       latch;
    logic       decision;
    logic       int_reset;
    logic       null_en;
    logic [3:0] slice_en;
    real        sum;

    // The strobe follows the fall of phi1 by 1 ns, so the adder has taken its sample.
    assign #1 latch = !clk;

    ctrl controller (
        .clk       (clk),
        .rst_n     (rst_n),
        .speed     (speed),
        .slicing   (slicing),
        .\bit      (decision),
        .int_reset (int_reset),
        .null_en   (null_en),
        .slice_en  (slice_en),
        .dout      (dout),
        .drdy      (drdy)
    );

    int1_model int1 (
        .clk       (clk),
        .int_reset (int_reset),
        .slice_en  (slice_en),
        .decision  (decision),
        .u         (u),
        .x1        (x1)
    );

    int2_model int2 (
        .clk       (clk),
        .int_reset (int_reset),
        .x1        (x1),
        .x2        (x2)
    );

    adder_model adder (
        .clk (clk),
        .u   (u),
        .x1  (x1),
        .x2  (x2),
        .sum (sum)
    );

    comparator_model comparator (
        .latch    (latch),
        .sum      (sum),
        .decision (decision)
    );

endmodule
