`timescale 1ps/1ps

module rtl_pi_decode_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [5:0]  code = 6'd0;
    logic [5:0]  code_next = 6'd0;
    logic        up, down;
    logic [15:0] w;
    logic        si, sq;
    logic [7:0]  codes [0:4095];
    integer      count;

    agarin_pi_decode #(.RESET_CODE(6'd0)) decode (
        .clk(clk), .rst_n(rst_n), .code(code), .up(up), .down(down), .w(w), .si(si), .sq(sq)
    );

    always #500 clk = ~clk;

    // the loop's code register, moved by up and down
    assign up = code_next == code + 6'd1;
    assign down = code_next == code - 6'd1;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            code <= 6'd0;
        else
            code <= code_next;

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
            if (codes[i][5:0] != code && codes[i][5:0] != code + 6'd1 && codes[i][5:0] != code - 6'd1)
                $fatal(1, "code %0d moves more than one code from %0d", codes[i][5:0], code);
            code_next = codes[i][5:0];
        end
        @(negedge clk);
        @(negedge clk);
        $finish;
    end

endmodule
