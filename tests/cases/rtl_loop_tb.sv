`timescale 1ps/1ps

module rtl_loop_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        enable = 1'b0;
    logic [2:0]  kp;
    logic [4:0]  ki;
    logic        vote_up = 1'b0;
    logic        vote_down = 1'b0;
    logic [5:0]  offset_target = 6'd16;
    logic [5:0]  edge_code, data_code, offset;
    logic        edge_up, edge_down, data_up, data_down;
    logic [15:0] integrator_word;
    integer      words;

    agarin_loop loop (
        .clk(clk), .rst_n(rst_n), .enable(enable), .clear(1'b0), .hold(1'b0), .kp(kp), .ki(ki),
        .vote_up(vote_up), .vote_down(vote_down), .offset_target(offset_target),
        .clamp_low(6'd0), .clamp_high(6'd32), .edge_code(edge_code), .data_code(data_code),
        .offset(offset), .edge_up(edge_up), .edge_down(edge_down), .data_up(data_up),
        .data_down(data_down), .integrator_word(integrator_word)
    );

    always #500 clk = ~clk;

    // a full vote one way, then the other, with the data offset walked across its clamp;
    // enable waits two words after reset for the gain registers and the step candidates,
    // as the sequencer's reset state does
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
        repeat (2) @(posedge clk);
        for (int i = 0; i < 4 * words; i++) begin
            @(negedge clk);
            enable = 1'b1;
            vote_up = (i / words) % 2 == 0;
            vote_down = (i / words) % 2 == 1;
            offset_target = (i / 40) % 2 == 0 ? 6'd32 : 6'd0;
            @(posedge clk);
            #1 $display("loop %0d %0d %0d %0d %0d", i, edge_code, data_code, offset, $signed(integrator_word));
        end
        $finish;
    end

endmodule
