// One fast conversion under the schedule, for the controller's switching activity
`timescale 1ns / 1ps

module ctrl_power_tb;

    parameter real VIN = 0.25;
    parameter real VREF = 0.96;
    parameter real PERIOD = 952.38;
    parameter integer CYCLES = 131;

    reg        clk = 1'b0;
    reg        rst_n = 1'b1;
    reg        speed = 1'b0;
    reg        slicing = 1'b1;
    reg        decision = 1'b0;
    wire       int_reset;
    wire       null_en;
    wire [3:0] slice_en;
    wire [18:0] dout;
    wire       drdy;

    // Plain Verilog, so that the netlist's port named bit compiles too
    ctrl dut (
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

    always #(PERIOD / 2) clk = ~clk;

    // Ideal second-order CIFF loop
    // The comparator decides as the clock falls, and BIT follows 10 ns later as in the core.
    real x1 = 0.0;
    real x2 = 0.0;
    real feedback;
    always @(negedge clk) begin
        if (int_reset) begin
            x1 = 0.0;
            x2 = 0.0;
        end else begin
            feedback = (VIN + 8.0 * x1 + 20.0 * x2 > 0.0) ? VREF : -VREF;
            x2 = x2 + 0.2 * x1;
            x1 = x1 + 0.25 * (VIN - feedback);
            #10 decision = feedback > 0.0;
        end
    end

    always @(posedge drdy)
        #1 $display("dout = %0d", $signed(dout));

    // The window holds the 131 rising edges after the one that starts the conversion, so
    // its last edge loads dout.
    initial begin
        #1 rst_n = 1'b0;
        #100 rst_n = 1'b1;
        #(0.75 * PERIOD - 101);
        $dumpfile("ctrl.vcd");
        $dumpvars(0, dut);
        #(CYCLES * PERIOD);
        $dumpflush;
        $finish;
    end

endmodule
