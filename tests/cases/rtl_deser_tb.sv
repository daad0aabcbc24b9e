`timescale 1ps/1ps

module rtl_deser_tb;

    logic        ck2 = 1'b0;
    logic        rstb = 1'b1;
    logic [15:0] q = '0;
    logic        wck;
    logic        word_rst_n;
    logic [15:0] data_bits;
    logic [15:0] edge_bits;
    logic [15:0] bus [0:4095];
    integer      count;
    integer      sent = 0;

    agarin_deser deser (
        .ck2(ck2), .rstb(rstb), .q(q), .wck(wck), .word_rst_n(word_rst_n),
        .data_bits(data_bits), .edge_bits(edge_bits)
    );

    always #250 ck2 = ~ck2;

    // the demux launches on ck2 fall
    always @(negedge ck2)
        if (rstb && sent < count) begin
            q <= bus[sent];
            sent <= sent + 1;
        end

    always @(posedge wck)
        if (word_rst_n)
            $display("deser %0d %h %h", sent, data_bits, edge_bits);

    initial begin
        string path;
        if (!$value$plusargs("bus=%s", path))
            $fatal(1, "no +bus file");
        if (!$value$plusargs("count=%d", count))
            $fatal(1, "no +count");
        $readmemh(path, bus);
        #100 rstb = 1'b0;
        #1150 rstb = 1'b1;
        wait (sent == count);
        repeat (4) @(posedge ck2);
        $finish;
    end

endmodule
