module agarin_loop (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        clear,
    input  logic        hold,
    input  logic [2:0]  kp,
    input  logic [4:0]  ki,
    input  logic        vote_up,
    input  logic        vote_down,
    input  logic [5:0]  offset_target,
    input  logic [5:0]  clamp_low,
    input  logic [5:0]  clamp_high,
    output logic [5:0]  edge_code,
    output logic [5:0]  data_code,
    output logic [5:0]  offset,
    output logic        edge_up,
    output logic        edge_down,
    output logic        data_up,
    output logic        data_down,
    output logic [15:0] integrator_word
);

    // phase fraction, integrator and steps in units of 2^-16 code
    localparam logic signed [17:0] INTEGRATOR_LIMIT = 18'sd32768;
    localparam logic signed [17:0] STEP_LIMIT = 18'sd65536;

    // ripple add written out in gates: an adder that sits before a select must stay before
    // it, and synthesis moves a plain add behind the select when both inputs share an operand
    function automatic logic [9:0] ripple(input logic [8:0] a, input logic [8:0] b, input logic carry_in);
        logic [9:0] result;
        logic       carry;
        carry = carry_in;
        for (int i = 0; i < 9; i++) begin
            result[i] = a[i] ^ b[i] ^ carry;
            carry     = (a[i] & b[i]) | (carry & (a[i] ^ b[i]));
        end
        result[9] = carry;
        return result;
    endfunction

    logic [7:0]         fraction;
    logic signed [17:0] integrator;
    logic               held;

    // gain magnitudes
    logic [17:0] proportional;
    logic [8:0]  integral;
    logic [8:0]  integral_headroom;
    logic [4:0]  kp_shift;
    logic [4:0]  ki_shift;

    always @* begin
        kp_shift = 5'd16 - ((kp > 3'd4) ? 5'd4 : {2'b00, kp});
        if (ki < 5'd8)
            ki_shift = 5'd8;
        else if (ki > 5'd16)
            ki_shift = 5'd0;
        else
            ki_shift = 5'd16 - ki;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            proportional      <= '0;
            integral          <= '0;
            integral_headroom <= '0;
        end else begin
            proportional      <= 18'd1 << kp_shift;
            integral          <= 9'd1 << ki_shift;
            integral_headroom <= 9'(10'd512 - (10'd1 << ki_shift));
        end

    // step candidates, a word behind the integrator, each clamped to one code a word
    function automatic logic signed [17:0] clamp_step(input logic [18:0] sum);
        if (!sum[18] && (sum[17] || (sum[16] && sum[15:0] != '0)))
            return STEP_LIMIT;
        else if (sum[18] && !(sum[17] && sum[16]))
            return -STEP_LIMIT;
        else
            return 18'(sum);
    endfunction

    logic signed [17:0] step_later;
    logic signed [17:0] step_earlier;
    logic signed [17:0] step_coast;

    always_ff @(posedge clk) begin
        step_later   <= clamp_step(19'(integrator) + {1'b0, proportional});
        step_earlier <= clamp_step(19'(integrator) - {1'b0, proportional});
        step_coast   <= integrator;
    end

    // each candidate's code move: the step's whole part plus the carry out of the fraction.
    // The fraction is split at bit 8 and the lower part's carry enters the upper part a word
    // later, so the move waits for a 9-bit add only.
    function automatic logic [1:0] code_move(input logic wraps, input logic [1:0] whole);
        case (whole)
            2'b01:   return 2'b10;
            2'b11:   return wraps ? 2'b00 : 2'b01;
            default: return wraps ? 2'b10 : 2'b00;
        endcase
    endfunction

    logic [7:0] fraction_low;
    logic       pending;
    logic [8:0] high_later;
    logic [8:0] high_earlier;
    logic [8:0] high_coast;
    logic [8:0] low_later;
    logic [8:0] low_earlier;
    logic [8:0] low_coast;

    always @* begin
        high_later   = 9'(ripple({1'b0, fraction}, {1'b0, step_later[15:8]}, pending));
        high_earlier = 9'(ripple({1'b0, fraction}, {1'b0, step_earlier[15:8]}, pending));
        high_coast   = 9'(ripple({1'b0, fraction}, {1'b0, step_coast[15:8]}, pending));
        low_later    = 9'(ripple({1'b0, fraction_low}, {1'b0, step_later[7:0]}, 1'b0));
        low_earlier  = 9'(ripple({1'b0, fraction_low}, {1'b0, step_earlier[7:0]}, 1'b0));
        low_coast    = 9'(ripple({1'b0, fraction_low}, {1'b0, step_coast[7:0]}, 1'b0));
    end

    // data offset goal, clamped and registered, so the goal follows its target a word later
    logic [5:0] ceiling;
    logic [5:0] goal;
    logic       goal_up;
    logic       goal_down;

    assign ceiling = (clamp_high < clamp_low) ? clamp_low : clamp_high;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            goal <= 6'd16;
        else if (offset_target < clamp_low)
            goal <= clamp_low;
        else if (offset_target > ceiling)
            goal <= ceiling;
        else
            goal <= offset_target;

    assign goal_up   = goal > offset;
    assign goal_down = goal < offset;

    // every result of the word is prepared for each vote, so the vote only selects
    function automatic logic [1:0] data_move(input logic [1:0] edge_move, input logic up, input logic down);
        return {edge_move[1] ? !down : !edge_move[0] && up, edge_move[0] ? !up : !edge_move[1] && down};
    endfunction

    // the offset waits while the edge code moves the same way, so the data code never
    // moves two codes in one word
    function automatic logic [1:0] offset_move(input logic [1:0] edge_move, input logic up, input logic down);
        return {up && !edge_move[1], down && !edge_move[0]};
    endfunction

    function automatic logic [5:0] code_next(input logic [5:0] code, input logic [5:0] above,
                                             input logic [5:0] below, input logic [1:0] change);
        return change[1] ? above : change[0] ? below : code;
    endfunction

    // each code register selects between its neighbours
    logic [5:0] edge_above;
    logic [5:0] edge_below;
    logic [5:0] data_above;
    logic [5:0] data_below;
    logic [5:0] offset_above;
    logic [5:0] offset_below;

    assign edge_above   = 6'(increment({3'b000, edge_code}));
    assign edge_below   = 6'(decrement({3'b000, edge_code}));
    assign data_above   = 6'(increment({3'b000, data_code}));
    assign data_below   = 6'(decrement({3'b000, data_code}));
    assign offset_above = 6'(increment({3'b000, offset}));
    assign offset_below = 6'(decrement({3'b000, offset}));

    logic [1:0]         move_later;
    logic [1:0]         move_earlier;
    logic [1:0]         move_coast;
    logic [1:0]         move;
    logic [1:0]         data_move_later;
    logic [1:0]         data_move_earlier;
    logic [1:0]         data_move_coast;
    logic [1:0]         data_moves;
    logic [16:0]        phase;
    logic [16:0]        phase_next;
    logic signed [17:0] step;
    logic [5:0]         edge_next;
    logic [5:0]         data_next;
    logic [5:0]         offset_next;

    assign phase = {fraction, pending, fraction_low};

    // the enable is applied ahead of the select, because the vote arrives late in the word
    always @* begin
        move_later        = enable ? code_move(high_later[8], step_later[17:16]) : 2'b00;
        move_earlier      = enable ? code_move(high_earlier[8], step_earlier[17:16]) : 2'b00;
        move_coast        = enable ? code_move(high_coast[8], step_coast[17:16]) : 2'b00;
        data_move_later   = data_move(move_later, goal_up, goal_down);
        data_move_earlier = data_move(move_earlier, goal_up, goal_down);
        data_move_coast   = data_move(move_coast, goal_up, goal_down);

        if (vote_up)
            {move, data_moves, step, phase_next, edge_next, data_next, offset_next} = {
                move_later, data_move_later, step_later,
                enable ? {high_later[7:0], low_later} : phase,
                code_next(edge_code, edge_above, edge_below, move_later),
                code_next(data_code, data_above, data_below, data_move_later),
                code_next(offset, offset_above, offset_below, offset_move(move_later, goal_up, goal_down))};
        else if (vote_down)
            {move, data_moves, step, phase_next, edge_next, data_next, offset_next} = {
                move_earlier, data_move_earlier, step_earlier,
                enable ? {high_earlier[7:0], low_earlier} : phase,
                code_next(edge_code, edge_above, edge_below, move_earlier),
                code_next(data_code, data_above, data_below, data_move_earlier),
                code_next(offset, offset_above, offset_below, offset_move(move_earlier, goal_up, goal_down))};
        else
            {move, data_moves, step, phase_next, edge_next, data_next, offset_next} = {
                move_coast, data_move_coast, step_coast,
                enable ? {high_coast[7:0], low_coast} : phase,
                code_next(edge_code, edge_above, edge_below, move_coast),
                code_next(data_code, data_above, data_below, data_move_coast),
                code_next(offset, offset_above, offset_below, offset_move(move_coast, goal_up, goal_down))};
    end

    assign edge_up   = move[1];
    assign edge_down = move[0];
    assign data_up   = data_moves[1];
    assign data_down = data_moves[0];

    // integrator, a 9-bit lower part and a signed upper part in units of 2^-7 code. The
    // integral gain is a power of two no larger than 2^8, so a sum moves the upper part by
    // at most one, and the upper part's neighbours are kept in registers to avoid an add
    // behind the lower part's carry.
    function automatic logic [8:0] increment(input logic [8:0] value);
        logic [8:0] result;
        for (int i = 0; i < 9; i++)
            result[i] = value[i] ^ ((i == 0) ? 1'b1 : &(value | ~9'((1 << i) - 1)));
        return result;
    endfunction

    function automatic logic [8:0] decrement(input logic [8:0] value);
        logic [8:0] result;
        for (int i = 0; i < 9; i++)
            result[i] = value[i] ^ ((i == 0) ? 1'b1 : ~|(value & 9'((1 << i) - 1)));
        return result;
    endfunction

    // upper part at the limits, +-0.5 code a word
    localparam logic [8:0] HIGH_LIMIT = 9'd64;

    logic [8:0]         integrator_high;
    logic [8:0]         integrator_low;
    logic [8:0]         high_above;
    logic [8:0]         high_below;
    logic signed [17:0] mean_step;
    logic [9:0]         low_up;
    logic [9:0]         low_down;
    logic               saturate_up;
    logic               saturate_down;

    assign integrator = {integrator_high, integrator_low};

    always @* begin
        low_up        = ripple(integrator_low, integral, 1'b0);
        low_down      = ripple(integrator_low, ~integral, 1'b1) ^ 10'h200;
        // the integrator never lies beyond its limits, so only the upper parts 63 and 64 can
        // pass the upper limit and only -64 the lower one, and the tests need no full sum
        saturate_up   = integrator_high == HIGH_LIMIT
                        || (integrator_high == HIGH_LIMIT - 9'd1 && integrator_low > integral_headroom);
        saturate_down = integrator_high == -HIGH_LIMIT && low_down[9];
    end

    // the next integrator for each case, then one select
    logic [35:0] integrator_kept;
    logic [35:0] integrator_raised;
    logic [35:0] integrator_lowered;
    logic [35:0] integrator_loaded;
    logic [35:0] integrator_still;
    logic [35:0] integrator_after_up;
    logic [35:0] integrator_after_down;
    logic [35:0] integrator_chosen;
    logic        integrating;

    always @* begin
        integrator_kept   = {integrator_high, integrator_low, high_above, high_below};
        integrator_loaded = {mean_step[17:9], mean_step[8:0], increment(mean_step[17:9]), decrement(mean_step[17:9])};

        if (saturate_up)
            integrator_raised = {HIGH_LIMIT, 9'd0, HIGH_LIMIT + 9'd1, HIGH_LIMIT - 9'd1};
        else if (low_up[9])
            integrator_raised = {high_above, low_up[8:0], increment(high_above), integrator_high};
        else
            integrator_raised = {integrator_high, low_up[8:0], high_above, high_below};

        if (saturate_down)
            integrator_lowered = {-HIGH_LIMIT, 9'd0, -HIGH_LIMIT + 9'd1, -HIGH_LIMIT - 9'd1};
        else if (low_down[9])
            integrator_lowered = {high_below, low_down[8:0], integrator_high, decrement(high_below)};
        else
            integrator_lowered = {integrator_high, low_down[8:0], high_above, high_below};

        // a hold starts from the mean step of about the last 512 words, so the frequency
        // that the proportional path was still carrying is not lost at the scan kp
        if (clear)
            integrator_still = {9'd0, 9'd0, 9'd1, 9'h1ff};
        else if (hold && !held && enable)
            integrator_still = integrator_loaded;
        else
            integrator_still = integrator_kept;
        integrating = !clear && !hold && enable;

        // the mode is applied to each candidate, so only the vote's select sits behind the vote
        integrator_after_up   = integrating ? integrator_raised : integrator_still;
        integrator_after_down = integrating ? integrator_lowered : integrator_still;
        if (vote_up)
            integrator_chosen = integrator_after_up;
        else if (vote_down)
            integrator_chosen = integrator_after_down;
        else
            integrator_chosen = integrator_still;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            {integrator_high, integrator_low, high_above, high_below} <= {9'd0, 9'd0, 9'd1, 9'h1ff};
        else
            {integrator_high, integrator_low, high_above, high_below} <= integrator_chosen;

    // 512 times the mean step, averaged over about 512 words. The sum is split at bit 14 and
    // its upper part takes the lower part's carry a word later, so no add on this path is
    // wider than 19 bits. The decay and the mean come from the upper part and the lower part
    // of the word before, which belong together.
    logic signed [17:0] step_taken;
    logic signed [17:0] average;
    logic signed [18:0] change;
    logic [12:0]        average_high;
    logic [13:0]        average_low;
    logic [4:0]         average_low_before;
    logic [4:0]         change_high;
    logic               carry;
    logic [14:0]        low_sum;

    assign average = {average_high, average_low_before};
    assign low_sum = {1'b0, average_low} + {1'b0, change[13:0]};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            step_taken         <= '0;
            change             <= '0;
            average_high       <= '0;
            average_low        <= '0;
            average_low_before <= '0;
            change_high        <= '0;
            carry              <= 1'b0;
            mean_step          <= '0;
        end else if (clear || !enable) begin
            step_taken         <= '0;
            change             <= '0;
            average_high       <= '0;
            average_low        <= '0;
            average_low_before <= '0;
            change_high        <= '0;
            carry              <= 1'b0;
            mean_step          <= '0;
        end else begin
            step_taken         <= step;
            change             <= 19'(step_taken) - 19'(average);
            average_low        <= low_sum[13:0];
            carry              <= low_sum[14];
            change_high        <= change[18:14];
            average_low_before <= average_low[13:9];
            average_high       <= average_high + {{8{change_high[4]}}, change_high} + {12'd0, carry};
            if (!average[17] && (average[16] || (average[15] && average[14:0] != '0)))
                mean_step <= INTEGRATOR_LIMIT;
            else if (average[17] && !(average[16] && average[15]))
                mean_step <= -INTEGRATOR_LIMIT;
            else
                mean_step <= average;
        end

    // read back in units of 2^-14 code a word
    assign integrator_word = integrator[17:2];

    // codes and state
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            fraction   <= '0;
            {pending, fraction_low} <= '0;
            edge_code  <= 6'd0;
            held       <= 1'b0;
            offset     <= 6'd16;
            data_code  <= 6'd16;
        end else begin
            held                                  <= hold;
            {fraction, pending, fraction_low}     <= phase_next;
            {edge_code, data_code, offset}        <= {edge_next, data_next, offset_next};
        end

endmodule
