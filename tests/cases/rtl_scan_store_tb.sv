`timescale 1ps/1ps

module rtl_scan_store_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [5:0]  offset = 6'd15;
    logic [4:0]  reference_errors = '0;
    logic [5:0]  count_index = 6'd30;
    logic [5:0]  target;
    logic        busy, done, pass, resync, reference_load, reference_active;
    logic [3:0]  cause;
    logic [5:0]  range_low, range_high;
    logic [15:0] count;
    integer      word = 0;

    agarin_scan scan (
        .clk(clk), .rst_n(rst_n), .start(start), .margin(1'b1), .abort(1'b0), .home(6'd15),
        .clamp_low(6'd0), .clamp_high(6'd32), .dwell_exp(5'd12), .offset(offset), .word_errors(5'd0),
        .synced(1'b1), .checker_clean(1'b1), .reference_errors(reference_errors), .count_index(count_index),
        .target(target), .busy(busy), .done(done), .pass(pass), .cause(cause), .resync(resync),
        .reference_load(reference_load), .reference_active(reference_active), .range_low(range_low),
        .range_high(range_high), .count(count)
    );

    always #500 clk = ~clk;

    // offsets 10 to 20 see one error in 16 words, and every bit fails outside them
    always @(posedge clk) begin
        word <= word + 1;
        if (offset < target)
            offset <= offset + 6'd1;
        else if (offset > target)
            offset <= offset - 6'd1;
        if (offset < 6'd10 || offset > 6'd20)
            reference_errors <= 5'd16;
        else
            reference_errors <= (word % 16 == 0) ? 5'd1 : 5'd0;
    end

    task automatic read(input integer code);
        @(negedge clk);
        count_index = 6'(code);
        #1 $display("before %0d %0d", code, count);
        @(posedge clk);
        #1 $display("count %0d %0d", code, count);
    endtask

    initial begin
        #100 rst_n = 1'b0;
        #1300 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        read(30);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait (done);
        #1 $display("walk %0d %0d %0d %0d", range_low, range_high, pass, cause);
        for (int code = 0; code < 40; code++)
            read(code);
        read(63);
        $finish;
    end

endmodule
