// Comparator: decides on the adder sum at the strobe, holds the bit until the next strobe

`timescale 1ns / 1ps

module comparator_model (
    input  logic latch,
    input  real  sum,
    output logic decision
);

    import model_params::*;

    function automatic real noise();
        if (comp_noise_v == 0.0)
            return 0.0;
        return comp_noise_v * model_noise::gauss(model_noise::COMPARATOR);
    endfunction

    initial
        decision = 1'b0;

    always @(posedge latch)
        decision <= sum + comp_offset_v + noise() > 0.0;

endmodule
