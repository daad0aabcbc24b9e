module agarin_pi_decode #(
    parameter logic [5:0] RESET_CODE = 6'd0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  code_next,
    output logic [15:0] w,
    output logic        si,
    output logic        sq
);

    // datasheet code table: quadrant code[5:4], k = code[3:0]
    function automatic logic [4:0] i_weight(input logic [4:0] low);
        return low[4] ? {1'b0, low[3:0]} : 5'd16 - {1'b0, low[3:0]};
    endfunction

    function automatic logic i_sign(input logic [1:0] quadrant);
        return ~(quadrant[1] ^ quadrant[0]);
    endfunction

    function automatic logic [15:0] thermometer(input logic [4:0] count);
        return 16'((17'd1 << count) - 17'd1);
    endfunction

    // a sign may only change while its pair carries no weight: the weights follow on
    // wck fall, half a word after the signs, and a sign at a zero-weight code keeps
    // the value of the code it came from until the code has stayed there a word
    logic [5:0] code;
    logic       si_next;
    logic       sq_next;

    always @* begin
        if (i_weight(code_next[4:0]) != 5'd0 || i_weight(code[4:0]) == 5'd0)
            si_next = i_sign(code_next[5:4]);
        else
            si_next = i_sign(code[5:4]);

        if (i_weight(code_next[4:0]) != 5'd16 || i_weight(code[4:0]) == 5'd16)
            sq_next = ~code_next[5];
        else
            sq_next = ~code[5];
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code <= RESET_CODE;
            si   <= i_sign(RESET_CODE[5:4]);
            sq   <= ~RESET_CODE[5];
        end else begin
            code <= code_next;
            si   <= si_next;
            sq   <= sq_next;
        end

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            w <= thermometer(i_weight(RESET_CODE[4:0]));
        else
            w <= thermometer(i_weight(code[4:0]));

endmodule
