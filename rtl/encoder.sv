// Thermometer-to-Gray encoder for the flash comparators.
// The comparator outputs are registered on the encoder clock, and each bit is replaced by the
// majority of itself and its two neighbours (with T0 = 1 and T(2^BITS) = 0 at the ends) to
// remove single bubbles. Each Gray bit is then an OR of windows of the corrected thermometer,
// which is shallower than finding the top as a one-hot word, and it is registered at the output.
// Reset is asynchronous and clears both registers.
module encoder #(
    parameter int BITS = 4
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic [2**BITS-1:1]    t,
    output logic [BITS-1:0]       d
);
    localparam int LEVELS = 2 ** BITS;

    logic [LEVELS-1:1] sampled;
    logic [LEVELS:0]   padded;
    logic [LEVELS-1:1] voted;
    logic [BITS-1:0]   gray;

    // input register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sampled <= '0;
        else        sampled <= t;
    end

    // bubble vote
    assign padded = {1'b0, sampled, 1'b1};

    always_comb begin
        for (int k = 1; k < LEVELS; k++) begin
            voted[k] = (padded[k-1] & padded[k]) | (padded[k] & padded[k+1]) | (padded[k-1] & padded[k+1]);
        end
    end

    // Gray code straight from the corrected thermometer
    // Gray bit i of a level L is set where L mod 2^(i+2) lies in [2^i, 3 2^i), so it is an OR of
    // windows voted[start] & !voted[start + 2^(i+1)]. A window that runs past the top is open.
    always_comb begin
        for (int i = 0; i < BITS; i++) begin
            gray[i] = 1'b0;
            for (int start = 2 ** i; start < LEVELS; start += 2 ** (i + 2)) begin
                gray[i] = gray[i] | (voted[start] & ((start + 2 ** (i + 1) < LEVELS) ? !voted[start + 2 ** (i + 1)] : 1'b1));
            end
        end
    end

    // output register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) d <= '0;
        else        d <= gray;
    end
endmodule
