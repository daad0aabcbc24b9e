module agarin_prbs_chk #(
    parameter int SYNC_WORDS  = 64,
    parameter int LOSS_ERRORS = 6
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        prbs15,
    input  logic        resync,
    input  logic [15:0] data_bits,
    output logic [4:0]  word_errors,
    output logic        synced,
    output logic [31:0] error_count,
    output logic [15:0] state_word,
    output logic        state_clean
);

    logic [15:0] received;
    logic [14:0] history;
    logic [30:0] stream;
    logic [15:0] wrong;
    logic        quiet_any;
    logic [15:0] wrong_bits;
    logic        zero_run;
    logic [4:0]  errors;

    // each bit predicted from the received bits before it
    always @* begin
        stream    = {received, history};
        quiet_any = 1'b0;
        for (int i = 0; i < 16; i++) begin
            logic predicted, quiet;
            predicted = prbs15 ? stream[i] ^ stream[i+1] : stream[i+8] ^ stream[i+9];
            quiet = prbs15 ? stream[i+15 -: 15] == 15'd0 : stream[i+15 -: 7] == 7'd0;
            wrong[i] = (stream[i+15] ^ predicted) | quiet;
            quiet_any = quiet_any | quiet;
        end
    end

    // the wrong bits are registered before they are counted, and the count is a tree
    always @* begin
        logic [1:0] pairs [8];
        logic [2:0] fours [4];
        logic [3:0] eights [2];
        for (int i = 0; i < 8; i++)
            pairs[i] = {1'b0, wrong_bits[2*i]} + {1'b0, wrong_bits[2*i+1]};
        for (int i = 0; i < 4; i++)
            fours[i] = {1'b0, pairs[2*i]} + {1'b0, pairs[2*i+1]};
        for (int i = 0; i < 2; i++)
            eights[i] = {1'b0, fours[2*i]} + {1'b0, fours[2*i+1]};
        errors = {1'b0, eights[0]} + {1'b0, eights[1]};
    end

    // synchronisation
    localparam int COUNT_BITS = $clog2(SYNC_WORDS + 1);
    logic [COUNT_BITS-1:0] clean_words;
    logic                  counting;

    logic count_clear;

    // errors since the last synchronisation, summed a word after they are counted, so the
    // word that completes the sync (always clean) is the first one added
    assign count_clear = !synced && !resync && !zero_run && wrong_bits == 16'd0
                         && clean_words == COUNT_BITS'(SYNC_WORDS - 1);

    agarin_sum #(.WIDTH(32), .LOW(8), .STEP_BITS(5)) error_sum (
        .clk   (clk),
        .rst_n (rst_n),
        .clear (count_clear),
        .add   (counting),
        .step  (word_errors),
        .sum   (error_count)
    );

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            received    <= '0;
            history     <= '0;
            wrong_bits  <= '0;
            zero_run    <= 1'b0;
            state_word  <= '0;
            state_clean <= 1'b0;
            word_errors <= '0;
            synced      <= 1'b0;
            clean_words <= '0;
            counting    <= 1'b0;
        end else begin
            received    <= data_bits;
            history     <= received[15:1];
            wrong_bits  <= wrong;
            zero_run    <= quiet_any;
            word_errors <= errors;

            // a word found clean, for the walk's reference to load
            state_word  <= received;
            state_clean <= synced && wrong == 16'd0;

            if (resync || zero_run || errors >= 5'(LOSS_ERRORS)) begin
                synced      <= 1'b0;
                clean_words <= '0;
            end else if (wrong_bits != 16'd0) begin
                clean_words <= '0;
            end else if (!synced) begin
                if (clean_words == COUNT_BITS'(SYNC_WORDS - 1)) begin
                    synced      <= 1'b1;
                    clean_words <= '0;
                end else begin
                    clean_words <= clean_words + 1'b1;
                end
            end

            if (count_clear)
                counting <= 1'b1;
        end

endmodule
