`timescale 1ps/1ps

module agarin_word_bench (
    input  logic        rstb,
    input  logic [31:0] words,
    input  logic [5:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic        ck2,
    output logic        wck,
    output logic [5:0]  edge_code,
    output logic [5:0]  data_code,
    output logic [15:0] pie_w,
    output logic        pie_si,
    output logic        pie_sq,
    output logic [15:0] pid_w,
    output logic        pid_si,
    output logic        pid_sq,
    output logic [15:0] rdata,
    output logic        locked,
    output logic        cal_fail,
    output logic [29:0] readback
);

    logic [15:0] q;
    logic [15:0] later;

    initial begin
        ck2 = 1'b0;
        q = 16'h0000;
        later = 16'h0000;
    end

    always #250 ck2 = ~ck2;

    // the harness reads every output it needs in one value a word, which costs less than one read each
    assign readback = {cal_fail, locked, rdata, data_code, edge_code};

    // both bus words are taken at the ck2 fall inside wck high, so a write made at wck fall
    // (where the harness exchanges) lands whole in the next word
    always @(negedge ck2) begin
        if (wck === 1'b1) begin
            q <= words[15:0];
            later <= words[31:16];
        end else begin
            q <= later;
        end
    end

    agarin_logic logic_top (
        .ck2(ck2),
        .rstb(rstb),
        .q(q),
        .wck(wck),
        .edge_code(edge_code),
        .data_code(data_code),
        .pie_w(pie_w),
        .pie_si(pie_si),
        .pie_sq(pie_sq),
        .pid_w(pid_w),
        .pid_si(pid_si),
        .pid_sq(pid_sq),
        .addr(addr),
        .wdata(wdata),
        .we(we),
        .rdata(rdata),
        .locked(locked),
        .cal_fail(cal_fail)
    );

endmodule
