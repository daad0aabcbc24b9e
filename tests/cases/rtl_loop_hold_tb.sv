`timescale 1ps/1ps

module rtl_loop_hold_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        enable = 1'b0;
    logic        hold = 1'b0;
    logic        vote_up = 1'b0;
    logic        vote_down = 1'b0;
    logic [5:0]  edge_code, data_code, offset;
    logic        edge_up, edge_down, data_up, data_down;
    logic [15:0] integrator_word;

    agarin_loop loop (
        .clk(clk), .rst_n(rst_n), .enable(enable), .clear(1'b0), .hold(hold), .kp(3'd2), .ki(5'd16),
        .vote_up(vote_up), .vote_down(vote_down), .offset_target(6'd16), .clamp_low(6'd0),
        .clamp_high(6'd32), .edge_code(edge_code), .data_code(data_code), .offset(offset),
        .edge_up(edge_up), .edge_down(edge_down), .data_up(data_up), .data_down(data_down),
        .integrator_word(integrator_word)
    );

    always #500 clk = ~clk;

    // votes up, up, down for 3000 words, then held for 100 words
    initial begin
        #100 rst_n = 1'b0;
        #1300 rst_n = 1'b1;
        repeat (2) @(posedge clk);
        for (int i = 0; i < 3100; i++) begin
            @(negedge clk);
            enable = 1'b1;
            vote_up = i % 3 != 2;
            vote_down = i % 3 == 2;
            hold = i >= 3000;
            @(posedge clk);
            #1 $display("hold %0d %0d %0d", i, hold, $signed(integrator_word));
        end
        $finish;
    end

endmodule
