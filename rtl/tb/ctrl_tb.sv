// Self-checking testbench of ctrl against a cycle model
`timescale 1ns / 1ps

module ctrl_tb;

    `include "schedule.svh"

    logic        clk = 1'b0;
    logic        rst_n;
    logic        speed;
    logic        slicing;
    logic        decision;
    logic        int_reset;
    logic        null_en;
    logic [3:0]  slice_en;
    logic [18:0] dout;
    logic        drdy;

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

    always #476 clk = ~clk;

    int passed = 0;
    int failures = 0;
    int unknown_after_reset = 0;
    int reported = 0;

    // The message is formatted only on a failure, to keep long runs fast
    `define CHECK(ok, message) \
        begin \
            if (ok) passed++; \
            else begin \
                failures++; \
                if (reported < 20) begin \
                    $display("FAIL at %0t ns: %s", $time, $sformatf message); \
                    reported++; \
                end \
            end \
        end

    // Bit stream
    localparam int RANDOM = 0;
    localparam int ONES = 1;
    localparam int ZEROS = 2;

    int pattern = RANDOM;
    logic [31:0] state = 32'd1;

    function automatic logic [31:0] xorshift(input logic [31:0] x);
        logic [31:0] y;
        y = x ^ (x << 13);
        y = y ^ (y >> 17);
        y = y ^ (y << 5);
        return y;
    endfunction

    always @(negedge clk) begin
        state <= xorshift(state);
        case (pattern)
            ONES: decision <= 1'b1;
            ZEROS: decision <= 1'b0;
            default: decision <= state[16];
        endcase
    end

    // Cycle model
    bit          idle = 1'b1;
    int          cycle = 0;
    int          model_m = 128;
    int          model_r = 3;
    bit          model_slicing = 1'b0;
    int          k1 = FAST_K1;
    int          k2 = FAST_K2;
    int          k3 = FAST_K3;
    bit          decisions [0:511];
    longint      expected_sum = 0;
    bit          expect_drdy = 1'b0;
    int          drdy_count = 0;
    int          conversions = 0;

    function automatic longint coi2(input int m);
        longint d = 0;
        longint weight;
        for (int k = 0; k < m; k++) begin
            weight = longint'(m) - longint'(k);
            d += decisions[k] ? weight : -weight;
        end
        return d;
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            idle = 1'b1;
            cycle = 0;
            expected_sum = 0;
            expect_drdy = 1'b0;
        end else begin
            if (!idle && cycle >= model_r)
                decisions[cycle - model_r] = decision;
            if (idle || cycle == model_r + model_m - 1) begin
                expect_drdy = !idle;
                if (!idle) begin
                    expected_sum = coi2(model_m);
                    conversions++;
                end
                idle = 1'b0;
                cycle = 0;
                model_m = speed ? 512 : 128;
                model_r = speed ? 13 : 3;
                model_slicing = slicing;
                k1 = speed ? SLOW_K1 : FAST_K1;
                k2 = speed ? SLOW_K2 : FAST_K2;
                k3 = speed ? SLOW_K3 : FAST_K3;
            end else begin
                expect_drdy = 1'b0;
                cycle++;
            end
        end
    end

    function automatic logic [3:0] expected_slices();
        int k;
        logic [3:0] en;
        en = 4'b1111;
        if (!idle && model_slicing && cycle >= model_r) begin
            k = cycle - model_r;
            if (k >= k1) en[3] = 1'b0;
            if (k >= k2) en[2] = 1'b0;
            if (k >= k3) en[1] = 1'b0;
        end
        return en;
    endfunction

    // Output checks
    logic [3:0] previous_slices = 4'b1111;

    task automatic check_outputs();
        logic in_reset;
        logic last_reset;
        logic nulling;
        in_reset = idle || cycle < model_r;
        last_reset = !idle && cycle == model_r - 1;
        nulling = idle || (cycle < model_r - 1 && cycle >= model_r - 3);
        `CHECK(int_reset === in_reset, ("int_reset %b at cycle %0d", int_reset, cycle))
        `CHECK(null_en === nulling, ("null_en %b at cycle %0d", null_en, cycle))
        `CHECK(slice_en === expected_slices(), ("slice_en %b, expected %b at cycle %0d", slice_en, expected_slices(), cycle))
        `CHECK(drdy === expect_drdy, ("drdy %b at cycle %0d", drdy, cycle))
        `CHECK(dout === expected_sum[18:0], ("dout %0d, expected %0d", $signed(dout), expected_sum))
        if (!idle && cycle != 0)
            `CHECK((slice_en & ~previous_slices) == 4'b0000, ("slice_en rose from %b to %b at cycle %0d", previous_slices, slice_en, cycle))
        previous_slices = slice_en;
    endtask

    // drdy spacing against the length of the conversion that ended
    int cycles_since_drdy = -1;
    int finished_length = 0;

    always @(posedge clk) begin
        #100;
        if (rst_n === 1'b1) begin
            check_outputs();
            if (cycles_since_drdy >= 0)
                cycles_since_drdy++;
            if (drdy === 1'b1) begin
                drdy_count++;
                if (cycles_since_drdy >= 0)
                    `CHECK(cycles_since_drdy == finished_length, ("drdy %0d cycles after the last, expected %0d",
                                    cycles_since_drdy, finished_length))
                cycles_since_drdy = 0;
            end
            finished_length = model_r + model_m;
        end
    end

    // Stimulus helpers
    task automatic apply_reset();
        @(negedge clk);
        rst_n = 1'b0;
        cycles_since_drdy = -1;
        #200;
        check_outputs();
        previous_slices = 4'b1111;
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic next_start();
        do @(negedge clk); while (cycle != 0);
    endtask

    task automatic at_offset(input int offset);
        while (cycle != offset) @(negedge clk);
    endtask

    // Toggle each mode pin once, at the given cycles of the next conversion
    task automatic toggle_within(input int speed_at, input int slicing_at);
        bit done;
        next_start();
        done = 1'b0;
        while (!done) begin
            if (cycle == speed_at) speed = !speed;
            if (cycle == slicing_at) slicing = !slicing;
            done = cycle >= speed_at && cycle >= slicing_at;
            if (!done) @(negedge clk);
        end
    endtask

    task automatic run_conversions(input logic mode_speed, input logic mode_slicing, input int count,
                                   input int bits, input logic [31:0] seed);
        int first;
        speed = mode_speed;
        slicing = mode_slicing;
        pattern = bits;
        state = seed;
        apply_reset();
        first = drdy_count;
        repeat (count) next_start();
        next_start();
        `CHECK(drdy_count - first == count, ("%0d drdy pulses for %0d conversions", drdy_count - first, count))
    endtask

    task automatic count_unknowns(input string when);
        logic [4:0] unknown;
        unknown = {$isunknown(int_reset), $isunknown(null_en), $isunknown(slice_en),
                   $isunknown(dout), $isunknown(drdy)};
        if (unknown != 5'b00000)
            $display("unknown outputs %s: int_reset null_en slice_en dout drdy = %b", when, unknown);
        unknown_after_reset += $countones(unknown);
        passed += 5 - $countones(unknown);
    endtask

    int first;

    initial begin
        speed = 1'bx;
        slicing = 1'bx;
        decision = 1'bx;

        // Reset with unknown inputs. rst_n starts high so that both simulators see its edge.
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #10;
        count_unknowns("in reset");
        `CHECK(int_reset === 1'b1 && slice_en === 4'b1111 && dout === 19'd0 && drdy === 1'b0, ("outputs after reset"))
        speed = 1'b0;
        slicing = 1'b1;
        @(negedge clk);
        rst_n = 1'b1;
        #10;
        count_unknowns("after release");
        repeat (3) @(negedge clk);
        count_unknowns("three cycles on");

        // Constant streams give full-scale codes
        run_conversions(1'b0, 1'b1, 3, ONES, 32'd1);
        `CHECK(expected_sum == 8256, ("fast full-scale sum"))
        run_conversions(1'b0, 1'b0, 3, ZEROS, 32'd1);
        `CHECK(expected_sum == -8256, ("fast negative full-scale sum"))
        run_conversions(1'b1, 1'b1, 3, ONES, 32'd1);
        `CHECK(expected_sum == 131328, ("slow full-scale sum"))
        run_conversions(1'b1, 1'b0, 3, ZEROS, 32'd1);
        `CHECK(expected_sum == -131328, ("slow negative full-scale sum"))

        // Random streams
        run_conversions(1'b0, 1'b1, 40, RANDOM, 32'h1234_5678);
        run_conversions(1'b0, 1'b0, 40, RANDOM, 32'h0bad_cafe);
        run_conversions(1'b1, 1'b1, 10, RANDOM, 32'h2468_ace1);
        run_conversions(1'b1, 1'b0, 10, RANDOM, 32'h1357_9bdf);

        // Reset in mid-conversion never gives a drdy
        speed = 1'b0;
        slicing = 1'b1;
        pattern = RANDOM;
        apply_reset();
        first = drdy_count;
        repeat (70) @(negedge clk);
        apply_reset();
        repeat (130) @(negedge clk);
        `CHECK(drdy_count == first, ("drdy after rst_n alone"))

        // Mode pins toggled at every offset of a fast and a slow conversion
        speed = 1'b0;
        slicing = 1'b1;
        apply_reset();
        for (int offset = 0; offset < 525; offset++) begin
            toggle_within(offset % 131, (offset * 37 + 5) % 131);
            toggle_within(offset, (offset * 211 + 17) % 525);
        end
        next_start();
        next_start();

        $display("conversions = %0d", conversions);
        $display("drdy_pulses = %0d", drdy_count);
        $display("failures = %0d", failures);
`ifndef VERILATOR
        $display("unknown_after_reset = %0d", unknown_after_reset);
`endif
        $display("%0d passed, %0d failed", passed, failures + unknown_after_reset);
        $finish;
    end

endmodule
