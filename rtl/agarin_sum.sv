module agarin_sum #(
    parameter int WIDTH     = 16,
    parameter int LOW       = 8,
    parameter int STEP_BITS = 5
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 clear,
    input  logic                 add,
    input  logic [STEP_BITS-1:0] step,
    output logic [WIDTH-1:0]     sum
);

    // a saturating sum made of a LOW-bit add and 8-bit steps above it. Each step's increment
    // and its all-ones flag are registered, so a carry may come at most every second word:
    // the step must stay below 2^(LOW-1).
    localparam int HIGH   = WIDTH - LOW;
    localparam int CHUNKS = (HIGH + 7) / 8;
    localparam int PADDED = 8 * CHUNKS;

    logic [LOW-1:0]    low;
    logic [PADDED-1:0] high;
    logic [PADDED-1:0] high_next;
    logic [PADDED-1:0] real_bits;
    logic [CHUNKS-1:0] wraps;
    logic [CHUNKS:0]   carry;
    logic              full;
    logic [LOW:0]      low_sum;

    assign real_bits = PADDED'((PADDED+1)'(1) << HIGH) - PADDED'(1);
    assign low_sum   = {1'b0, low} + (LOW+1)'(step);
    assign sum       = full ? '1 : {high[HIGH-1:0], low};

    // the carry into each step, from registered flags only
    always @* begin
        carry[0] = add && !full && low_sum[LOW];
        for (int k = 0; k < CHUNKS; k++)
            carry[k+1] = carry[k] && wraps[k];
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            low       <= '0;
            high      <= '0;
            high_next <= '0;
            wraps     <= '0;
            full      <= 1'b0;
        end else begin
            for (int k = 0; k < CHUNKS; k++) begin
                high_next[8*k +: 8] <= (high[8*k +: 8] + 8'd1) & real_bits[8*k +: 8];
                wraps[k]            <= (high[8*k +: 8] | ~real_bits[8*k +: 8]) == 8'hff;
            end
            if (clear) begin
                low  <= '0;
                high <= '0;
                full <= 1'b0;
            end else if (add && !full) begin
                low <= low_sum[LOW-1:0];
                for (int k = 0; k < CHUNKS; k++)
                    if (carry[k])
                        high[8*k +: 8] <= high_next[8*k +: 8];
                if (carry[CHUNKS])
                    full <= 1'b1;
            end
        end

endmodule
