`timescale 1ps/1ps

module rtl_latency_scan_tb;

    logic        ck2 = 1'b0;
    logic        rstb = 1'b0;
    logic [15:0] q = '0;
    logic [5:0]  addr = 6'h05;
    logic [15:0] wdata = '0;
    logic        we = 1'b0;
    logic        wck;
    logic [5:0]  edge_code, data_code;
    logic [15:0] pie_w, pid_w, rdata;
    logic        pie_si, pie_sq, pid_si, pid_sq, locked, cal_fail;
    logic        early = 1'b0;
    integer      start_half;
    integer      flip_half = 1 << 30;
    integer      half = 0;
    integer      seed = 3;

    localparam int BITS = 8 * 8192;

    // 0 random edges, 1 every edge sample on the later bit (a late clock), 2 on the earlier bit
    integer      mode = 0;
    logic        data [BITS];
    logic        edges [BITS];

    agarin_logic dut (
        .ck2(ck2), .rstb(rstb), .q(q), .wck(wck), .edge_code(edge_code), .data_code(data_code),
        .pie_w(pie_w), .pie_si(pie_si), .pie_sq(pie_sq), .pid_w(pid_w), .pid_si(pid_si), .pid_sq(pid_sq),
        .addr(addr), .wdata(wdata), .we(we), .rdata(rdata), .locked(locked), .cal_fail(cal_fail)
    );

    always #250 ck2 = ~ck2;

    // PRBS7 data in serial order
    initial begin
        for (int n = 0; n < 7; n++)
            data[n] = 1'b1;
        for (int n = 7; n < BITS; n++)
            data[n] = data[n-7] ^ data[n-6];
    end

    // bus word of one 2 GHz period in the datasheet's bus order, starting at serial bit 8 x half;
    // edge s lies between data s and s + 1 and is drawn in the half that carries it
    function automatic logic edge_sample(input integer s, input integer edge_mode);
        if (edge_mode == 2)
            return data[s];
        if (edge_mode == 1)
            return data[s + 1];
        return 1'($urandom(seed));
    endfunction

    always @(negedge ck2) begin
        integer start;
        integer edge_mode;
        logic [15:0] word;
        start = 8 * (half + 1);
        edge_mode = half >= flip_half ? 2 : mode;
        if (half == flip_half)
            early <= 1'b1;
        for (int m = 0; m < 8; m++)
            edges[start + m - 1] = edge_sample(start + m - 1, edge_mode);
        for (int m = 0; m < 4; m++) begin
            word[m]     = data[start + 2 * m];
            word[4 + m] = edges[start + 2 * m];
            word[8 + m] = data[start + 2 * m + 1];
        end
        for (int m = 0; m < 3; m++)
            word[13 + m] = edges[start + 2 * m + 1];
        word[12] = edges[start - 1];
        q <= rstb ? word : 16'h0000;
        half <= half + 1;
    end

    always @(posedge ck2)
        if (dut.reference_active)
            #1 $display("ck2 %0d %0d %0d %h %0d%0d", $time, early, edge_code, pie_w, dut.vote_up, dut.vote_down);

    task automatic write(input logic [5:0] address, input logic [15:0] value);
        @(negedge wck);
        addr = address;
        wdata = value;
        we = 1'b1;
        @(negedge wck);
        we = 1'b0;
        addr = 6'h05;
    endtask

    // lock at a manual offset on random edges, then a margin scan at scan kp 0 with a late clock,
    // and an early clock from start_half on once the walk's reference drives the detector
    initial begin
        integer waited;
        if (!$value$plusargs("start=%d", start_half))
            $fatal(1, "no +start");
        #1000 rstb = 1'b1;
        write(6'h00, 16'h0004);
        write(6'h01, 16'h0804);
        write(6'h00, 16'h0005);
        // STATUS stays addressed, and each fall shows the state of the word before
        waited = 0;
        do begin
            @(negedge wck);
            waited++;
        end while (rdata[2:0] != 3'd3 && waited < 4000);
        if (rdata[2:0] != 3'd3)
            $fatal(1, "no track after %0d words", waited);
        mode = 1;
        write(6'h00, 16'h000d);
        waited = 0;
        while (!dut.reference_active && waited < 2000) begin
            @(negedge wck);
            waited++;
        end
        if (!dut.reference_active)
            $fatal(1, "the walk's reference never took over");
        $display("scan %0d", half);
        repeat (16) @(negedge wck);
        flip_half = half + start_half;
        repeat (2 * start_half + 24) @(posedge ck2);
        $display("state %0d", dut.state);
        $finish;
    end

endmodule
