`timescale 1ps/1ps

module rtl_prbs_ref_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        prbs15;
    logic        load = 1'b0;
    logic [15:0] data_bits = '0;
    logic [4:0]  word_errors;
    logic        synced;
    logic [31:0] error_count;
    logic [15:0] state_word;
    logic        state_clean;
    logic [15:0] reference_bits;
    logic [4:0]  reference_errors;
    logic [15:0] words [0:65535];
    integer      count, load_at;

    agarin_prbs_chk prbs_checker (
        .clk(clk), .rst_n(rst_n), .prbs15(prbs15), .resync(1'b0), .data_bits(data_bits),
        .word_errors(word_errors), .synced(synced), .error_count(error_count),
        .state_word(state_word), .state_clean(state_clean)
    );

    agarin_prbs_ref prbs_reference (
        .clk(clk), .rst_n(rst_n), .prbs15(prbs15), .load(load), .seed_word(state_word),
        .data_bits(data_bits), .reference_bits(reference_bits), .word_errors(reference_errors)
    );

    always #500 clk = ~clk;

    // load in the first word from load_at on where the checker's last word is clean
    initial begin
        string  path;
        integer order;
        if (!$value$plusargs("words=%s", path))
            $fatal(1, "no +words file");
        if (!$value$plusargs("count=%d", count))
            $fatal(1, "no +count");
        if (!$value$plusargs("order=%d", order))
            $fatal(1, "no +order");
        if (!$value$plusargs("load=%d", load_at))
            $fatal(1, "no +load");
        prbs15 = order == 15;
        $readmemh(path, words);
        #100 rst_n = 1'b0;
        #1300 rst_n = 1'b1;
        for (int i = 0; i < count; i++) begin
            @(negedge clk);
            data_bits = words[i];
            load = i >= load_at && state_clean && !load && reference_bits == 16'd0;
            #1 $display("ref %0d %h %h %0d %0d %0d %0d", i, data_bits, reference_bits, load, synced,
                        word_errors, reference_errors);
        end
        $finish;
    end

endmodule
