`timescale 1ps/1ps

module rtl_loop_tb;

    logic              clk = 1'b0;
    logic              rst_n = 1'b1;
    logic [2:0]        kp;
    logic [4:0]        ki;
    logic signed [5:0] vote = '0;
    logic [5:0]        offset_target = 6'd16;
    logic [5:0]        edge_code, data_code, offset, edge_code_next, data_code_next;
    logic [15:0]       integrator_word;
    integer            words;

    agarin_loop loop (
        .clk(clk), .rst_n(rst_n), .enable(1'b1), .clear(1'b0), .hold(1'b0), .kp(kp), .ki(ki),
        .vote(vote), .offset_target(offset_target), .clamp_low(6'd0), .clamp_high(6'd32),
        .edge_code(edge_code), .data_code(data_code), .offset(offset),
        .edge_code_next(edge_code_next), .data_code_next(data_code_next),
        .integrator_word(integrator_word)
    );

    always #500 clk = ~clk;

    // a full vote one way, then the other, with the data offset walked across its clamp
    initial begin
        integer value;
        if (!$value$plusargs("kp=%d", value))
            $fatal(1, "no +kp");
        kp = value[2:0];
        if (!$value$plusargs("ki=%d", value))
            $fatal(1, "no +ki");
        ki = value[4:0];
        if (!$value$plusargs("words=%d", words))
            $fatal(1, "no +words");
        #100 rst_n = 1'b0;
        #1300 rst_n = 1'b1;
        for (int i = 0; i < 4 * words; i++) begin
            @(negedge clk);
            vote = (i / words) % 2 == 0 ? 6'sd16 : -6'sd16;
            offset_target = (i / 40) % 2 == 0 ? 6'd32 : 6'd0;
            @(posedge clk);
            #1 $display("loop %0d %0d %0d %0d %0d", i, edge_code, data_code, offset, $signed(integrator_word));
        end
        $finish;
    end

endmodule
