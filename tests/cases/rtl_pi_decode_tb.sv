`timescale 1ps/1ps

module rtl_pi_decode_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [5:0]  code_next = 6'd0;
    logic [15:0] w;
    logic        si, sq;
    logic [7:0]  codes [0:4095];
    integer      count;

    agarin_pi_decode #(.RESET_CODE(6'd0)) decode (
        .clk(clk), .rst_n(rst_n), .code_next(code_next), .w(w), .si(si), .sq(sq)
    );

    always #500 clk = ~clk;

    // one line after every clock edge
    always @(clk) begin
        #1;
        if (rst_n)
            $display("pi %0d %0d %h %0d %0d", clk, code_next, w, si, sq);
    end

    initial begin
        string path;
        if (!$value$plusargs("codes=%s", path))
            $fatal(1, "no +codes file");
        if (!$value$plusargs("count=%d", count))
            $fatal(1, "no +count");
        $readmemh(path, codes);
        #100 rst_n = 1'b0;
        #1300 rst_n = 1'b1;
        for (int i = 0; i < count; i++) begin
            @(negedge clk);
            code_next = codes[i][5:0];
        end
        @(negedge clk);
        @(negedge clk);
        $finish;
    end

endmodule
