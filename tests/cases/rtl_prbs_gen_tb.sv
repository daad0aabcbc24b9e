`timescale 1ps/1ps

module rtl_prbs_gen_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        prbs15;
    logic [15:0] data_bits;
    integer      words;

    agarin_prbs_gen generator (.clk(clk), .rst_n(rst_n), .prbs15(prbs15), .data_bits(data_bits));

    always #500 clk = ~clk;

    initial begin
        integer order;
        if (!$value$plusargs("order=%d", order))
            $fatal(1, "no +order");
        if (!$value$plusargs("words=%d", words))
            $fatal(1, "no +words");
        prbs15 = order == 15;
        #100 rst_n = 1'b0;
        #1300 rst_n = 1'b1;
        for (int i = 0; i < words; i++) begin
            @(posedge clk);
            #1 $display("word %h", data_bits);
        end
        $finish;
    end

endmodule
