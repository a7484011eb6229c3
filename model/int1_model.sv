// The sliced first integrator as one real-valued state x1. Each active slice samples u in phi1
// and integrates its own charge in phi2, so the input gain does not depend on how many slices
// are on. The DAC charge per decision does, slightly, on the drawn int1, so it takes the gain
// measured with 4, 3, 2 or 1 slices on. A slice captures its enable at the end of phi1, as the
// cells do, and the slice that leaves steps x1 by its measured glitch in that phi2. The noise power of a cycle scales as 4/s for s
// active slices, with int1_noise_v the all-on figure. While the slices sample in phi1, the
// output that int2 and the adder take carries int1_feed times the input being sampled; the
// feed-through leaves again in phi2, so it does not enter the integrated state.

`timescale 1ns / 1ps

module int1_model (
    input  logic       clk,
    input  logic       int_reset,
    input  logic [3:0] slice_en,
    input  logic       decision,
    input  real        u,
    output real        x1
);

    import model_params::*;

    real        u_sample;
    real        state;
    logic [3:0] active;
    logic [3:0] leaving;

    initial begin
        state = 0.0;
        active = 4'b1111;
        leaving = 4'b0000;
    end

    // phi1: sample u, capture the enables
    always @(negedge clk) begin
        u_sample <= u;
        active <= slice_en;
        leaving <= active & ~slice_en;
    end

    function automatic int slices_on(logic [3:0] slices);
        return int'(slices[0]) + int'(slices[1]) + int'(slices[2]) + int'(slices[3]);
    endfunction

    function automatic real dac_gain(logic [3:0] slices);
        case (slices_on(slices))
            3: return a1_dac3;
            2: return a1_dac2;
            1: return a1_dac1;
            default: return a1_dac;
        endcase
    endfunction

    // Charge step with incomplete settling
    function automatic real settled(real sample, logic v, logic [3:0] slices);
        real error = a1_in * (sample + int1_offset_v) - dac_gain(slices) * (v ? 1.0 : -1.0) * vref_v;
        return error * (1.0 - int1_settle_lin - int1_settle_sq * (error < 0.0 ? -error : error));
    endfunction

    function automatic real noise(logic [3:0] slices);
        int count = slices_on(slices);
        if (int1_noise_v == 0.0)
            return 0.0;
        return int1_noise_v * a1_in * $sqrt(4.0 / real'(count)) * model_noise::gauss(model_noise::INT1);
    endfunction

    function automatic real glitch(logic [3:0] slices);
        real step = 0.0;
        if (slices[3]) step += int1_glitch3_v;
        if (slices[2]) step += int1_glitch2_v;
        if (slices[1]) step += int1_glitch1_v;
        return step;
    endfunction

    // phi2
    always @(posedge clk) begin
        if (int_reset)
            state <= 0.0;
        else
            state <= clip(int1_pole * state + settled(u_sample, decision, active) + noise(active) + glitch(leaving),
                          int1_swing_v);
    end

    // What int2 and the adder take at the end of phi1: the state and the feed-through of the
    // input then being sampled. Nothing reads x1 in phi2, so the sum is written for all times.
    always_comb
        x1 = state + int1_feed * u;

endmodule
