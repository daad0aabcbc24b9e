module agarin_prbs_ref (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        prbs15,
    input  logic        load,
    input  logic [15:0] seed_word,
    input  logic [15:0] data_bits,
    output logic [15:0] reference_bits,
    output logic [4:0]  word_errors
);

    function automatic logic [15:0] next_word(input logic [15:0] word, input logic order15);
        logic [31:0] stream;
        stream = {16'd0, word};
        for (int n = 16; n < 32; n++)
            stream[n] = order15 ? stream[n-15] ^ stream[n-14] : stream[n-7] ^ stream[n-6];
        return stream[31:16];
    endfunction

    // seed_word is the word received two words before the one now at data_bits, so the
    // load steps it three times to meet data_bits in the next word
    logic [15:0] mismatch;
    logic [4:0]  mismatches;

    always @* begin
        logic [1:0] pairs [8];
        logic [2:0] fours [4];
        logic [3:0] eights [2];
        for (int i = 0; i < 8; i++)
            pairs[i] = {1'b0, mismatch[2*i]} + {1'b0, mismatch[2*i+1]};
        for (int i = 0; i < 4; i++)
            fours[i] = {1'b0, pairs[2*i]} + {1'b0, pairs[2*i+1]};
        for (int i = 0; i < 2; i++)
            eights[i] = {1'b0, fours[2*i]} + {1'b0, fours[2*i+1]};
        mismatches = {1'b0, eights[0]} + {1'b0, eights[1]};
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            reference_bits <= '0;
            mismatch       <= '0;
            word_errors    <= '0;
        end else begin
            if (load)
                reference_bits <= next_word(next_word(next_word(seed_word, prbs15), prbs15), prbs15);
            else
                reference_bits <= next_word(reference_bits, prbs15);
            mismatch    <= reference_bits ^ data_bits;
            word_errors <= mismatches;
        end

endmodule
