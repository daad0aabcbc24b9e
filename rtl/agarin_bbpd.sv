module agarin_bbpd (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] data_bits,
    input  logic [15:0] edge_bits,
    output logic        vote_up,
    output logic        vote_down,
    output logic [4:0]  transitions
);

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

    logic        last_data;
    logic [15:0] early;
    logic [15:0] late;
    logic [4:0]  early_count;
    logic [4:0]  late_count;
    logic [4:0]  early_total;
    logic [4:0]  late_total;

    // triples; edge_bits[15] sits between the previous word's data_bits[15] and data_bits[0]
    always @* begin
        for (int s = 0; s < 16; s++) begin
            logic older, newer;
            older = (s == 15) ? last_data : data_bits[s];
            newer = (s == 15) ? data_bits[0] : data_bits[s+1];
            early[s] = (older ^ newer) & ~(edge_bits[s] ^ older);
            late[s]  = (older ^ newer) & (edge_bits[s] ^ older);
        end
        early_count = count_ones(early);
        late_count  = count_ones(late);
    end

    // vote_up asks for a later clock, which is a higher code
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            vote_up     <= 1'b0;
            vote_down   <= 1'b0;
            transitions <= '0;
        end else begin
            vote_up     <= early_count > late_count;
            vote_down   <= late_count > early_count;
            transitions <= early_total + late_total;
        end

    // history and counts; the pair register is cleared by rstb, so these hold known values
    // from the first word clock on
    always_ff @(posedge clk) begin
        last_data   <= data_bits[15];
        early_total <= early_count;
        late_total  <= late_count;
    end

endmodule
