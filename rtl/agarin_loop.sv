module agarin_loop (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              clear,
    input  logic              hold,
    input  logic [2:0]        kp,
    input  logic [4:0]        ki,
    input  logic              vote_up,
    input  logic              vote_down,
    input  logic [5:0]        offset_target,
    input  logic [5:0]        clamp_low,
    input  logic [5:0]        clamp_high,
    output logic [5:0]        edge_code,
    output logic [5:0]        data_code,
    output logic [5:0]        offset,
    output logic              edge_up,
    output logic              edge_down,
    output logic              data_up,
    output logic              data_down,
    output logic [15:0]       integrator_word
);

    // phase and integrator in units of 2^-16 code
    localparam int FRACTION = 16;
    localparam logic signed [17:0] INTEGRATOR_LIMIT = 18'sd32768;
    localparam logic signed [17:0] STEP_LIMIT = 18'sd65536;

    logic [FRACTION+5:0] phase;
    logic signed [17:0]  integrator;
    logic signed [26:0]  step_average;
    logic signed [17:0]  mean_step;
    logic signed [17:0]  step;
    logic                held;

    // gain magnitudes
    logic [17:0] proportional;
    logic [17:0] integral;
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
            proportional <= '0;
            integral     <= '0;
        end else begin
            proportional <= 18'd1 << kp_shift;
            integral     <= 18'd1 << ki_shift;
        end

    // step candidates, one word behind the integrator, clamped to one code a word
    function automatic logic signed [17:0] clamp_step(input logic signed [18:0] sum);
        if (sum > 19'(STEP_LIMIT))
            return STEP_LIMIT;
        else if (sum < -19'(STEP_LIMIT))
            return -STEP_LIMIT;
        else
            return 18'(sum);
    endfunction

    logic signed [17:0] step_later;
    logic signed [17:0] step_earlier;
    logic signed [17:0] step_coast;

    always_ff @(posedge clk) begin
        step_later   <= clamp_step(19'(integrator) + 19'($signed(proportional)));
        step_earlier <= clamp_step(19'(integrator) - 19'($signed(proportional)));
        step_coast   <= clamp_step(19'(integrator));
    end

    // phase sums for each vote, and the code move that each one makes
    logic [FRACTION+5:0] phase_later;
    logic [FRACTION+5:0] phase_earlier;
    logic [FRACTION+5:0] phase_coast;
    logic [FRACTION+5:0] phase_next;

    function automatic logic [1:0] code_move(input logic [5:0] from, input logic [5:0] to);
        return {to == from + 6'd1, to == from - 6'd1};
    endfunction

    logic [1:0] move_later;
    logic [1:0] move_earlier;
    logic [1:0] move_coast;
    logic [1:0] move;

    always @* begin
        phase_later   = phase + {{(FRACTION-12){step_later[17]}}, step_later};
        phase_earlier = phase + {{(FRACTION-12){step_earlier[17]}}, step_earlier};
        phase_coast   = phase + {{(FRACTION-12){step_coast[17]}}, step_coast};
        move_later    = code_move(edge_code, phase_later[FRACTION+5:FRACTION]);
        move_earlier  = code_move(edge_code, phase_earlier[FRACTION+5:FRACTION]);
        move_coast    = code_move(edge_code, phase_coast[FRACTION+5:FRACTION]);
    end

    // sign select
    always @* begin
        if (!enable) begin
            phase_next = phase;
            move       = 2'b00;
            step       = '0;
        end else if (vote_up) begin
            phase_next = phase_later;
            move       = move_later;
            step       = step_later;
        end else if (vote_down) begin
            phase_next = phase_earlier;
            move       = move_earlier;
            step       = step_earlier;
        end else begin
            phase_next = phase_coast;
            move       = move_coast;
            step       = step_coast;
        end
    end

    assign edge_code = phase[FRACTION+5:FRACTION];
    assign edge_up   = move[1];
    assign edge_down = move[0];

    // integrator
    logic signed [17:0] integrator_up;
    logic signed [17:0] integrator_down;
    logic signed [17:0] integrator_next;

    always @* begin
        logic signed [18:0] sum_up, sum_down;
        sum_up   = 19'(integrator) + 19'($signed(integral));
        sum_down = 19'(integrator) - 19'($signed(integral));
        integrator_up   = (sum_up > 19'(INTEGRATOR_LIMIT)) ? INTEGRATOR_LIMIT : 18'(sum_up);
        integrator_down = (sum_down < -19'(INTEGRATOR_LIMIT)) ? -INTEGRATOR_LIMIT : 18'(sum_down);

        // a hold starts from the mean step of about the last 512 words, so the frequency
        // that the proportional path was still carrying is not lost at the scan kp
        if (clear)
            integrator_next = '0;
        else if (hold && !held && enable)
            integrator_next = mean_step;
        else if (hold || !enable)
            integrator_next = integrator;
        else if (vote_up)
            integrator_next = integrator_up;
        else if (vote_down)
            integrator_next = integrator_down;
        else
            integrator_next = integrator;
    end

    // 512 times the mean step over about 512 words, a word behind the phase
    logic signed [17:0] step_taken;
    logic signed [26:0] step_average_next;

    always @* begin
        if (clear || !enable)
            step_average_next = '0;
        else
            step_average_next = step_average + 27'(step_taken) - (step_average >>> 9);
    end

    // data offset
    logic [5:0] ceiling;
    logic [5:0] goal;
    logic       goal_up;
    logic       goal_down;

    always @* begin
        ceiling = (clamp_high < clamp_low) ? clamp_low : clamp_high;
        if (offset_target < clamp_low)
            goal = clamp_low;
        else if (offset_target > ceiling)
            goal = ceiling;
        else
            goal = offset_target;
        goal_up   = goal > offset;
        goal_down = goal < offset;
    end

    // the offset waits while the edge code moves the same way, so the data code never
    // moves two codes in one word
    logic offset_up;
    logic offset_down;

    assign offset_up   = goal_up && !edge_up;
    assign offset_down = goal_down && !edge_down;
    assign data_up     = edge_up ? !goal_down : !edge_down && goal_up;
    assign data_down   = edge_down ? !goal_up : !edge_up && goal_down;

    // read back in units of 2^-14 code a word
    assign integrator_word = integrator[17:2];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase        <= '0;
            integrator   <= '0;
            step_taken   <= '0;
            step_average <= '0;
            mean_step    <= '0;
            held         <= 1'b0;
            offset       <= 6'd16;
            data_code    <= 6'd16;
        end else begin
            phase        <= phase_next;
            integrator   <= integrator_next;
            step_taken   <= step;
            step_average <= step_average_next;
            held         <= hold;
            if (step_average >>> 9 > 27'(INTEGRATOR_LIMIT))
                mean_step <= INTEGRATOR_LIMIT;
            else if (step_average >>> 9 < -27'(INTEGRATOR_LIMIT))
                mean_step <= -INTEGRATOR_LIMIT;
            else
                mean_step <= 18'(step_average >>> 9);
            if (offset_up)
                offset <= offset + 6'd1;
            else if (offset_down)
                offset <= offset - 6'd1;
            if (data_up)
                data_code <= data_code + 6'd1;
            else if (data_down)
                data_code <= data_code - 6'd1;
        end

endmodule
