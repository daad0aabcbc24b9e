module agarin_bbpd (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] data_bits,
    input  logic [15:0] edge_bits,
    output logic        vote_up,
    output logic        vote_down,
    output logic [4:0]  transitions
);

    // net early minus late of two triples, -2 to 2
    function automatic logic signed [2:0] pair_net(input logic [1:0] early, input logic [1:0] late);
        return $signed({2'b00, early[0]}) + $signed({2'b00, early[1]})
               - $signed({2'b00, late[0]}) - $signed({2'b00, late[1]});
    endfunction

    function automatic logic signed [3:0] group_net(input logic [3:0] early, input logic [3:0] late);
        return 4'(pair_net(early[1:0], late[1:0])) + 4'(pair_net(early[3:2], late[3:2]));
    endfunction

    // balanced adder tree, so synthesis never sees a chain of 16 increments
    function automatic logic [4:0] count_ones(input logic [15:0] bits);
        logic [1:0] pairs [8];
        logic [2:0] quads [4];
        logic [3:0] octets [2];
        for (int k = 0; k < 8; k++)
            pairs[k] = {1'b0, bits[2*k]} + {1'b0, bits[2*k+1]};
        for (int k = 0; k < 4; k++)
            quads[k] = {1'b0, pairs[2*k]} + {1'b0, pairs[2*k+1]};
        for (int k = 0; k < 2; k++)
            octets[k] = {1'b0, quads[2*k]} + {1'b0, quads[2*k+1]};
        return {1'b0, octets[0]} + {1'b0, octets[1]};
    endfunction

    logic              last_data;
    logic [15:0]       early;
    logic [15:0]       late;
    logic signed [4:0] first_half;
    logic signed [4:0] second_half_negated;
    logic [15:0]       early_seen;
    logic [15:0]       late_seen;

    // triples; edge_bits[15] sits between the previous word's data_bits[15] and data_bits[0]
    always @* begin
        for (int s = 0; s < 16; s++) begin
            logic older, newer;
            older = (s == 15) ? last_data : data_bits[s];
            newer = (s == 15) ? data_bits[0] : data_bits[s+1];
            early[s] = (older ^ newer) & ~(edge_bits[s] ^ older);
            late[s]  = (older ^ newer) & (edge_bits[s] ^ older);
        end
    end

    // The half word before the register holds the triples and the sum of each half of them,
    // the second half's kept negated, so only their compare and the loop's selects follow it.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            first_half          <= '0;
            second_half_negated <= '0;
        end else begin
            first_half          <= 5'(group_net(early[3:0], late[3:0])) + 5'(group_net(early[7:4], late[7:4]));
            second_half_negated <= 5'(group_net(late[11:8], early[11:8])) + 5'(group_net(late[15:12], early[15:12]));
        end

    // vote_up asks for a later clock, which is a higher code
    assign vote_up   = first_half > second_half_negated;
    assign vote_down = first_half < second_half_negated;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            transitions <= '0;
        else
            transitions <= count_ones(early_seen | late_seen);

    // history and triples; the half register is cleared by the word reset, so these hold
    // known values from the first word clock on
    always_ff @(posedge clk) begin
        last_data  <= data_bits[15];
        early_seen <= early;
        late_seen  <= late;
    end

endmodule
