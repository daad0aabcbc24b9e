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
    logic        zero_run;
    logic [4:0]  errors;

    // each bit predicted from the received bits before it
    always @* begin
        stream   = {received, history};
        zero_run = 1'b0;
        errors   = '0;
        for (int i = 0; i < 16; i++) begin
            logic predicted, quiet;
            predicted = prbs15 ? stream[i] ^ stream[i+1] : stream[i+8] ^ stream[i+9];
            quiet = prbs15 ? stream[i+15 -: 15] == 15'd0 : stream[i+15 -: 7] == 7'd0;
            wrong[i] = (stream[i+15] ^ predicted) | quiet;
            zero_run = zero_run | quiet;
            errors = errors + {4'd0, wrong[i]};
        end
    end

    // the last received word, for the reference to load while it is clean
    assign state_word  = received;
    assign state_clean = synced && wrong == 16'd0;

    // synchronisation
    localparam int COUNT_BITS = $clog2(SYNC_WORDS + 1);
    logic [COUNT_BITS-1:0] clean_words;
    logic                  counting;
    logic [32:0]           error_sum;

    assign error_sum = {1'b0, error_count} + {28'd0, word_errors};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            received    <= '0;
            history     <= '0;
            word_errors <= '0;
            synced      <= 1'b0;
            clean_words <= '0;
            counting    <= 1'b0;
            error_count <= '0;
        end else begin
            received    <= data_bits;
            history     <= received[15:1];
            word_errors <= errors;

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

            // errors since the last synchronisation, summed a word after they are found, so
            // the word that completes the sync (always clean) is the first one added
            if (!synced && !resync && !zero_run && errors == 5'd0 && clean_words == COUNT_BITS'(SYNC_WORDS - 1)) begin
                counting    <= 1'b1;
                error_count <= '0;
            end else if (counting) begin
                error_count <= error_sum[32] ? '1 : error_sum[31:0];
            end
        end

endmodule
