// Runs a list of conversions through the real-number modulator.
//   +params=FILE   parameter file
//   +inputs=FILE   one conversion a line: speed (0 fast, 1 slow) and the input in volts
//   +out=FILE      one code a line, then the peak |x1| and |x2| of the run
//   +seed=N        noise seed (default 1)
//   +slicing=0|1   schedule running (default 1)
//   +bits=FILE     optional, the decisions of each conversion as a line of 0 and 1

`timescale 1ns / 1ps

module model_run;

    localparam realtime PERIOD = 952.381;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        speed = 1'b0;
    logic        slicing = 1'b1;
    real         u = 0.0;
    real         x1;
    real         x2;
    logic [18:0] dout;
    logic        drdy;

    modulator_model dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .speed   (speed),
        .slicing (slicing),
        .u       (u),
        .x1      (x1),
        .x2      (x2),
        .dout    (dout),
        .drdy    (drdy)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Peak swings. x1 and x2 are zero through the reset cycles, so every value counts.
    real x1_peak = 0.0;
    real x2_peak = 0.0;
    always @(negedge clk) begin
        if ((x1 < 0.0 ? -x1 : x1) > x1_peak) x1_peak = x1 < 0.0 ? -x1 : x1;
        if ((x2 < 0.0 ? -x2 : x2) > x2_peak) x2_peak = x2 < 0.0 ? -x2 : x2;
    end

    // Decisions as ctrl takes them
    string bits = "";
    always @(posedge clk)
        if (dut.controller.integrating)
            bits = {bits, dut.decision ? "1" : "0"};

    string params_path;
    string inputs_path;
    string out_path;
    string bits_path;
    longint unsigned seed = 1;
    int slicing_arg = 1;
    int speeds[$];
    real inputs[$];

    initial begin
        int fd;
        int out_fd;
        int bits_fd;
        int speed_value;
        real input_value;

        bits_fd = 0;
        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "+params=FILE is missing");
        if (!$value$plusargs("inputs=%s", inputs_path)) $fatal(1, "+inputs=FILE is missing");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "+out=FILE is missing");
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("slicing=%d", slicing_arg));

        model_params::load(params_path);
        model_noise::seed(seed);
        slicing = slicing_arg != 0;

        // conversion list
        fd = $fopen(inputs_path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", inputs_path);
        while ($fscanf(fd, "%d %f", speed_value, input_value) == 2) begin
            if (speed_value != 0 && speed_value != 1) $fatal(1, "%s: speed %0d", inputs_path, speed_value);
            speeds.push_back(speed_value);
            inputs.push_back(input_value);
        end
        $fclose(fd);
        if (speeds.size() == 0) $fatal(1, "%s: no conversions", inputs_path);

        out_fd = $fopen(out_path, "w");
        if (out_fd == 0) $fatal(1, "cannot open %s", out_path);
        if ($value$plusargs("bits=%s", bits_path)) begin
            bits_fd = $fopen(bits_path, "w");
            if (bits_fd == 0) $fatal(1, "cannot open %s", bits_path);
        end

        // Reset released between edges, as in the transistor benches. ctrl registers the speed
        // of a conversion at its first reset cycle, so the pin runs one conversion ahead of u.
        speed = speeds[0] != 0;
        u = inputs[0];
        #(1.25 * PERIOD) rst_n = 1'b1;
        @(negedge clk);
        if (speeds.size() > 1) speed = speeds[1] != 0;

        for (int i = 0; i < speeds.size(); i++) begin
            @(posedge drdy);
            $fdisplay(out_fd, "%0d", $signed(dout));
            if (bits_fd != 0) $fdisplay(bits_fd, "%s", bits);
            bits = "";
            if (i + 1 < speeds.size()) u = inputs[i + 1];
            if (i + 2 < speeds.size()) speed = speeds[i + 2] != 0;
        end

        $fdisplay(out_fd, "x1_peak %.9e", x1_peak);
        $fdisplay(out_fd, "x2_peak %.9e", x2_peak);
        $fclose(out_fd);
        if (bits_fd != 0) $fclose(bits_fd);
        $finish;
    end

endmodule
