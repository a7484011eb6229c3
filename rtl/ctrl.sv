// This is the conversion controller of the incremental modulator. Each conversion runs R reset
// cycles, with the integrators shorted and the slice offsets nulled, then M integration
// cycles in which the comparator decisions are summed with the CoI2 weights M - k while
// slices 3, 2 and 1 are switched off at the scheduled cycles. speed and slicing are
// sampled at the first reset cycle, and the finished sum is loaded into dout with a
// one-cycle drdy at that same edge.

`timescale 1ns / 1ps

module ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        speed,
    input  logic        slicing,
    // bit is a SystemVerilog keyword, so this port is an escaped identifier
    input  logic        \bit ,
    output logic        int_reset,
    output logic        null_en,
    output logic [3:0]  slice_en,
    output logic [18:0] dout,
    output logic        drdy
);

    `include "schedule.svh"

    localparam int FAST_M = 128;
    localparam int FAST_R = 3;
    localparam int SLOW_M = 512;
    localparam int SLOW_R = 13;

    // After rst_n the first edge starts cycle 0, so the modes of the first conversion are sampled too
    logic        idle;
    logic        speed_q;
    logic        slicing_q;
    logic        integrating;
    logic [8:0]  count;
    logic [9:0]  weight;
    logic [18:0] sum;

    // Next state
    logic        start;
    logic        speed_n;
    logic        slicing_n;
    logic        integrating_n;
    logic [8:0]  count_n;
    logic [9:0]  weight_n;
    logic [18:0] sum_n;
    logic [8:0]  last_reset;
    logic [8:0]  last_count;
    logic [8:0]  null_start;
    logic [8:0]  null_end;
    logic [8:0]  k1, k2, k3;

    always_comb begin
        last_reset = speed_q ? 9'(SLOW_R - 1) : 9'(FAST_R - 1);
        last_count = speed_q ? 9'(SLOW_M - 1) : 9'(FAST_M - 1);
        start = idle || (integrating && count >= last_count);

        speed_n = start ? speed : speed_q;
        slicing_n = start ? slicing : slicing_q;

        if (start) begin
            integrating_n = 1'b0;
            count_n = '0;
        end else if (!integrating && count >= last_reset) begin
            integrating_n = 1'b1;
            count_n = '0;
        end else begin
            integrating_n = integrating;
            count_n = count + 9'd1;
        end

        // CoI2 weight of the decision taken at this edge
        if (!integrating) begin
            sum_n = '0;
            weight_n = speed_q ? 10'(SLOW_M) : 10'(FAST_M);
        end else begin
            sum_n = \bit  ? sum + 19'(weight) : sum - 19'(weight);
            weight_n = weight - 10'd1;
        end

        // Nulling runs in the two reset cycles before the last one at either speed. The held
        // null then averages over many windows, and its sampled noise is that of a slow loop.
        null_start = speed_n ? 9'(SLOW_R - 3) : 9'(FAST_R - 3);
        null_end = speed_n ? 9'(SLOW_R - 1) : 9'(FAST_R - 1);
        k1 = speed_n ? 9'(SLOW_K1) : 9'(FAST_K1);
        k2 = speed_n ? 9'(SLOW_K2) : 9'(FAST_K2);
        k3 = speed_n ? 9'(SLOW_K3) : 9'(FAST_K3);
    end

    // Sequence registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            idle <= 1'b1;
            speed_q <= 1'b0;
            slicing_q <= 1'b0;
            integrating <= 1'b0;
            count <= '0;
            weight <= '0;
            sum <= '0;
        end else begin
            idle <= 1'b0;
            speed_q <= speed_n;
            slicing_q <= slicing_n;
            integrating <= integrating_n;
            count <= count_n;
            weight <= weight_n;
            sum <= sum_n;
        end
    end

    // Registered outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            int_reset <= 1'b1;
            null_en <= 1'b1;
            slice_en <= 4'b1111;
            dout <= '0;
            drdy <= 1'b0;
        end else begin
            int_reset <= !integrating_n;
            null_en <= !integrating_n && count_n >= null_start && count_n != null_end;
            slice_en[0] <= 1'b1;
            slice_en[1] <= !(slicing_n && integrating_n && count_n >= k3);
            slice_en[2] <= !(slicing_n && integrating_n && count_n >= k2);
            slice_en[3] <= !(slicing_n && integrating_n && count_n >= k1);
            drdy <= start && !idle;
            if (start && !idle)
                dout <= sum_n;
        end
    end

endmodule
