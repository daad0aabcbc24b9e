`timescale 1ps/1ps

module reset_tb;

    logic        ck2 = 1'b0;
    logic        rstb = 1'b0;
    logic [15:0] q = '0;
    logic [5:0]  addr = '0;
    logic [15:0] wdata = '0;
    logic        we = 1'b0;
    logic        wck;
    logic [5:0]  edge_code;
    logic [5:0]  data_code;
    logic [15:0] pie_w;
    logic        pie_si;
    logic        pie_sq;
    logic [15:0] pid_w;
    logic        pid_si;
    logic        pid_sq;
    logic [15:0] rdata;
    logic        locked;
    logic        cal_fail;

    agarin_logic dut (
        .ck2(ck2), .rstb(rstb), .q(q), .wck(wck), .edge_code(edge_code), .data_code(data_code),
        .pie_w(pie_w), .pie_si(pie_si), .pie_sq(pie_sq), .pid_w(pid_w), .pid_si(pid_si), .pid_sq(pid_sq),
        .addr(addr), .wdata(wdata), .we(we), .rdata(rdata), .locked(locked), .cal_fail(cal_fail)
    );

    always #250 ck2 = ~ck2;

    task automatic report(input string phase);
        $display("out %s wck %b", phase, wck);
        $display("out %s edge_code %b", phase, edge_code);
        $display("out %s data_code %b", phase, data_code);
        $display("out %s pie_w %b", phase, pie_w);
        $display("out %s pie_si %b", phase, pie_si);
        $display("out %s pie_sq %b", phase, pie_sq);
        $display("out %s pid_w %b", phase, pid_w);
        $display("out %s pid_si %b", phase, pid_si);
        $display("out %s pid_sq %b", phase, pid_sq);
        $display("out %s locked %b", phase, locked);
        $display("out %s cal_fail %b", phase, cal_fail);
    endtask

    // wck is stopped while rstb is low, so the read register shows its reset value at every address
    task automatic report_held_reads;
        for (int a = 0; a < 64; a++) begin
            addr = 6'(a);
            #1;
            $display("out held rdata@%h %b", addr, rdata);
        end
        addr = '0;
    endtask

    // each address is read a word after it is given
    task automatic report_released_reads;
        for (int a = 0; a < 64; a++) begin
            @(negedge wck);
            addr = 6'(a);
            @(negedge wck);
            $display("out released rdata@%h %b", addr, rdata);
        end
        addr = '0;
    endtask

    // rstb is low from the start, with no edge, while ck2 runs
    initial begin
        integer held_cycles, released_words;
        if (!$value$plusargs("held=%d", held_cycles))
            held_cycles = 16;
        if (!$value$plusargs("released=%d", released_words))
            released_words = 4;

        repeat (held_cycles) @(posedge ck2);
        #100 report("held");
        report_held_reads();

        @(negedge ck2);
        rstb = 1'b1;
        repeat (released_words) @(posedge wck);
        @(negedge ck2);
        #100 report("released");
        report_released_reads();

        $display("reset_tb done");
        $finish;
    end

endmodule
