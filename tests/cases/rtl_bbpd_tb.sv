`timescale 1ps/1ps

module rtl_bbpd_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [15:0] data_bits = '0;
    logic [15:0] edge_bits = '0;
    logic        vote_up, vote_down;
    logic [4:0]  transitions;
    logic [31:0] words [0:255];
    integer      count;

    agarin_bbpd bbpd (
        .clk(clk), .rst_n(rst_n), .data_bits(data_bits), .edge_bits(edge_bits),
        .vote_up(vote_up), .vote_down(vote_down), .transitions(transitions)
    );

    always #500 clk = ~clk;

    // one line a word: the net count of the triples the detector registered, the
    // transition count a word later, and the registered sign
    initial begin
        string path;
        integer net;
        logic up, down;
        if (!$value$plusargs("words=%s", path))
            $fatal(1, "no +words file");
        if (!$value$plusargs("count=%d", count))
            $fatal(1, "no +count");
        $readmemh(path, words);
        #100 rst_n = 1'b0;
        #1300 rst_n = 1'b1;
        for (int i = 0; i <= count; i++) begin
            @(negedge clk);
            {edge_bits, data_bits} = (i < count) ? words[i] : '0;
            @(posedge clk);
            #1;
            if (i > 0)
                $display("vote %0d %0d %0d %0d %0d", i - 1, net, transitions, up, down);
            net = $countones(bbpd.early_seen) - $countones(bbpd.late_seen);
            up = vote_up;
            down = vote_down;
        end
        $finish;
    end

endmodule
