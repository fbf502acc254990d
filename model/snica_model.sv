// SNICA channel model

`timescale 1ns / 1ps

module snica_model (
    input  logic       clk,
    input  logic       strobe,
    input  real        det,
    input  logic [6:0] code,
    input  logic       half,
    output real        out,
    output logic       cmp
);

    // Typical corner
    real input_loss           = 0.955;
    real a1_gain              = 70.8;
    real a1_pole_hz           = 5.0e6;
    real a1_cubic             = 0.0;
    real bp_f0                = 200.0e3;
    real bp_q                 = 2.1;
    real bp_h0                = -10.0;
    real demod_phase_deg      = 18.0;
    real lp_gain              = 2.0;
    real lp_f0                = 20.0e3;
    real lp_q                 = 0.7;
    real lp_cubic             = 0.0;
    real trim_step_uv         = 20.0;
    real trim_half_uv         = -10.0;
    real trim_zero_uv         = 0.0;
    real offset_uv            = 0.0;
    real comparator_offset_mv = 0.0;
    real noise_nv             = 80.3;
    real step_ns              = 100.0;

    localparam real PI = 3.14159265358979;

    // Discrete state-space of the two second-order sections
    real bp_p11, bp_p12, bp_p21, bp_p22, bp_g1, bp_g2;
    real lp_p11, lp_p12, lp_p21, lp_p22, lp_g1, lp_g2;
    real bp_x1, bp_x2, lp_x1, lp_x2;
    real a1_state, a1_decay;
    real period_ns, last_rise_ns;
    integer noise_seed;
    bit noise_on;
    real noise_sigma;

    // Read one parameter line
    task automatic set_parameter(input string name, input real value);
        if (name == "input_loss") input_loss = value;
        else if (name == "a1_gain") a1_gain = value;
        else if (name == "a1_pole_hz") a1_pole_hz = value;
        else if (name == "a1_cubic") a1_cubic = value;
        else if (name == "bp_f0") bp_f0 = value;
        else if (name == "bp_q") bp_q = value;
        else if (name == "bp_h0") bp_h0 = value;
        else if (name == "demod_phase_deg") demod_phase_deg = value;
        else if (name == "lp_gain") lp_gain = value;
        else if (name == "lp_f0") lp_f0 = value;
        else if (name == "lp_q") lp_q = value;
        else if (name == "lp_cubic") lp_cubic = value;
        else if (name == "trim_step_uv") trim_step_uv = value;
        else if (name == "trim_half_uv") trim_half_uv = value;
        else if (name == "trim_zero_uv") trim_zero_uv = value;
        else if (name == "offset_uv") offset_uv = value;
        else if (name == "comparator_offset_mv") comparator_offset_mv = value;
        else if (name == "noise_nv") noise_nv = value;
        else if (name == "step_ns") step_ns = value;
        else $fatal(1, "snica_model: unknown parameter %s", name);
    endtask

    task automatic read_parameters(input string path);
        integer file, count;
        string line, name;
        real value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "snica_model: cannot open %s", path);
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            count = $sscanf(line, "%s %f", name, value);
            if (count != 2) $fatal(1, "snica_model: garbled line in %s: %s", path, line);
            set_parameter(name, value);
        end
        $fclose(file);
    endtask

    // Discretise x' = A x + B u for a piecewise-constant input over dt.
    // A = [0 1; -w0^2 -w0/q], B = [0; 1], exact for any q.
    task automatic discretise(input real f0, input real q, input real dt,
                              output real p11, output real p12, output real p21, output real p22,
                              output real g1, output real g2);
        real w0, sigma, disc, wd, c, k, e, a21, a22;
        w0 = 2.0 * PI * f0;
        sigma = w0 / (2.0 * q);
        disc = sigma * sigma - w0 * w0;
        e = $exp(-sigma * dt);

        // Take cos and sin/wd, or their hyperbolic forms when overdamped
        if (disc < -1e-9 * w0 * w0) begin
            wd = $sqrt(-disc);
            c = $cos(wd * dt);
            k = $sin(wd * dt) / wd;
        end else if (disc > 1e-9 * w0 * w0) begin
            wd = $sqrt(disc);
            c = 0.5 * ($exp(wd * dt) + $exp(-wd * dt));
            k = 0.5 * ($exp(wd * dt) - $exp(-wd * dt)) / wd;
        end else begin
            c = 1.0;
            k = dt;
        end

        // Phi = e (c I + k (A + sigma I))
        a21 = -w0 * w0;
        a22 = -w0 / q;
        p11 = e * (c + k * sigma);
        p12 = e * k;
        p21 = e * k * a21;
        p22 = e * (c + k * (a22 + sigma));

        // Gamma = A^-1 (Phi - I) B
        g1 = (1.0 - p11) / (w0 * w0);
        g2 = p21 / a21;
    endtask

    // Load the corner's parameters and the noise seed
    initial begin
        string path;
        out = 0.0;
        cmp = 1'b0;
        bp_x1 = 0.0;
        bp_x2 = 0.0;
        lp_x1 = 0.0;
        lp_x2 = 0.0;
        a1_state = 0.0;
        period_ns = 5000.0;
        last_rise_ns = 0.0;
        if ($value$plusargs("model_params=%s", path)) read_parameters(path);
        noise_on = $value$plusargs("noise_seed=%d", noise_seed);
        discretise(bp_f0, bp_q, step_ns * 1e-9, bp_p11, bp_p12, bp_p21, bp_p22, bp_g1, bp_g2);
        discretise(lp_f0, lp_q, step_ns * 1e-9, lp_p11, lp_p12, lp_p21, lp_p22, lp_g1, lp_g2);
        a1_decay = $exp(-2.0 * PI * a1_pole_hz * step_ns * 1e-9);
        noise_sigma = noise_nv * 1e-9 / $sqrt(2.0 * step_ns * 1e-9);
    end

    // Track the chopper period
    always @(posedge clk) begin
        if ($realtime > last_rise_ns && last_rise_ns > 0.0) period_ns = $realtime - last_rise_ns;
        last_rise_ns = $realtime;
    end

    function automatic real compress(input real x, input real cubic);
        return x * (1.0 - cubic * x * x);
    endfunction

    // Input difference after the source loading, before the modulator
    function automatic real input_difference();
        real trim;
        trim = 1e-6 * (trim_zero_uv + trim_step_uv * ($itor(code) - 64.0) + (half ? trim_half_uv : 0.0));
        return input_loss * (det + 1e-6 * offset_uv - trim);
    endfunction

    // Advance the channel by one step
    task automatic advance(input real modulation, input real demodulation);
        real input_now, a1_start, a1_mean, bp_in, bp_start, bp_out, demodulated, x1, x2;
        input_now = input_difference();
        if (noise_on) input_now += noise_sigma * $itor($dist_normal(noise_seed, 0, 1000000)) * 1e-6;

        // First stage, one pole
        a1_start = a1_state;
        a1_state = a1_gain * compress(modulation * input_now, a1_cubic)
                 + (a1_start - a1_gain * compress(modulation * input_now, a1_cubic)) * a1_decay;
        a1_mean = 0.5 * (a1_start + a1_state);
        bp_in = a1_mean;

        // Bandpass, averaged over the step, with h0 negative where it inverts at f0
        bp_start = bp_h0 * (2.0 * PI * bp_f0 / bp_q) * bp_x2;
        x1 = bp_p11 * bp_x1 + bp_p12 * bp_x2 + bp_g1 * bp_in;
        x2 = bp_p21 * bp_x1 + bp_p22 * bp_x2 + bp_g2 * bp_in;
        bp_x1 = x1;
        bp_x2 = x2;
        bp_out = 0.5 * (bp_start + bp_h0 * (2.0 * PI * bp_f0 / bp_q) * bp_x2);

        // Demodulator, whose outputs cross to undo the bandpass's inversion
        demodulated = -demodulation * bp_out;

        // Low-pass
        x1 = lp_p11 * lp_x1 + lp_p12 * lp_x2 + lp_g1 * demodulated;
        x2 = lp_p21 * lp_x1 + lp_p22 * lp_x2 + lp_g2 * demodulated;
        lp_x1 = x1;
        lp_x2 = x2;
        out = compress(lp_gain * (2.0 * PI * lp_f0) ** 2 * lp_x1, lp_cubic);
    endtask

    // Demodulator clock as a share of the step, from the delayed chopper phase
    function automatic real demodulator_sign(input real start_ns, input real length_ns);
        real delay_ns, phase_start, phase_end, high_ns;
        delay_ns = demod_phase_deg / 360.0 * period_ns;
        phase_start = start_ns - last_rise_ns - delay_ns;
        phase_start = phase_start - period_ns * $floor(phase_start / period_ns);
        phase_end = phase_start + length_ns;

        // Time spent high within the step, for a clock high over the first half period
        high_ns = overlap(phase_start, phase_end, 0.0, 0.5 * period_ns)
                + overlap(phase_start, phase_end, period_ns, 1.5 * period_ns);
        return (2.0 * high_ns - length_ns) / length_ns;
    endfunction

    function automatic real overlap(input real a0, input real a1, input real b0, input real b1);
        real low, high;
        low = (a0 > b0) ? a0 : b0;
        high = (a1 < b1) ? a1 : b1;
        return (high > low) ? high - low : 0.0;
    endfunction

    // Step through each half period of the modulator clock
    initial begin
        integer i, steps;
        real modulation, step_now;
        #0;
        forever begin
            @(posedge clk or negedge clk);
            modulation = clk ? 1.0 : -1.0;
            steps = $rtoi(0.5 * period_ns / step_ns + 0.5);
            if (steps < 1) steps = 1;
            step_now = 0.5 * period_ns / steps;
            for (i = 0; i < steps; i++) begin
                advance(modulation, demodulator_sign($realtime, step_now));
                if (i < steps - 1) #(step_now);
            end
        end
    end

    // Comparator
    always @(posedge strobe) cmp <= (out + 1e-3 * comparator_offset_mv) > 0.0;

endmodule
