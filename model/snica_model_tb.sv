// SNICA model testbench

`timescale 1ns / 1ps

module snica_model_tb;

    logic       clk = 1'b0;
    logic       strobe = 1'b0;
    logic [6:0] code = 7'd64;
    logic       half = 1'b0;
    real        det = 0.0;
    real        out;
    logic       cmp;

    snica_model model (.clk, .strobe, .det, .code, .half, .out, .cmp);

    // Chopper clock, first rising edge at 1 us as in the benches
    initial begin
        #1000;
        forever begin
            clk = 1'b1;
            #2500;
            clk = 1'b0;
            #2500;
        end
    end

    // Average the output over a window, sampled every 10 ns
    task automatic window_mean(input real length_ns, output real mean);
        real sum;
        integer n, i;
        n = $rtoi(length_ns / 10.0);
        sum = 0.0;
        for (i = 0; i < n; i++) begin
            #10;
            sum += out;
        end
        mean = sum / n;
    endtask

    initial begin
        integer code_value, levels, i;
        real step_uv, t_step_us, t_stop_us, t_read_us, t_level_us, span_uv, dark, lit, level;
        if (!$value$plusargs("code=%d", code_value)) code_value = 64;
        code = code_value[6:0];
        if (!$value$plusargs("t_read_us=%f", t_read_us)) t_read_us = 5.0;

        // Sweep the detector over equal levels, holding each
        if ($value$plusargs("sweep_levels=%d", levels)) begin
            if (!$value$plusargs("span_uv=%f", span_uv)) span_uv = 300.0;
            if (!$value$plusargs("t_level_us=%f", t_level_us)) t_level_us = 100.0;
            for (i = 0; i < levels; i++) begin
                level = -span_uv + 2.0 * span_uv * i / (levels - 1);
                det = 1e-6 * level;
                #((t_level_us - t_read_us) * 1000.0);
                window_mean(t_read_us * 1000.0, lit);
                $display("level_uv = %.6f out_v = %.9e", level, lit);
            end
            $finish;
        end

        // Step the detector once and read the output before and after
        if (!$value$plusargs("step_uv=%f", step_uv)) step_uv = 300.0;
        if (!$value$plusargs("t_step_us=%f", t_step_us)) t_step_us = 40.0;
        if (!$value$plusargs("t_stop_us=%f", t_stop_us)) t_stop_us = 110.0;
        #((t_step_us - t_read_us) * 1000.0);
        window_mean(t_read_us * 1000.0, dark);
        det = 1e-6 * step_uv;
        #((t_stop_us - t_step_us - t_read_us) * 1000.0);
        window_mean(t_read_us * 1000.0, lit);
        $display("dark_v = %.9e", dark);
        $display("lit_v = %.9e", lit);
        $finish;
    end

endmodule
