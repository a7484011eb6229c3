// ctrl with packed ports for d_cosim
`timescale 1ns / 1ps

module ctrl_cosim (
    input  logic [4:0]  in,
    output logic [25:0] out
);

    // in  = {bit, slicing, speed, rst_n, clk}
    // out = {drdy, dout[18:0], slice_en[3:0], null_en, int_reset}
    ctrl core (
        .clk       (in[0]),
        .rst_n     (in[1]),
        .speed     (in[2]),
        .slicing   (in[3]),
        .\bit      (in[4]),
        .int_reset (out[0]),
        .null_en   (out[1]),
        .slice_en  (out[5:2]),
        .dout      (out[24:6]),
        .drdy      (out[25])
    );

endmodule
