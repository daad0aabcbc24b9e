module agarin_pi_decode #(
    parameter logic [5:0] RESET_CODE = 6'd0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  code,
    input  logic        up,
    input  logic        down,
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

    // weights as a thermometer, each bit a compare of k with a constant
    function automatic logic [15:0] weights(input logic [4:0] low);
        logic [15:0] result;
        for (int j = 0; j < 16; j++)
            result[j] = low[4] ? {1'b0, low[3:0]} > 5'(j) : {1'b0, low[3:0]} < 5'(16 - j);
        return result;
    endfunction

    // a sign may only change while its pair carries no weight: the weights follow on
    // wck fall, half a word after the signs, and a sign at a zero-weight code keeps the
    // value of the code it came from until the code has stayed there a word
    function automatic logic [1:0] signs(input logic [5:0] from, input logic [5:0] to);
        logic next_si, next_sq;
        if (i_weight(to[4:0]) != 5'd0 || i_weight(from[4:0]) == 5'd0)
            next_si = i_sign(to[5:4]);
        else
            next_si = i_sign(from[5:4]);
        if (i_weight(to[4:0]) != 5'd16 || i_weight(from[4:0]) == 5'd16)
            next_sq = ~to[5];
        else
            next_sq = ~from[5];
        return {next_si, next_sq};
    endfunction

    // signs for each neighbour, selected by the loop's move. The neighbours are written as
    // gates, because synthesis would otherwise put one adder behind the select.
    function automatic logic [5:0] neighbour(input logic [5:0] value, input logic above);
        logic [5:0] result;
        for (int i = 0; i < 6; i++)
            result[i] = value[i] ^ ((i == 0) ? 1'b1
                                   : above ? &(value | ~6'((1 << i) - 1)) : ~|(value & 6'((1 << i) - 1)));
        return result;
    endfunction

    logic [1:0] signs_up;
    logic [1:0] signs_down;
    logic [1:0] signs_stay;
    logic [1:0] signs_next;

    always @* begin
        signs_up   = signs(code, neighbour(code, 1'b1));
        signs_down = signs(code, neighbour(code, 1'b0));
        signs_stay = signs(code, code);
        if (up)
            signs_next = signs_up;
        else if (down)
            signs_next = signs_down;
        else
            signs_next = signs_stay;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            {si, sq} <= signs(RESET_CODE, RESET_CODE);
        else
            {si, sq} <= signs_next;

    // the code has been steady since wck rise
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            w <= weights(RESET_CODE[4:0]);
        else
            w <= weights(code[4:0]);

endmodule
