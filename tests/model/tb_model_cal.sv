// Calibration on the model

`timescale 1ns / 1ps

module tb_model_cal;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic [6:0] code;
    logic       half, strobe, done, cmp;
    real        det = 0.0;
    real        out;
    integer     failures = 0;
    integer     passed = 0;

    snica_cal logic_under_test (.clk, .rst_n, .enable, .cmp, .code, .half, .strobe, .done);
    snica_model model (.clk, .strobe, .det, .code, .half, .out, .cmp);

    always #2500 clk = ~clk;

    // Calibrate once against a detector level and check the code
    task automatic calibrate(input real level_uv);
        real ideal;
        integer expected;
        det = 1e-6 * level_uv;
        enable = 1'b0;
        #20000;
        enable = 1'b1;
        @(posedge done);
        #1000;
        ideal = 64.0 + (level_uv + model.offset_uv - model.trim_zero_uv) / model.trim_step_uv;
        expected = $rtoi($floor(ideal + 0.5));
        if (expected > 127) expected = 127;
        if (expected < 0) expected = 0;
        if (code >= expected - 1 && code <= expected + 1 && (code == expected || $abs(ideal - expected) > 0.4)) begin
            passed++;
            $display("level %8.2f uV: code %0d, ideal %.2f, output %.4f V", level_uv, code, ideal, out);
        end else begin
            failures++;
            $display("FAIL level %8.2f uV: code %0d, ideal %.2f, output %.4f V", level_uv, code, ideal, out);
        end
    endtask

    initial begin
        #12000 rst_n = 1'b1;
        calibrate(0.0);
        calibrate(250.0);
        calibrate(-415.0);
        calibrate(1000.0);
        calibrate(-1100.0);
        calibrate(33.0);
        calibrate(-7.0);
        $display("%0d passed, %0d failed", passed, failures);
        $finish;
    end

endmodule
