// Encoder reset test: RST_N asserted while T and the clock are unknown or toggling through x.
`timescale 1ps / 1fs

module encoder_reset;
    localparam int LEVELS = 15;
    localparam int HOLD_PS = 10000;
    localparam int GRID_PS = 50;
    localparam int TOGGLE_PS = 125;

    logic clk = 1'bx, rst_n = 1'bx;
    logic [LEVELS:1] t = 'x;
    wire  [3:0] d;
    bit   holding = 1'b0, toggling = 1'b0;
    int   samples = 0, unknown = 0, unknown_before = 0;
    int   seed = 2417;

    encoder dut (.clk(clk), .rst_n(rst_n), .t(t), .d(d));

    function automatic int unknown_bits(input logic [3:0] value);
        int count = 0;
        for (int i = 0; i < 4; i++) count += (value[i] !== 1'b0 && value[i] !== 1'b1);
        return count;
    endfunction

    task automatic sample();
        samples++;
        unknown += unknown_bits(d);
    endtask

    // reset held, D sampled on a grid and at every change
    task automatic hold_reset();
        unknown_before += unknown_bits(d);
        rst_n = 1'b0;
        holding = 1'b1;
        #1 sample();
        repeat (HOLD_PS / GRID_PS) #(GRID_PS) sample();
        holding = 1'b0;
    endtask

    always @(d) if (holding) sample();

    // clock 0, x, 1, x and T alternating between x and random words
    initial forever begin
        #(TOGGLE_PS);
        if (toggling) begin
            case (($time / TOGGLE_PS) % 4)
                0: clk = 1'b0;
                2: clk = 1'b1;
                default: clk = 1'bx;
            endcase
        end
    end

    initial forever begin
        #(TOGGLE_PS / 2);
        if (toggling) t = (($time / TOGGLE_PS) % 2) ? 'x : LEVELS'($random(seed));
        #(TOGGLE_PS - TOGGLE_PS / 2);
    end

    initial begin
        // power-up: clock, T and RST_N unknown
        #1000 hold_reset();

        // released with the clock running through x, which loses the state again
        rst_n = 1'b1;
        toggling = 1'b1;
        #3000 hold_reset();

        // asserted once more from a known high, between clock edges
        rst_n = 1'b1;
        #(3000 + TOGGLE_PS / 4) hold_reset();

        $display("reset samples %0d unknown %0d before %0d", samples, unknown, unknown_before);
        $finish;
    end
endmodule
