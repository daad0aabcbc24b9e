`timescale 1ps/1ps

module rtl_sum_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        clear = 1'b0;
    logic        add = 1'b0;
    logic [2:0]  step = '0;
    logic [19:0] sum;
    integer      seed = 7;

    // 20 bits: a 4-bit add and 8-bit steps, the top one 8 bits wide
    agarin_sum #(.WIDTH(20), .LOW(4), .STEP_BITS(3)) sum_under_test (
        .clk(clk), .rst_n(rst_n), .clear(clear), .add(add), .step(step), .sum(sum)
    );

    always #500 clk = ~clk;

    initial begin
        integer words;
        if (!$value$plusargs("words=%d", words))
            $fatal(1, "no +words");
        #100 rst_n = 1'b0;
        #1300 rst_n = 1'b1;
        for (int i = 0; i < words; i++) begin
            @(negedge clk);
            clear = i == 1000;
            add = ($urandom(seed) % 4) != 0;
            step = 3'($urandom(seed));
            $display("sum %0d %0d %0d %0d %0d", i, clear, add, step, sum);
        end
        $finish;
    end

endmodule
