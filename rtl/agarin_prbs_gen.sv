module agarin_prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        prbs15,
    output logic [15:0] data_bits
);

    // state holds the next 15 bits of the sequence, the earliest in bit 0
    logic [14:0] state;
    logic [14:0] seed;
    logic [30:0] ahead;

    always @* begin
        seed = state;
        if (prbs15 ? state == 15'd0 : state[6:0] == 7'd0)
            seed = '1;

        ahead = '0;
        ahead[14:0] = seed;
        for (int n = 7; n < 31; n++)
            if (!prbs15)
                ahead[n] = ahead[n-7] ^ ahead[n-6];
        for (int n = 15; n < 31; n++)
            if (prbs15)
                ahead[n] = ahead[n-15] ^ ahead[n-14];
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state     <= '1;
            data_bits <= '0;
        end else begin
            data_bits <= ahead[15:0];
            state     <= ahead[30:16];
        end

endmodule
