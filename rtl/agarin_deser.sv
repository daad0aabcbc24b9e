module agarin_deser (
    input  logic        ck2,
    input  logic        rstb,
    input  logic [15:0] q,
    output logic        wck,
    output logic        word_clear_n,
    output logic        word_rst_n,
    output logic [15:0] data_bits,
    output logic [15:0] edge_bits
);

    logic [1:0]  ready;
    logic        divide;
    logic [15:0] incoming;
    logic [15:0] early_word;
    logic [15:0] late_word;

    // reset release
    always_ff @(posedge ck2 or negedge rstb)
        if (!rstb)
            ready <= 2'b00;
        else
            ready <= {ready[0], 1'b1};

    // divide is still 0 on the edge where ready rises, so the gate below cannot glitch
    always_ff @(posedge ck2 or negedge rstb)
        if (!rstb)
            divide <= 1'b0;
        else
            divide <= ready[1] & ~divide;

    // the flow puts its generated clock on this gate, not on the register. The flow gets a
    // named cell, because its mapper otherwise splits the AND into unnamed gates.
`ifdef AGARIN_ASAP7_CELLS
    AND2x2_ASAP7_75t_R word_clock_gate (.A(divide), .B(ready[1]), .Y(wck));
`else
    assign wck = divide & ready[1];
`endif

    // word-clock reset, released on the first wck rise. word_clear_n is a copy of rstb on ck2,
    // so the clear also reaches the wck register while wck is stopped. One register is enough
    // because wck starts two ck2 rises after word_clear_n is released.
    always_ff @(posedge ck2 or negedge rstb)
        if (!rstb)
            word_clear_n <= 1'b0;
        else
            word_clear_n <= 1'b1;

    always_ff @(posedge wck or negedge word_clear_n)
        if (!word_clear_n)
            word_rst_n <= 1'b0;
        else
            word_rst_n <= 1'b1;

    // word pairing
    always_ff @(posedge ck2 or negedge rstb)
        if (!rstb)
            incoming <= '0;
        else if (!divide)
            incoming <= q;

    // loaded on wck fall, so the pair is steady half a word either side of wck rise
    always_ff @(posedge ck2 or negedge rstb)
        if (!rstb) begin
            early_word <= '0;
            late_word  <= '0;
        end else if (divide) begin
            early_word <= incoming;
            late_word  <= q;
        end

    // serial order
    always @* begin
        for (int m = 0; m < 4; m++) begin
            data_bits[2*m]     = early_word[m];
            data_bits[2*m+1]   = early_word[8+m];
            data_bits[8+2*m]   = late_word[m];
            data_bits[8+2*m+1] = late_word[8+m];
            edge_bits[2*m]     = early_word[4+m];
            edge_bits[8+2*m]   = late_word[4+m];
        end
        for (int m = 0; m < 3; m++) begin
            edge_bits[2*m+1]   = early_word[13+m];
            edge_bits[8+2*m+1] = late_word[13+m];
        end
        edge_bits[7]  = late_word[12];
        edge_bits[15] = early_word[12];
    end

endmodule
