// Thermometer-to-Gray encoder for the flash comparators.
// The comparator outputs are registered on the encoder clock, each bit is replaced by the
// majority of itself and its two neighbours (with T0 = 1 and T(2^BITS) = 0 at the ends) to
// remove single bubbles, the top of the corrected thermometer is found as a one-hot word, and
// the Gray code of that position is registered at the output. Reset is asynchronous and
// clears both registers.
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
    logic [LEVELS-1:1] top;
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

    // one-hot top of the thermometer
    always_comb begin
        for (int k = 1; k < LEVELS; k++) begin
            top[k] = voted[k] & ((k == LEVELS - 1) ? 1'b1 : !voted[k+1]);
        end
    end

    // gray code of the top position
    always_comb begin
        gray = '0;
        for (int k = 1; k < LEVELS; k++) begin
            if (top[k]) gray = gray | BITS'(k ^ (k >> 1));
        end
    end

    // output register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) d <= '0;
        else        d <= gray;
    end
endmodule
