`timescale 1ps/1ps

// stands in for the logic top and prints every bus word it captures
module agarin_logic (
    input  logic        ck2,
    input  logic        rstb,
    input  logic [15:0] q,
    output logic        wck,
    output logic [5:0]  edge_code,
    output logic [5:0]  data_code,
    output logic [15:0] pie_w,
    output logic        pie_si,
    output logic        pie_sq,
    output logic [15:0] pid_w,
    output logic        pid_si,
    output logic        pid_sq,
    input  logic [5:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    output logic        locked,
    output logic        cal_fail
);

    always_ff @(posedge ck2 or negedge rstb)
        if (!rstb)
            wck <= 1'b0;
        else
            wck <= ~wck;

    always @(posedge ck2)
        if (rstb)
            $display("capture %0d %0d", $time, q);

    assign edge_code = 6'd0;
    assign data_code = 6'd16;
    assign {pie_w, pie_si, pie_sq, pid_w, pid_si, pid_sq} = '0;
    assign rdata = {10'd0, addr};
    assign {locked, cal_fail} = 2'b00;

endmodule

module word_bench_check;

    logic        rstb = 1'b0;
    logic [31:0] words = 32'd0;
    logic        ck2, wck;
    logic [15:0] count = 16'd0;

    agarin_word_bench bench (
        .rstb(rstb), .words(words), .addr(6'd5), .wdata(16'd0), .we(1'b0),
        .ck2(ck2), .wck(wck), .edge_code(), .data_code(), .pie_w(), .pie_si(), .pie_sq(),
        .pid_w(), .pid_si(), .pid_sq(), .rdata(), .locked(), .cal_fail()
    );

    // what the harness does: one write at every wck fall, earlier bus word in [15:0]
    always @(negedge wck) if (rstb) begin
        $display("write %0d %0d %0d", $time, count + 16'd1, count + 16'd2);
        words <= {count + 16'd2, count + 16'd1};
        count <= count + 16'd2;
    end

    initial begin
        #2100 rstb = 1'b1;
        #20000 $finish;
    end

endmodule
