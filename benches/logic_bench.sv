// Calibration logic around the channel model

`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD_NS = 5000.0;
    localparam integer TIMEOUT_PERIODS = 400;
    localparam integer SETTLE_PERIODS = 40;
    localparam real PROBE_DET_UV = 200.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       enable;
    logic       cmp_model;
    logic       cmp;
    logic [6:0] code;
    logic       half;
    logic       strobe;
    logic       done;
    real        det = 0.0;
    real        out;

    // Probe drives the model directly
    logic       probing = 1'b0;
    logic [6:0] probe_code = 7'd64;
    logic       probe_half = 1'b0;
    wire  [6:0] model_code = probing ? probe_code : code;
    wire        model_half = probing ? probe_half : half;
    wire        model_strobe = probing ? 1'b0 : strobe;

    // Flip one decision within 4 codes of its threshold
    integer flip_index = -1;
    integer strobe_count = 0;
    integer flips_done = 0;
    logic   flip_active = 1'b0;
    real    position = 0.0;
    real    margin;

    snica_cal dut (.clk, .rst_n, .enable, .cmp, .code, .half, .strobe, .done);
    snica_model channel (.clk, .det, .code(model_code), .half(model_half), .strobe(model_strobe),
                         .out, .cmp(cmp_model));

    assign cmp = cmp_model ^ flip_active;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // Time done from its rising edge
    real done_ns = -1.0;
    always @(posedge done) done_ns = $realtime;

    // Report every strobe with its code
    always @(posedge strobe) begin
        margin = position - ($itor(code) - 0.5 * half);
        flip_active <= strobe_count == flip_index && margin < 4.0 && margin > -4.0;
        if (strobe_count == flip_index && margin < 4.0 && margin > -4.0) flips_done = flips_done + 1;
        strobe_count = strobe_count + 1;
        #1 $display("strobe %0d code %0d half %0d cmp %0d", strobe_count - 1, code, half, cmp);
    end

    // Count unknown outputs of the logic
    integer samples = 0;
    integer unknowns = 0;
    logic   watching = 1'b0;

    task automatic sample_outputs(input string where);
        samples = samples + 1;
        if ((^{code, half, strobe, done}) === 1'bx) begin
            unknowns = unknowns + 1;
            $display("unknown %s at %0.3f us code %b half %b strobe %b done %b",
                     where, $realtime / 1000.0, code, half, strobe, done);
        end
    endtask

    always @(clk) if (watching) begin
        #1 sample_outputs("clock");
    end

    // Null position and input scale, measured on the model
    real null_code = 0.0;
    real uv_per_code = 0.0;

    task automatic settle_out(input integer level, output real value);
        probe_code = level[6:0];
        repeat (SETTLE_PERIODS) @(negedge clk);
        value = out;
    endtask

    task automatic probe;
        real out_low, out_high, out_det, per_code, per_uv;
        integer centre, pass;
        probing = 1'b1;
        probe_half = 1'b0;
        det = 0.0;
        centre = 64;
        for (pass = 0; pass < 3; pass = pass + 1) begin
            settle_out(centre - 2, out_low);
            settle_out(centre + 2, out_high);
            per_code = (out_high - out_low) / 4.0;
            if (per_code == 0.0) $fatal(1, "the model output does not follow the code");
            null_code = $itor(centre - 2) - out_low / per_code;
            centre = $rtoi(null_code + 0.5);
            if (centre < 2) centre = 2;
            if (centre > 125) centre = 125;
        end
        settle_out(centre, out_low);
        det = PROBE_DET_UV * 1e-6;
        settle_out(centre, out_det);
        det = 0.0;
        per_uv = (out_det - out_low) / PROBE_DET_UV;
        uv_per_code = -per_code / per_uv;
        probing = 1'b0;
        repeat (SETTLE_PERIODS) @(negedge clk);
        $display("probe null_code %0.5f uv_per_code %0.5f", null_code, uv_per_code);
    endtask

    // Run one case from enable to done
    task automatic run_case(input string name, input real det_uv, input integer enable_periods,
                            input integer reset_period, input integer flip);
        integer periods, done_period, kept, reset_held;
        real start_ns, done_us;
        det = det_uv * 1e-6;
        position = null_code + det_uv / uv_per_code;
        flip_index = flip;
        flips_done = 0;
        repeat (SETTLE_PERIODS) @(negedge clk);

        $display("start %s", name);
        strobe_count = 0;
        enable = 1'b1;
        start_ns = $realtime;
        done_ns = -1.0;
        periods = 0;
        done_period = -1;
        reset_held = 1;
        while (done_period < 0 && periods < TIMEOUT_PERIODS) begin
            @(negedge clk);
            periods = periods + 1;
            if (periods == enable_periods) enable = 1'b0;

            // Reset for one period, then count again from its release
            if (periods == reset_period) begin
                #(PERIOD_NS / 5.0) rst_n = 1'b0;
                #1 if (code !== 7'd64 || half !== 1'b0 || done !== 1'b0 || strobe !== 1'b0) reset_held = 0;
                @(negedge clk);
                strobe_count = 0;
                rst_n = 1'b1;
                start_ns = $realtime;
                done_ns = -1.0;
            end

            if (done === 1'b1 && periods > 2) done_period = periods;
        end
        done_us = (done_period < 0 || done_ns < start_ns) ? -1.0 : (done_ns - start_ns) / 1000.0;

        // Hold enable past done, then drop it; code and done must stay
        repeat (4) @(negedge clk);
        kept = (done === 1'b1 && half === 1'b0) ? 1 : 0;
        enable = 1'b0;
        repeat (4) @(negedge clk);
        if (done !== 1'b1) kept = 0;

        $display("case %s det_uv %0.4f position %0.4f code %0d done_us %0.3f kept %0d reset_held %0d flips %0d strobes %0d",
                 name, det_uv, position, code, done_us, kept, reset_held, flips_done, strobe_count);
        flip_index = -1;
    endtask

    // Drive reset at power-up and in mid-calibration, with unknown inputs until it is released
    task automatic reset_test;
        integer k;
        watching = 1'b1;
        rst_n = 1'bx;
        enable = 1'bx;
        #1 rst_n = 1'b0;
        #1 sample_outputs("power-up reset");
        repeat (3) @(negedge clk);
        enable = 1'b0;
        #(PERIOD_NS / 3.0) rst_n = 1'b1;
        repeat (3) @(negedge clk);

        enable = 1'b1;
        repeat (47) @(negedge clk);
        #(PERIOD_NS / 7.0) rst_n = 1'b0;
        #1 sample_outputs("reset in calibration");
        enable = 1'bx;
        repeat (2) @(negedge clk);
        enable = 1'b1;
        #(PERIOD_NS / 3.0) rst_n = 1'b1;
        for (k = 0; k < 130 && done !== 1'b1; k = k + 1) @(negedge clk);
        enable = 1'b0;
        repeat (10) @(negedge clk);
        watching = 1'b0;
        $display("reset samples %0d unknowns %0d", samples, unknowns);
    endtask

    // Read cases of name, input, value, enable periods, reset period and flipped strobe
    task automatic run_cases(input string path);
        integer fd, fields;
        string line, name, kind;
        real value, det_uv;
        integer enable_periods, reset_period, flip;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", path);
        while (!$feof(fd)) begin
            line = "";
            fields = $fgets(line, fd);
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            fields = $sscanf(line, "%s %s %f %d %d %d", name, kind, value, enable_periods, reset_period, flip);
            if (fields != 6) $fatal(1, "unreadable case line: %s", line);
            if (kind == "position") det_uv = (value - null_code) * uv_per_code;
            else if (kind == "det") det_uv = value;
            else $fatal(1, "unknown input %s in: %s", kind, line);
            run_case(name, det_uv, enable_periods, reset_period, flip);
        end
        $fclose(fd);
    endtask

    initial begin
        string path;
        if ($test$plusargs("reset_test")) begin
            reset_test;
        end else begin
            rst_n = 1'b0;
            enable = 1'b0;
            repeat (2) @(negedge clk);
            rst_n = 1'b1;
            if (!($value$plusargs("null_code=%f", null_code) && $value$plusargs("uv_per_code=%f", uv_per_code)))
                probe;
            if ($value$plusargs("cases=%s", path)) run_cases(path);
        end
        $display("end of bench");
        $finish;
    end

endmodule
