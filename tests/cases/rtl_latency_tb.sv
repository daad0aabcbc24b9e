`timescale 1ps/1ps

module rtl_latency_tb;

    logic        ck2 = 1'b0;
    logic        rstb = 1'b0;
    logic [15:0] q = '0;
    logic [5:0]  addr = '0;
    logic [15:0] wdata = '0;
    logic        we = 1'b0;
    logic        wck;
    logic [5:0]  edge_code, data_code;
    logic [15:0] pie_w, pid_w, rdata;
    logic        pie_si, pie_sq, pid_si, pid_sq, locked, cal_fail;
    logic        early = 1'b0;
    integer      start_half;
    integer      half = 0;

    agarin_logic dut (
        .ck2(ck2), .rstb(rstb), .q(q), .wck(wck), .edge_code(edge_code), .data_code(data_code),
        .pie_w(pie_w), .pie_si(pie_si), .pie_sq(pie_sq), .pid_w(pid_w), .pid_si(pid_si), .pid_sq(pid_sq),
        .addr(addr), .wdata(wdata), .we(we), .rdata(rdata), .locked(locked), .cal_fail(cal_fail)
    );

    always #250 ck2 = ~ck2;

    // alternating data with every edge sample equal to the bit before it: an early clock
    always @(negedge ck2) begin
        half <= half + 1;
        if (half == start_half)
            early <= 1'b1;
        q <= (half >= start_half) ? 16'hff00 : 16'h0000;
    end

    always @(posedge ck2)
        #1 $display("ck2 %0d %0d %0d %h", $time, early, edge_code, pie_w);

    initial begin
        if (!$value$plusargs("start=%d", start_half))
            $fatal(1, "no +start");
        #1000 rstb = 1'b1;
        @(negedge wck);
        addr = 6'h01;
        wdata = 16'h0c40;
        we = 1'b1;
        @(negedge wck);
        we = 1'b0;
        repeat (start_half + 12) @(posedge ck2);
        $finish;
    end

endmodule
