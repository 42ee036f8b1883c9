// Encoder bench: thermometer vectors into rtl/encoder.sv on the model's clocks, D recorded at DCLK.
`timescale 1s / 1fs

module encoder_bench;
    localparam int LEVELS = 15;

    // timing, SI units
    real period_s, clk_fall_s, clk_high_s, eval_delay_s, eval_high_s;
    real clkd_delay_s, dclk_delay_s, decision_s, reset_s;

    // vectors, T15 first
    logic [LEVELS:1] values[$];
    logic [LEVELS:1] metastable[$];

    logic clk = 1'b0, clke = 1'b0, clkd = 1'b0, dclk = 1'b0;
    logic rst_n = 1'b1;
    logic [LEVELS:1] t = '0;
    logic [3:0] d;
    bit ready = 1'b0;
    logic [LEVELS:1] value, mask;
    int out, falls = 0, evaluations = 0;

    encoder #(.BITS(4)) dut (.clk(clkd), .rst_n(rst_n), .t(t), .d(d));

    function automatic void fail(input string message);
        $display("error: %s", message);
        $fatal(1, "%s", message);
    endfunction

    function automatic logic [LEVELS:1] word(input string text, input string where);
        logic [LEVELS:1] result;
        if (text.len() != LEVELS) fail($sformatf("%s: %0d bits for %0d", where, text.len(), LEVELS));
        for (int i = 0; i < LEVELS; i++) begin
            if (text[i] == "1")      result[LEVELS - i] = 1'b1;
            else if (text[i] == "0") result[LEVELS - i] = 1'b0;
            else fail($sformatf("%s: bit '%s' is neither 0 nor 1", where, text.substr(i, i)));
        end
        return result;
    endfunction

    task automatic read_vectors(input string path);
        int fd, line_number, count, declared;
        string line, kind, value_text, mask_text, rest, where;
        bit timed = 1'b0, ended = 1'b0;

        fd = $fopen(path, "r");
        if (fd == 0) fail($sformatf("cannot open %s", path));
        line_number = 0;
        while ($fgets(line, fd)) begin
            line_number++;
            where = $sformatf("%s:%0d", path, line_number);
            if ($sscanf(line, "%s", kind) <= 0 || kind.substr(0, 0) == "#") continue;
            if (ended) fail($sformatf("%s: text after the end line", where));
            if (kind == "timing") begin
                count = $sscanf(line, "timing %f %f %f %f %f %f %f %f %f %s", period_s, clk_fall_s,
                                clk_high_s, eval_delay_s, eval_high_s, clkd_delay_s, dclk_delay_s,
                                decision_s, reset_s, rest);
                if (count != 9 || timed) fail($sformatf("%s: garbled or repeated timing line", where));
                timed = 1'b1;
            end else if (kind == "vector") begin
                count = $sscanf(line, "vector %s %s %s", value_text, mask_text, rest);
                if (count != 2) fail($sformatf("%s: a vector needs a value and a metastable mask", where));
                values.push_back(word(value_text, where));
                metastable.push_back(word(mask_text, where));
            end else if (kind == "end") begin
                count = $sscanf(line, "end %d %s", declared, rest);
                if (count != 1 || declared != values.size())
                    fail($sformatf("%s: end line does not match the %0d vectors read", where, values.size()));
                ended = 1'b1;
            end else begin
                fail($sformatf("%s: unknown line kind %s", where, kind));
            end
        end
        $fclose(fd);

        if (!ended) fail($sformatf("%s has no end line, so it was cut short", path));
        if (!timed) fail($sformatf("%s has no timing line", path));
        if (values.size() == 0) fail($sformatf("%s holds no vectors", path));
        if (!(period_s > 0 && clk_high_s > 0 && clk_high_s < period_s && clk_fall_s >= clk_high_s))
            fail("the CLK timing is out of order");
        if (!(eval_delay_s >= 0 && eval_high_s > 0 && eval_delay_s + eval_high_s < 2 * period_s
              && decision_s >= 0 && decision_s < eval_high_s))
            fail("the evaluation timing is out of order");
        if (!(clkd_delay_s >= 0 && clkd_delay_s < period_s && dclk_delay_s >= 0 && dclk_delay_s < period_s
              && reset_s >= 0 && reset_s < clk_fall_s + eval_delay_s + eval_high_s + clkd_delay_s))
            fail("the CLKD, DCLK or reset timing is out of order");
    endtask

    // setup and run length
    initial begin
        string path;

        if (!$value$plusargs("vectors=%s", path)) fail("no +vectors=FILE given");
        read_vectors(path);
        if (!$value$plusargs("out=%s", path)) fail("no +out=FILE given");
        out = $fopen(path, "w");
        if (out == 0) fail($sformatf("cannot write %s", path));
        ready = 1'b1;

        // Run five periods past the last CLK fall, so the last vector reaches its fourth DCLK edge.
        #(clk_fall_s + (values.size() + 4) * period_s);
        $fdisplay(out, "done");
        $fclose(out);
        $finish;
    end

    // CLK: high tracks, low holds
    initial begin
        wait (ready);
        for (int n = 0; ; n++) begin
            #(clk_fall_s + n * period_s - clk_high_s - $realtime) clk = 1'b1;
            #(clk_fall_s + n * period_s - $realtime) clk = 1'b0;
        end
    end

    // RST_N low before the first capture
    initial begin
        wait (ready);
        #0 rst_n = 1'b0;
        #(reset_s) rst_n = 1'b1;
    end

    // adjuster edges, as in model/jarf.sv
    always @(negedge clk) begin
        clke <= #(eval_delay_s) 1'b1;
        clke <= #(eval_delay_s + eval_high_s) 1'b0;
    end

    always @(negedge clke) clkd <= #(clkd_delay_s) 1'b1;
    always @(posedge clke) clkd <= #(clkd_delay_s) 1'b0;
    always @(posedge clkd) dclk <= #(dclk_delay_s) 1'b1;
    always @(negedge clkd) dclk <= #(dclk_delay_s) 1'b0;

    // Second latches: each vector lands at its decision time. A metastable bit is unknown until
    // CLKE falls and then settles to the vector's value, before CLKD samples it.
    always @(posedge clke) begin
        if (evaluations < values.size()) begin
            value = values[evaluations];
            mask = metastable[evaluations];
            #(decision_s);
            t = (value & ~mask) | (mask & 'x);
            @(negedge clke);
            t = value;
        end
        evaluations++;
    end

    // records
    always @(negedge clk) begin
        if (falls < values.size()) $fdisplay(out, "fall %0d %.9e", falls, $realtime);
        falls++;
    end

    // Receiver: D as it stood before the CLKD edge, as in model/jarf.sv. The routed encoder holds
    // it until after DCLK rises.
    logic [3:0] d_pin;
    always @(posedge clkd) d_pin = d;
    always @(posedge dclk) $fdisplay(out, "capture %.9e %b", $realtime, d_pin);
endmodule
