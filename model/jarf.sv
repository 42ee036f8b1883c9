// Real-number model of the JARF converter, with rtl/encoder.sv as its logic.
// The track-and-hold and the two preamp stages of each threshold are stepped on a fixed time grid
// with exact exponential updates. The clocks, the sampling instant and the slice decisions are
// events at their own times, so they do not move with the grid.
`timescale 1s / 1fs

module jarf;
    localparam int LEVELS = 15;
    localparam real PI = 3.14159265358979323846;

    // parameters, SI units
    real step_s, period_s, clk_fall_s, clk_high_s, reset_s;
    int  samples;
    real in_amplitude_v, in_frequency_hz, in_phase_rad;
    real th_gain, th_a3_per_v2, th_tau_s, aperture_s, noise_v;
    int  noise_seed;
    real threshold_v[1:LEVELS];
    real stage1_gain, stage1_tau_s, stage1_limit_v;
    real stage2_gain, stage2_tau_s, stage2_limit_v;
    real eval_delay_s, eval_high_s, clkd_delay_s, dclk_delay_s;
    real slice_lock_s, slice_tau_s, slice_vref_v;

    // clocks and reset
    logic clk = 1'b0, clke = 1'b0, clkd = 1'b0, dclk = 1'b0;
    logic rst_n = 1'b1;
    bit   ready = 1'b0;

    // analog state
    real y, held;
    bit  holding = 1'b0;
    real s1[1:LEVELS], s2[1:LEVELS];
    real integral[1:LEVELS];
    int  integral_steps[1:LEVELS];
    bit  integrating = 1'b0;
    bit  metastable[1:LEVELS];
    real track_alpha, stage1_alpha, stage2_alpha, stop_s;
    event step, locked;

    // per-sample records
    real sample_input[], sample_held[];
    int  falls = 0, evaluations = 0;
    int  out;

    // second latches and encoder
    logic [LEVELS:1] t = '0;
    logic [3:0]      d;

    encoder #(.BITS(4)) encoder (.clk(clkd), .rst_n(rst_n), .t(t), .d(d));

    // parameter file
    string file_names[$];
    real   file_values[$];
    bit    file_used[$];

    function automatic void fail(input string message);
        // Print the line as well as calling $fatal, so the runner sees the failure even if the
        // exit code were lost.
        $display("error: %s", message);
        $fatal(1, "%s", message);
    endfunction

    task automatic read_file(input string path);
        int fd, count, line_number;
        string line, name, rest;
        real value;

        fd = $fopen(path, "r");
        if (fd == 0) fail($sformatf("cannot open %s", path));
        line_number = 0;
        while ($fgets(line, fd)) begin
            line_number++;
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count <= 0 || name.substr(0, 0) == "#") continue;
            if (count == 1 || (count == 3 && rest.substr(0, 0) != "#") || value != value)
                fail($sformatf("%s:%0d: cannot read a value for %s", path, line_number, name));
            foreach (file_names[i])
                if (file_names[i] == name) fail($sformatf("%s:%0d: %s given twice", path, line_number, name));
            file_names.push_back(name);
            file_values.push_back(value);
            file_used.push_back(1'b0);
        end
        $fclose(fd);
    endtask

    function automatic real lookup(input string name);
        foreach (file_names[i])
            if (file_names[i] == name) begin
                file_used[i] = 1'b1;
                return file_values[i];
            end
        fail($sformatf("missing parameter %s", name));
        return 0.0;
    endfunction

    function automatic int lookup_whole(input string name);
        real value = lookup(name);
        if (value != $rtoi(value)) fail($sformatf("%s must be a whole number, not %g", name, value));
        return $rtoi(value);
    endfunction

    task automatic check(input bit condition, input string message);
        if (!condition) fail(message);
    endtask

    task automatic read_parameters();
        string path;

        if (!$value$plusargs("params=%s", path)) fail("no +params=FILE given");
        read_file(path);

        step_s          = lookup("step_s");
        period_s        = lookup("period_s");
        clk_fall_s      = lookup("clk_fall_s");
        clk_high_s      = lookup("clk_high_s");
        samples         = lookup_whole("samples");
        reset_s         = lookup("reset_s");
        in_amplitude_v  = lookup("in_amplitude_v");
        in_frequency_hz = lookup("in_frequency_hz");
        in_phase_rad    = lookup("in_phase_rad");
        th_gain         = lookup("th_gain");
        th_a3_per_v2    = lookup("th_a3_per_v2");
        th_tau_s        = lookup("th_tau_s");
        aperture_s      = lookup("aperture_s");
        noise_v         = lookup("noise_v");
        noise_seed      = lookup_whole("noise_seed");
        for (int k = 1; k <= LEVELS; k++)
            threshold_v[k] = lookup($sformatf("threshold%0d_v", k));
        stage1_gain     = lookup("stage1_gain");
        stage1_tau_s    = lookup("stage1_tau_s");
        stage1_limit_v  = lookup("stage1_limit_v");
        stage2_gain     = lookup("stage2_gain");
        stage2_tau_s    = lookup("stage2_tau_s");
        stage2_limit_v  = lookup("stage2_limit_v");
        eval_delay_s    = lookup("eval_delay_s");
        eval_high_s     = lookup("eval_high_s");
        clkd_delay_s    = lookup("clkd_delay_s");
        dclk_delay_s    = lookup("dclk_delay_s");
        slice_lock_s    = lookup("slice_lock_s");
        slice_tau_s     = lookup("slice_tau_s");
        slice_vref_v    = lookup("slice_vref_v");

        foreach (file_names[i])
            if (!file_used[i]) fail($sformatf("unknown parameter %s", file_names[i]));

        // The event processes below keep one evaluation in flight at a time, which these
        // orderings guarantee.
        check(step_s > 0 && samples > 0, "step_s and samples must be positive");
        check(clk_high_s > 0 && clk_high_s < period_s, "clk_high_s must lie inside period_s");
        check(clk_fall_s >= clk_high_s, "clk_fall_s must leave room for the first high phase");
        check(aperture_s >= 0 && aperture_s < period_s - clk_high_s, "aperture_s must lie inside the hold");
        check(th_tau_s > 0 && stage1_tau_s > 0 && stage2_tau_s > 0 && slice_tau_s > 0, "time constants must be positive");
        check(stage1_limit_v > 0 && stage2_limit_v > 0 && slice_vref_v > 0, "limits and slice_vref_v must be positive");
        check(noise_v >= 0 && reset_s >= 0, "noise_v and reset_s must not be negative");
        check(eval_delay_s >= 0 && eval_delay_s < period_s, "eval_delay_s must lie inside one period");
        check(eval_high_s > 0 && eval_high_s < period_s, "eval_high_s must lie inside one period");
        check(slice_lock_s >= 0 && slice_lock_s < eval_high_s, "slice_lock_s must end inside the evaluation phase");
        check(clkd_delay_s >= 0 && clkd_delay_s < period_s && dclk_delay_s >= 0 && dclk_delay_s < period_s,
              "clkd_delay_s and dclk_delay_s must lie inside one period");
    endtask

    // input and track-and-hold transfer
    function automatic real input_v(input real time_s);
        return in_amplitude_v * $sin(2.0 * PI * in_frequency_hz * time_s + in_phase_rad);
    endfunction

    function automatic real front_end(input real value);
        return th_gain * (value + th_a3_per_v2 * value * value * value);
    endfunction

    function automatic real fall_time(input int n);
        return clk_fall_s + n * period_s;
    endfunction

    // setup and time-step loop
    initial begin
        string path;

        read_parameters();
        if (!$value$plusargs("out=%s", path)) fail("no +out=FILE given");
        out = $fopen(path, "w");
        if (out == 0) fail($sformatf("cannot write %s", path));

        sample_input = new[samples];
        sample_held = new[samples];
        track_alpha = 1.0 - $exp(-step_s / th_tau_s);
        stage1_alpha = 1.0 - $exp(-step_s / stage1_tau_s);
        stage2_alpha = 1.0 - $exp(-step_s / stage2_tau_s);
        y = 0.0;
        for (int k = 1; k <= LEVELS; k++) begin
            s1[k] = 0.0;
            s2[k] = 0.0;
        end

        // The last conversion is captured on the fourth DCLK edge after its fall. CLKD rises
        // at most three periods after it by the checks above, so five periods cover that edge.
        stop_s = fall_time(samples - 1) + 5.0 * period_s;
        ready = 1'b1;

        while ($realtime < stop_s) begin
            #(step_s);

            // track: one pole towards g(x)
            if (holding) y = held;
            else         y += (front_end(input_v($realtime)) - y) * track_alpha;
            -> step;
        end

        $fdisplay(out, "done");
        $fclose(out);
        $finish;
    end

    // CLK: high tracks, low holds
    initial begin
        wait (ready);
        for (int n = 0; ; n++) begin
            #(fall_time(n) - clk_high_s - $realtime) clk = 1'b1;
            #(fall_time(n) - $realtime) clk = 1'b0;
        end
    end

    // RST_N
    initial begin
        wait (ready);
        // Wait for the other processes to reach their event controls, so the encoder sees the
        // falling edge and clears its registers before the first DCLK capture.
        #0 rst_n = 1'b0;
        #(reset_s) rst_n = 1'b1;
    end

    // sampling instant: g(x) plus one noise draw, held until CLK rises
    always @(negedge clk) begin
        real sampled, value;

        sampled = input_v(fall_time(falls) + aperture_s);
        // $dist_normal is integer, so draw in millionths of a sigma
        value = front_end(sampled) + noise_v * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
        if (falls < samples) begin
            sample_input[falls] = sampled;
            sample_held[falls] = value;
        end
        held <= #(aperture_s) value;
        holding <= #(aperture_s) 1'b1;
        falls++;
    end

    always @(posedge clk) begin
        holding <= 1'b0;
        if (falls > 0 && falls <= samples) write_stage2("end", falls - 1);
    end

    // adjuster: CLKE after CLK falls, CLKD after CLKE falls, DCLK after CLKD
    always @(negedge clk) begin
        clke <= #(eval_delay_s) 1'b1;
        clke <= #(eval_delay_s + eval_high_s) 1'b0;
    end

    always @(negedge clke) clkd <= #(clkd_delay_s) 1'b1;
    always @(posedge clke) clkd <= #(clkd_delay_s) 1'b0;
    always @(posedge clkd) dclk <= #(dclk_delay_s) 1'b1;
    always @(negedge clkd) dclk <= #(dclk_delay_s) 1'b0;

    // preamps and slices, one instance a threshold
    // Keep the preamps as 15 processes rather than a loop in the step loop: Icarus spends more on
    // a loop iteration than on its body, so the loop runs about twice as slow.
    for (genvar k = 1; k <= LEVELS; k++) begin : level
        // preamp stages: gain, limit, pole
        always @(step) begin
            s1[k] += (stage1_limit_v * $tanh(stage1_gain * (y - threshold_v[k]) / stage1_limit_v) - s1[k]) * stage1_alpha;
            s2[k] += (stage2_limit_v * $tanh(stage2_gain * s1[k] / stage2_limit_v) - s2[k]) * stage2_alpha;
            if (integrating) begin
                integral[k] += s2[k];
                integral_steps[k]++;
            end
        end

        // slice: mean input over the lock window, then regeneration from it
        always @(locked) begin
            real level, regeneration;

            level = integral_steps[k] > 0 ? integral[k] / integral_steps[k] : s2[k];
            regeneration = level >= slice_vref_v || -level >= slice_vref_v ? 0.0
                         : slice_tau_s * $ln(slice_vref_v / (level < 0 ? -level : level));
            // A decision later than the CLKE fall leaves the NOR latch with neither set nor reset,
            // so it keeps its previous bit.
            metastable[k] = slice_lock_s + regeneration >= eval_high_s;
            if (!metastable[k]) t[k] <= #(regeneration) level > 0;
        end
    end

    // evaluation: record the edge, integrate until lock
    always @(posedge clke) begin
        if (evaluations < samples) write_stage2("edge", evaluations);
        evaluations++;

        for (int k = 1; k <= LEVELS; k++) begin
            integral[k] = 0.0;
            integral_steps[k] = 0;
        end
        integrating = 1'b1;
        #(slice_lock_s) integrating = 1'b0;
        -> locked;
    end

    // second-latch bits after each evaluation
    always @(negedge clke) begin
        int n, count;
        string bits;

        n = evaluations - 1;
        if (n < samples) begin
            bits = "";
            count = 0;
            for (int k = 1; k <= LEVELS; k++) begin
                bits = {bits, t[k] ? "1" : "0"};
                count += metastable[k];
            end
            $fdisplay(out, "sample %0d %.9e %.9e %.9e %s %0d",
                      n, fall_time(n), sample_input[n], sample_held[n], bits, count);
        end
    end

    // receiver
    // The RTL's D changes at the CLKD edge itself, while the routed encoder's D changes only after
    // DCLK has risen (the flow's hold check at the receiver). The receiver therefore takes the D
    // that stood just before the CLKD edge.
    logic [3:0] d_pin;
    always @(posedge clkd) d_pin = d;
    always @(posedge dclk) $fdisplay(out, "capture %.9e %0d", $realtime, d_pin);

    task automatic write_stage2(input string label, input int n);
        $fwrite(out, "%s %0d", label, n);
        for (int k = 1; k <= LEVELS; k++) $fwrite(out, " %.9e", s2[k]);
        $fwrite(out, "\n");
    endtask
endmodule
