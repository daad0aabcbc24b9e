module agarin_loop (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               enable,
    input  logic               clear,
    input  logic               hold,
    input  logic [2:0]         kp,
    input  logic [4:0]         ki,
    input  logic signed [5:0]  vote,
    input  logic [5:0]         offset_target,
    input  logic [5:0]         clamp_low,
    input  logic [5:0]         clamp_high,
    output logic [5:0]         edge_code,
    output logic [5:0]         data_code,
    output logic [5:0]         offset,
    output logic [5:0]         edge_code_next,
    output logic [5:0]         data_code_next,
    output logic [15:0]        integrator_word
);

    // phase and integrator in units of 2^-16 code
    localparam int FRACTION = 16;
    localparam logic signed [17:0] INTEGRATOR_LIMIT = 18'sd32768;
    localparam logic signed [17:0] STEP_LIMIT = 18'sd65536;

    logic [FRACTION+5:0] phase;
    logic signed [17:0]  integrator;
    logic [FRACTION+5:0] phase_next;
    logic signed [17:0]  integrator_next;
    logic signed [26:0]  step_average;
    logic signed [26:0]  step_average_next;
    logic signed [17:0]  mean_step;
    logic                held;
    logic [5:0]          offset_next;

    // gains
    logic [4:0] kp_shift;
    logic [4:0] ki_shift;

    always @* begin
        kp_shift = 5'd16 - ((kp > 3'd4) ? 5'd4 : {2'b00, kp});
        if (ki < 5'd8)
            ki_shift = 5'd8;
        else if (ki > 5'd16)
            ki_shift = 5'd0;
        else
            ki_shift = 5'd16 - ki;
    end

    // filter
    logic signed [17:0] proportional;
    logic signed [17:0] integral;
    logic signed [18:0] integrator_sum;
    logic signed [18:0] step_sum;
    logic signed [17:0] step;

    always @* begin
        proportional = 18'sd0;
        integral     = 18'sd0;
        if (vote > 6'sd0) begin
            proportional = $signed(18'd1 << kp_shift);
            integral     = $signed(18'd1 << ki_shift);
        end else if (vote < 6'sd0) begin
            proportional = -$signed(18'd1 << kp_shift);
            integral     = -$signed(18'd1 << ki_shift);
        end

        integrator_sum = 19'(integrator) + 19'(integral);
        if (step_average >>> 9 > 27'(INTEGRATOR_LIMIT))
            mean_step = INTEGRATOR_LIMIT;
        else if (step_average >>> 9 < -27'(INTEGRATOR_LIMIT))
            mean_step = -INTEGRATOR_LIMIT;
        else
            mean_step = 18'(step_average >>> 9);

        // a hold starts from the mean step of about the last 512 words, so the frequency
        // that the proportional path was still carrying is not lost at the scan kp
        if (clear)
            integrator_next = '0;
        else if (hold && !held && enable)
            integrator_next = mean_step;
        else if (hold || !enable)
            integrator_next = integrator;
        else if (integrator_sum > 19'(INTEGRATOR_LIMIT))
            integrator_next = INTEGRATOR_LIMIT;
        else if (integrator_sum < -19'(INTEGRATOR_LIMIT))
            integrator_next = -INTEGRATOR_LIMIT;
        else
            integrator_next = 18'(integrator_sum);

        // one code a word at most, whatever the gains
        step_sum = 19'(proportional) + 19'(integrator);
        if (step_sum > 19'(STEP_LIMIT))
            step = STEP_LIMIT;
        else if (step_sum < -19'(STEP_LIMIT))
            step = -STEP_LIMIT;
        else
            step = 18'(step_sum);

        phase_next = enable ? phase + {{(FRACTION-12){step[17]}}, step} : phase;
        edge_code_next = phase_next[FRACTION+5:FRACTION];

        // 512 times the mean step, averaged over about 512 words
        if (clear || !enable)
            step_average_next = '0;
        else
            step_average_next = step_average + 27'(step) - (step_average >>> 9);
    end

    // data offset
    logic [5:0] ceiling;
    logic [5:0] goal;
    logic       edge_up;
    logic       edge_down;

    always @* begin
        ceiling = (clamp_high < clamp_low) ? clamp_low : clamp_high;
        if (offset_target < clamp_low)
            goal = clamp_low;
        else if (offset_target > ceiling)
            goal = ceiling;
        else
            goal = offset_target;

        // the offset waits while the edge code moves the same way, so the data code
        // never moves two codes in one word
        edge_up   = edge_code_next == edge_code + 6'd1;
        edge_down = edge_code_next == edge_code - 6'd1;
        if (goal > offset && !edge_up)
            offset_next = offset + 6'd1;
        else if (goal < offset && !edge_down)
            offset_next = offset - 6'd1;
        else
            offset_next = offset;

        data_code_next = edge_code_next + offset_next;
    end

    // read back in units of 2^-14 code a word
    assign integrator_word = integrator[17:2];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase        <= '0;
            integrator   <= '0;
            step_average <= '0;
            held         <= 1'b0;
            offset       <= 6'd16;
            edge_code    <= 6'd0;
            data_code    <= 6'd16;
        end else begin
            phase        <= phase_next;
            integrator   <= integrator_next;
            step_average <= step_average_next;
            held         <= hold;
            offset       <= offset_next;
            edge_code    <= edge_code_next;
            data_code    <= data_code_next;
        end

endmodule
