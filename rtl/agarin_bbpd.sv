module agarin_bbpd (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [15:0]       data_bits,
    input  logic [15:0]       edge_bits,
    output logic              vote_up,
    output logic              vote_down,
    output logic [4:0]        transitions
);

    logic       last_data;
    logic [4:0] early;
    logic [4:0] late;
    logic [4:0] transitions_now;

    // edge_bits[15] sits between the previous word's data_bits[15] and data_bits[0]
    always @* begin
        early = '0;
        late  = '0;
        for (int s = 0; s < 16; s++) begin
            logic older, newer;
            older = (s == 15) ? last_data : data_bits[s];
            newer  = (s == 15) ? data_bits[0] : data_bits[s+1];
            if (older != newer) begin
                if (edge_bits[s] == older)
                    early = early + 5'd1;
                else
                    late = late + 5'd1;
            end
        end
    end

    // vote_up asks for a later clock, which is a higher code
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            last_data       <= 1'b0;
            vote_up         <= 1'b0;
            vote_down       <= 1'b0;
            transitions_now <= '0;
            transitions     <= '0;
        end else begin
            last_data       <= data_bits[15];
            vote_up         <= early > late;
            vote_down       <= late > early;
            transitions_now <= early + late;
            transitions     <= transitions_now;
        end

endmodule
