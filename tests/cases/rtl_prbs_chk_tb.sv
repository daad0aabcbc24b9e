`timescale 1ps/1ps

module rtl_prbs_chk_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        prbs15;
    logic        resync = 1'b0;
    logic [15:0] data_bits = '0;
    logic [4:0]  word_errors;
    logic        synced;
    logic [31:0] error_count;
    logic [15:0] words [0:65535];
    integer      count;

    agarin_prbs_chk checker_under_test (
        .clk(clk), .rst_n(rst_n), .prbs15(prbs15), .resync(resync), .data_bits(data_bits),
        .word_errors(word_errors), .synced(synced), .error_count(error_count)
    );

    always #500 clk = ~clk;

    initial begin
        string  path;
        integer order;
        if (!$value$plusargs("words=%s", path))
            $fatal(1, "no +words file");
        if (!$value$plusargs("count=%d", count))
            $fatal(1, "no +count");
        if (!$value$plusargs("order=%d", order))
            $fatal(1, "no +order");
        prbs15 = order == 15;
        $readmemh(path, words);
        #100 rst_n = 1'b0;
        #1300 rst_n = 1'b1;
        for (int i = 0; i < count + 3; i++) begin
            @(negedge clk);
            data_bits = i < count ? words[i] : 16'h0000;
            @(posedge clk);
            #1 $display("check %0d %0d %0d %0d", i, word_errors, synced, error_count);
        end
        $finish;
    end

endmodule
