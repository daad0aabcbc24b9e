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

    // ERRORS as an 8-bit add and a 24-bit step. A word adds at most 16, so a carry comes at
    // most every 15 words, and the step's sum and full flag are registered between carries.
    logic [7:0]  count_low;
    logic [23:0] count_high;
    logic [23:0] count_high_next;
    logic        count_high_full;
    logic        count_full;
    logic [8:0]  low_sum;

    assign low_sum     = {1'b0, count_low} + {4'd0, word_errors};
    assign error_count = count_full ? '1 : {count_high, count_low};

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
            counting        <= 1'b0;
            count_low       <= '0;
            count_high      <= '0;
            count_high_next <= 24'd1;
            count_high_full <= 1'b0;
            count_full      <= 1'b0;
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
            end else if (errors != 5'd0) begin
                clean_words <= '0;
            end else if (!synced) begin
                if (clean_words == COUNT_BITS'(SYNC_WORDS - 1)) begin
                    synced      <= 1'b1;
                    clean_words <= '0;
                end else begin
                    clean_words <= clean_words + 1'b1;
                end
            end

            // errors since the last synchronisation, summed a word after they are counted, so
            // the word that completes the sync (always clean) is the first one added
            count_high_next <= count_high + 24'd1;
            count_high_full <= count_high == '1;
            if (!synced && !resync && !zero_run && errors == 5'd0 && clean_words == COUNT_BITS'(SYNC_WORDS - 1)) begin
                counting   <= 1'b1;
                count_low  <= '0;
                count_high <= '0;
                count_full <= 1'b0;
            end else if (counting && !count_full) begin
                count_low <= low_sum[7:0];
                if (low_sum[8]) begin
                    if (count_high_full)
                        count_full <= 1'b1;
                    count_high <= count_high_next;
                end
            end
        end

endmodule
