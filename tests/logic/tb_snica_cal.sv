// Calibration logic test

`timescale 1ns / 1ps

module tb_snica_cal;

    localparam real PERIOD_NS = 5000.0;
    localparam real LSB_UV = 20.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic       cmp = 1'b0;
    logic [6:0] code;
    logic       half;
    logic       strobe;
    logic       done;

    real offset_uv = 0.0;
    integer failures = 0;
    integer cases = 0;
    integer strobes = 0;
    integer flipped = -1;
    real margin;

    snica_cal dut (.*);

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // Decide like the channel: high while the offset exceeds the trim
    // A flipped decision stands for noise, so it is flipped only within 4 LSB of its threshold.
    always @(posedge strobe) begin
        margin = offset_uv - ($itor(code) - 64.0 - 0.5 * half) * LSB_UV;
        cmp <= (margin > 0.0) ^ (strobes == flipped && margin < 4.0 * LSB_UV && margin > -4.0 * LSB_UV);
        strobes <= strobes + 1;
    end

    function automatic integer expected_code(input real offset);
        real position;
        position = offset / LSB_UV + 64.0;
        if (position < 0.0) expected_code = 0;
        else if (position > 127.0) expected_code = 127;
        else expected_code = $rtoi(position + 0.5);
    endfunction

    task automatic check(input string name, input logic condition);
        cases = cases + 1;
        if (!condition) begin
            failures = failures + 1;
            $display("FAIL %s", name);
        end
    endtask

    // Run one calibration and check code, timing and the wait at code 64
    task automatic calibrate(input real offset, input integer enable_periods);
        integer periods;
        integer held;
        offset_uv = offset;
        @(negedge clk);
        strobes = 0;
        enable = 1'b1;
        periods = 0;
        held = 1;
        while (!(done && periods > 4) && periods < 200) begin
            @(negedge clk);
            periods = periods + 1;
            if (periods == enable_periods) enable = 1'b0;
            if (periods >= 3 && periods < 17 && code != 7'd64) held = 0;
            if (periods >= 3 && periods < 110 && !half) held = 0;
        end
        check($sformatf("done within 111 periods at %0.1f uV (%0d)", offset, periods), done && periods <= 111);
        check($sformatf("code 64 and half held through the wait at %0.1f uV", offset), held == 1);
        check($sformatf("code %0d for %0.1f uV, expected %0d", code, offset, expected_code(offset)),
              code == expected_code(offset));
        check($sformatf("half released at done for %0.1f uV", offset), half == 1'b0);
        repeat (4) @(negedge clk);
        check($sformatf("code and done kept after enable fell at %0.1f uV", offset),
              done && code == expected_code(offset));
        enable = 1'b0;
        repeat (3) @(negedge clk);
    endtask

    initial begin
        integer k;
        real threshold;

        // Check outputs under reset
        repeat (3) @(negedge clk);
        check("no unknown output in reset", (^{code, half, strobe, done}) !== 1'bx);
        check("code 64 in reset", code == 7'd64 && !done && !half && !strobe);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check("idle until enable", code == 7'd64 && !done);

        // Sweep 0.1 LSB either side of code thresholds, both signs
        for (k = 0; k < 127; k = k + 9) begin
            threshold = ($itor(k) + 0.5 - 64.0) * LSB_UV;
            calibrate(threshold - 0.1 * LSB_UV, 200);
            calibrate(threshold + 0.1 * LSB_UV, 200);
        end
        calibrate(-0.1 * LSB_UV * 6.0, 200);
        calibrate(0.1 * LSB_UV * 6.0, 200);
        calibrate(3.0, 200);
        calibrate(-3.0, 200);

        // Saturate both ends
        calibrate(1500.0, 200);
        calibrate(-1500.0, 200);

        // Pulse enable for one period, then drop it early
        calibrate(-437.0, 1);
        calibrate(611.0, 5);

        // Restart on a new rising edge
        calibrate(253.0, 200);

        // Flip each single decision in turn near the thresholds of the first trials
        for (k = 0; k < 24; k = k + 1) begin
            flipped = k;
            calibrate(-10.0 - 2.0, 200);
            calibrate(-10.0 + 2.0, 200);
            calibrate(-10.0 - 3.9 * LSB_UV, 200);
            calibrate(-10.0 + 3.9 * LSB_UV, 200);
            calibrate(630.0 - 2.0, 200);
            calibrate(630.0 + 2.0, 200);
        end
        flipped = -1;

        $display("%0d passed, %0d failed", cases - failures, failures);
        $finish;
    end

endmodule
