module agarin_seq #(
    parameter int WINDOW_WORDS = 512
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              run,
    input  logic              manual,
    input  logic              scan_request,
    input  logic [2:0]        kp_track,
    input  logic [2:0]        kp_scan,
    input  logic [4:0]        ki,
    input  logic              vote_up,
    input  logic              vote_down,
    input  logic [4:0]        transitions,
    input  logic              synced,
    input  logic              walk_done,
    input  logic              walk_pass,
    input  logic [3:0]        walk_cause,
    input  logic [5:0]        walk_result,
    output logic [2:0]        state,
    output logic              loop_enable,
    output logic              integrator_clear,
    output logic              integrator_hold,
    output logic [2:0]        kp,
    output logic              walk_start,
    output logic              walk_margin,
    output logic              walk_abort,
    output logic [5:0]        trained_offset,
    output logic              locked,
    output logic              cal_fail,
    output logic [3:0]        cause
);

    localparam logic [2:0] RESET    = 3'd0;
    localparam logic [2:0] ACQUIRE  = 3'd1;
    localparam logic [2:0] CENTRING = 3'd2;
    localparam logic [2:0] TRACK    = 3'd3;
    localparam logic [2:0] SCAN     = 3'd4;
    localparam logic [2:0] FAILED   = 3'd5;
    localparam logic [2:0] CONFIRM  = 3'd6;

    localparam logic [3:0] CAUSE_NO_LOCK        = 4'd1;
    localparam logic [3:0] CAUSE_NO_TRANSITIONS = 4'd2;
    localparam logic [3:0] CAUSE_LOCK_LOST      = 4'd6;

    // lock window: at least 2 transitions a word and a mean sign within 1/8
    localparam int WINDOW_BITS = $clog2(WINDOW_WORDS);
    localparam logic [13:0] MIN_TRANSITIONS = 14'(2 * WINDOW_WORDS);
    localparam logic signed [11:0] MAX_SIGN_SUM = 12'(WINDOW_WORDS / 8);

    logic [WINDOW_BITS-1:0] window_words;
    logic signed [11:0]     sign_sum;
    logic [13:0]            transition_sum;
    logic [20:0]            streak;
    logic [21:0]            timer;
    logic                   quiet;
    logic                   sync_kept;

    // Kp/Ki in words is 2^(ki - kp) for the gains in force
    logic [4:0]  ki_limited;
    logic [2:0]  kp_limited;
    logic [4:0]  ratio_exp;
    logic [20:0] streak_needed;
    logic [21:0] timeout;
    logic [21:0] check_timeout;

    // the limits are registered a word after the gains, off the compare paths
    always @* begin
        ki_limited = (ki < 5'd8) ? 5'd8 : (ki > 5'd16) ? 5'd16 : ki;
        kp_limited = (kp_track > 3'd4) ? 3'd4 : kp_track;
        ratio_exp  = ki_limited - {2'b00, kp_limited};
    end

    // hold after 5 Kp/Ki words of lock, time-out after 16 Kp/Ki words and two windows,
    // and 8 Kp/Ki words and two windows for the lock check
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            streak_needed <= '0;
            timeout       <= '0;
            check_timeout <= '0;
        end else begin
            streak_needed <= 21'(5) << ratio_exp;
            timeout       <= (22'd1 << (ratio_exp + 5'd4)) + 22'(2 * WINDOW_WORDS) - 22'd1;
            check_timeout <= (22'd1 << (ratio_exp + 5'd3)) + 22'(2 * WINDOW_WORDS) - 22'd1;
        end

    logic signed [11:0] sign_next;
    logic [13:0]        transition_next;
    logic               window_end;
    logic               window_good;
    logic               window_quiet;
    logic [20:0]        streak_next;
    logic [21:0]        streak_sum;
    logic [20:0]        streak_longer;
    logic               streak_enough;

    // a window is judged in the word after its last one, from its registered sums
    logic               judged;
    logic signed [11:0] window_sign;
    logic [13:0]        window_transitions;
    logic               window_synced;

    // the neighbours are written as gates, because synthesis otherwise shares one adder
    // behind the vote's select
    function automatic logic [11:0] neighbour(input logic [11:0] value, input logic above);
        logic [11:0] result;
        for (int i = 0; i < 12; i++)
            result[i] = value[i] ^ ((i == 0) ? 1'b1
                                   : above ? &(value | ~12'((1 << i) - 1)) : ~|(value & 12'((1 << i) - 1)));
        return result;
    endfunction

    always @* begin
        if (vote_up)
            sign_next = neighbour(sign_sum, 1'b1);
        else if (vote_down)
            sign_next = neighbour(sign_sum, 1'b0);
        else
            sign_next = sign_sum;
        transition_next = transition_sum + {9'd0, transitions};
        window_end      = window_words == WINDOW_BITS'(WINDOW_WORDS - 1);

        window_quiet = window_transitions < MIN_TRANSITIONS;
        window_good  = !window_quiet && window_sign <= MAX_SIGN_SUM && window_sign >= -MAX_SIGN_SUM;
        streak_sum   = {1'b0, streak} + 22'(WINDOW_WORDS);
        streak_next  = window_good ? streak_longer : '0;
    end

    // the streak after one more good window and then its lock test, registered ahead of the
    // judgement; the streak changes only when a window is judged, 512 words apart
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            streak_longer <= '0;
            streak_enough <= 1'b0;
        end else begin
            streak_longer <= streak_sum[21] ? '1 : streak_sum[20:0];
            streak_enough <= streak_longer >= streak_needed;
        end

    always @* begin
        loop_enable      = state != RESET;
        integrator_clear = state == RESET;
        integrator_hold  = state == CENTRING || state == SCAN;
        kp               = integrator_hold ? kp_scan : kp_track;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state          <= RESET;
            window_words   <= '0;
            sign_sum       <= '0;
            transition_sum <= '0;
            streak         <= '0;
            timer          <= '0;
            quiet          <= 1'b0;
            sync_kept      <= 1'b0;
            judged             <= 1'b0;
            window_sign        <= '0;
            window_transitions <= '0;
            window_synced      <= 1'b0;
            walk_start     <= 1'b0;
            walk_margin    <= 1'b0;
            walk_abort     <= 1'b0;
            trained_offset <= 6'd16;
            locked         <= 1'b0;
            cal_fail       <= 1'b0;
            cause          <= '0;
        end else begin
            walk_start <= 1'b0;
            walk_abort <= 1'b0;

            judged <= window_end && (state == ACQUIRE || state == CONFIRM);
            if (window_end) begin
                window_sign        <= sign_next;
                window_transitions <= transition_next;
                window_synced      <= sync_kept && synced;
            end

            if (!run) begin
                if (state != RESET)
                    walk_abort <= 1'b1;
                state  <= RESET;
                locked <= 1'b0;
            end else begin
                case (state)
                    RESET: begin
                        state          <= ACQUIRE;
                        window_words   <= '0;
                        sign_sum       <= '0;
                        transition_sum <= '0;
                        streak         <= '0;
                        timer          <= '0;
                        quiet          <= 1'b0;
                        cal_fail       <= 1'b0;
                        cause          <= '0;
                    end

                    ACQUIRE: begin
                        timer <= timer + 22'd1;
                        if (window_end) begin
                            window_words   <= '0;
                            sign_sum       <= '0;
                            transition_sum <= '0;
                        end else begin
                            window_words   <= window_words + 1'b1;
                            sign_sum       <= sign_next;
                            transition_sum <= transition_next;
                        end
                        if (judged) begin
                            streak <= streak_next;
                            quiet  <= window_quiet;
                        end

                        if (judged && window_good && streak_enough) begin
                            locked <= 1'b1;
                            if (manual) begin
                                state <= TRACK;
                            end else begin
                                state       <= CENTRING;
                                walk_start  <= 1'b1;
                                walk_margin <= 1'b0;
                            end
                        end else if (timer >= timeout) begin
                            state    <= FAILED;
                            cal_fail <= 1'b1;
                            if (judged ? window_quiet : quiet)
                                cause <= CAUSE_NO_TRANSITIONS;
                            else
                                cause <= CAUSE_NO_LOCK;
                        end
                    end

                    CENTRING:
                        if (walk_done) begin
                            trained_offset <= walk_result;
                            cal_fail       <= !walk_pass;
                            if (walk_cause != 4'd0)
                                cause <= walk_cause;
                            state          <= walk_pass ? CONFIRM : TRACK;
                            window_words   <= '0;
                            sign_sum       <= '0;
                            transition_sum <= '0;
                            timer          <= '0;
                            sync_kept      <= 1'b1;
                        end

                    // lock again at the trained offset, with the checker in sync for a whole window
                    CONFIRM: begin
                        timer <= timer + 22'd1;
                        if (window_end) begin
                            window_words   <= '0;
                            sign_sum       <= '0;
                            transition_sum <= '0;
                            sync_kept      <= 1'b1;
                        end else begin
                            window_words   <= window_words + 1'b1;
                            sign_sum       <= sign_next;
                            transition_sum <= transition_next;
                            sync_kept      <= sync_kept && synced;
                        end

                        if (judged && window_good && window_synced) begin
                            state <= TRACK;
                        end else if (timer >= check_timeout) begin
                            state    <= FAILED;
                            cal_fail <= 1'b1;
                            cause    <= CAUSE_LOCK_LOST;
                        end
                    end

                    TRACK:
                        if (scan_request) begin
                            state       <= SCAN;
                            walk_start  <= 1'b1;
                            walk_margin <= 1'b1;
                        end

                    SCAN:
                        if (walk_done) begin
                            state <= TRACK;
                            if (walk_cause != 4'd0)
                                cause <= walk_cause;
                        end

                    default:
                        state <= FAILED;
                endcase
            end
        end

endmodule
