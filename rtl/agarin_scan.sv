module agarin_scan #(
    parameter int SETTLE_WORDS       = 8,
    parameter int SYNC_TIMEOUT_WORDS = 1024,
    parameter int PROBE_DWELL_WORDS  = 256,
    parameter int CENTRE_DWELL_EXP   = 8,
    parameter int MAX_DWELL_EXP      = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        margin,
    input  logic        abort,
    input  logic [5:0]  home,
    input  logic [5:0]  clamp_low,
    input  logic [5:0]  clamp_high,
    input  logic [4:0]  dwell_exp,
    input  logic [5:0]  offset,
    input  logic [4:0]  word_errors,
    input  logic        synced,
    input  logic        checker_clean,
    input  logic [4:0]  reference_errors,
    input  logic [5:0]  count_index,
    output logic [5:0]  target,
    output logic        busy,
    output logic        done,
    output logic        pass,
    output logic [3:0]  cause,
    output logic        resync,
    output logic        reference_load,
    output logic        reference_active,
    output logic [5:0]  range_low,
    output logic [5:0]  range_high,
    output logic        stop_low,
    output logic        stop_high,
    output logic [15:0] count
);

    localparam int PROBE_WINDOW_WORDS = SYNC_TIMEOUT_WORDS + PROBE_DWELL_WORDS;
    localparam int PROBES = 7;
    localparam int CODES  = 33;

    localparam logic [3:0] CAUSE_NONE              = 4'd0;
    localparam logic [3:0] CAUSE_SYNC_TIMEOUT      = 4'd3;
    localparam logic [3:0] CAUSE_PROBE_ERRORS      = 4'd4;
    localparam logic [3:0] CAUSE_NO_PROBE          = 4'd5;
    localparam logic [3:0] CAUSE_REFERENCE_TIMEOUT = 4'd7;

    localparam logic [1:0] SIDE_HOME = 2'd0;
    localparam logic [1:0] SIDE_UP   = 2'd1;
    localparam logic [1:0] SIDE_DOWN = 2'd2;

    typedef enum logic [3:0] {
        IDLE,
        PROBE_NEXT,
        PROBE_MOVE,
        PROBE,
        LOAD,
        MEASURE_MOVE,
        MEASURE,
        COMPARE,
        JUDGE,
        FINISH,
        FINAL_MOVE
    } walk_state_t;

    function automatic logic [5:0] probe_offset(input logic [2:0] index);
        case (index)
            3'd0:    return 6'd16;
            3'd1:    return 6'd12;
            3'd2:    return 6'd20;
            3'd3:    return 6'd8;
            3'd4:    return 6'd24;
            3'd5:    return 6'd4;
            default: return 6'd28;
        endcase
    endfunction

    walk_state_t      walk;
    logic [1:0]       side;
    logic             measure_margin;
    logic [2:0]       probe_index;
    logic [5:0]       code;
    logic [5:0]       home_code;
    logic [5:0]       pass_low;
    logic [5:0]       pass_high;
    logic [5:0]       result;
    logic [15:0]      timer;
    logic [15:0]      dwell_last;
    logic [18:0]      limit;
    logic [15:0]      errors;
    logic [18:0]      scaled;
    logic             settling;
    logic             seen_sync;
    logic             dirty;
    logic [15:0]      clean_words;
    logic             any_probe;
    logic             any_synced;
    logic             any_timeout;
    logic [15:0]      best_errors;
    logic [5:0]       best_offset;
    logic             measured;
    logic [CODES-1:0] written;

    // limits in force
    logic [5:0]  ceiling;
    logic [5:0]  home_clamped;
    logic [5:0]  probe;
    logic        probe_inside;
    logic [4:0]  exponent;
    logic [5:0]  fallback;

    always @* begin
        ceiling = (clamp_high < clamp_low) ? clamp_low : clamp_high;
        if (home < clamp_low)
            home_clamped = clamp_low;
        else if (home > ceiling)
            home_clamped = ceiling;
        else
            home_clamped = home;

        probe = probe_offset(probe_index);
        probe_inside = probe >= clamp_low && probe <= ceiling;

        if (!margin)
            exponent = 5'(CENTRE_DWELL_EXP);
        else if (dwell_exp > 5'(MAX_DWELL_EXP))
            exponent = 5'(MAX_DWELL_EXP);
        else
            exponent = dwell_exp;

        if (any_probe)
            fallback = best_offset;
        else if (6'd16 < clamp_low)
            fallback = clamp_low;
        else if (6'd16 > ceiling)
            fallback = ceiling;
        else
            fallback = 6'd16;
    end

    // running sums on registered inputs. The reference errors and 25 times them are
    // registered here first, so both sums lag the reference by one more word.
    logic [4:0]  reference_word;
    logic [8:0]  reference_scaled;
    logic        counting;
    logic        sums_clear;
    logic [4:0]  error_step;
    logic        over;
    logic        fewer;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            reference_word   <= '0;
            reference_scaled <= '0;
            over             <= 1'b0;
            fewer            <= 1'b0;
        end else begin
            reference_word   <= reference_errors;
            reference_scaled <= 9'(reference_errors) * 9'd25;

            // line errors above 1 % of the 16 bits a word: 25 x errors > 4 x dwell words
            over  <= scaled > limit;
            fewer <= errors < best_errors;
        end

    assign counting   = !settling && (walk == PROBE || walk == MEASURE);
    assign sums_clear = (walk == PROBE_MOVE || walk == MEASURE_MOVE) && offset == code;
    assign error_step = walk == PROBE ? word_errors : reference_word;

    agarin_sum #(.WIDTH(16), .LOW(8), .STEP_BITS(5)) error_sum (
        .clk   (clk),
        .rst_n (rst_n),
        .clear (sums_clear),
        .add   (counting),
        .step  (error_step),
        .sum   (errors)
    );

    agarin_sum #(.WIDTH(19), .LOW(12), .STEP_BITS(9)) scaled_sum (
        .clk   (clk),
        .rst_n (rst_n),
        .clear (sums_clear),
        .add   (counting && walk == MEASURE),
        .step  (reference_scaled),
        .sum   (scaled)
    );

    assign busy   = walk != IDLE;
    assign target = (walk == IDLE || walk == FINAL_MOVE) ? result : code;

    // count store, without reset: a code reads 0 until the walk writes it
    logic [15:0] store [CODES];
    logic        store_write;

    assign store_write = walk == JUDGE && !abort && code < 6'(CODES);

    always_ff @(posedge clk)
        if (store_write)
            store[code] <= errors;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            count <= '0;
        else if (count_index < 6'(CODES) && written[count_index])
            count <= store[count_index];
        else
            count <= '0;

    // walk
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            walk             <= IDLE;
            side             <= SIDE_HOME;
            measure_margin   <= 1'b0;
            probe_index      <= '0;
            code             <= 6'd16;
            home_code        <= 6'd16;
            pass_low         <= 6'd16;
            pass_high        <= 6'd16;
            result           <= 6'd16;
            timer            <= '0;
            dwell_last       <= '0;
            limit            <= '0;
            settling         <= 1'b0;
            seen_sync        <= 1'b0;
            dirty            <= 1'b0;
            clean_words      <= '0;
            any_probe        <= 1'b0;
            any_synced       <= 1'b0;
            any_timeout      <= 1'b0;
            best_errors      <= '1;
            best_offset      <= 6'd16;
            measured         <= 1'b0;
            written          <= '0;
            range_low        <= '0;
            range_high       <= '0;
            stop_low         <= 1'b0;
            stop_high        <= 1'b0;
            done             <= 1'b0;
            pass             <= 1'b0;
            cause            <= CAUSE_NONE;
            resync           <= 1'b0;
            reference_load   <= 1'b0;
            reference_active <= 1'b0;
        end else begin
            done           <= 1'b0;
            resync         <= 1'b0;
            reference_load <= 1'b0;

            if (abort) begin
                walk             <= IDLE;
                reference_active <= 1'b0;
            end else begin
                case (walk)
                    IDLE:
                        if (start) begin
                            measure_margin <= margin;
                            dwell_last     <= 16'((17'd1 << exponent) - 17'd1);
                            limit          <= 19'd4 << exponent;
                            written        <= '0;
                            measured       <= 1'b0;
                            range_low      <= '0;
                            range_high     <= '0;
                            // a margin scan keeps the last centring's report
                            if (!margin) begin
                                stop_low  <= 1'b0;
                                stop_high <= 1'b0;
                            end
                            any_probe      <= 1'b0;
                            any_synced     <= 1'b0;
                            any_timeout    <= 1'b0;
                            best_errors    <= '1;
                            pass           <= 1'b0;
                            cause          <= CAUSE_NONE;
                            probe_index    <= '0;
                            code           <= offset;
                            timer          <= '0;
                            if (margin) begin
                                home_code <= home_clamped;
                                code      <= home_clamped;
                                walk      <= LOAD;
                            end else begin
                                walk <= PROBE_NEXT;
                            end
                        end

                    // centring probes
                    PROBE_NEXT:
                        if (probe_index == 3'(PROBES)) begin
                            result <= fallback;
                            pass   <= 1'b0;
                            if (!any_probe)
                                cause <= CAUSE_NO_PROBE;
                            else if (any_synced)
                                cause <= CAUSE_PROBE_ERRORS;
                            else
                                cause <= CAUSE_SYNC_TIMEOUT;
                            walk <= FINAL_MOVE;
                        end else if (probe_inside) begin
                            code <= probe;
                            walk <= PROBE_MOVE;
                        end else begin
                            probe_index <= probe_index + 3'd1;
                        end

                    PROBE_MOVE:
                        if (offset == code) begin
                            walk        <= PROBE;
                            settling    <= 1'b1;
                            timer       <= '0;
                            seen_sync   <= 1'b0;
                            dirty       <= 1'b0;
                            clean_words <= '0;
                        end

                    // the checker restarts its sync at every probe; a failing probe counts
                    // over its whole window so that probes can be ranked for the fallback
                    PROBE:
                        if (settling) begin
                            if (timer == 16'(SETTLE_WORDS - 1)) begin
                                settling <= 1'b0;
                                timer    <= '0;
                                resync   <= 1'b1;
                            end else begin
                                timer <= timer + 16'd1;
                            end
                        end else begin
                            timer <= timer + 16'd1;
                            if (seen_sync) begin
                                clean_words <= clean_words + 16'd1;
                                if (word_errors != 5'd0)
                                    dirty <= 1'b1;
                            end else if (synced && !resync && timer < 16'(SYNC_TIMEOUT_WORDS)) begin
                                seen_sync <= 1'b1;
                            end

                            if (seen_sync && !dirty && word_errors == 5'd0
                                    && clean_words == 16'(PROBE_DWELL_WORDS - 1)) begin
                                any_probe  <= 1'b1;
                                any_synced <= 1'b1;
                                home_code  <= code;
                                timer      <= '0;
                                walk       <= LOAD;
                            end else if (timer == 16'(PROBE_WINDOW_WORDS - 1)) begin
                                any_probe   <= 1'b1;
                                any_synced  <= any_synced | seen_sync;
                                probe_index <= probe_index + 3'd1;
                                if (fewer) begin
                                    best_errors <= errors;
                                    best_offset <= code;
                                end
                                walk <= PROBE_NEXT;
                            end

                            if (!seen_sync && !synced && timer == 16'(SYNC_TIMEOUT_WORDS - 1))
                                any_timeout <= 1'b1;
                        end

                    // the reference is loaded at the home code from a clean checker word and
                    // then runs free for the rest of the walk, because the checker loses its
                    // sync at failing codes
                    LOAD:
                        if (offset == code && checker_clean) begin
                            reference_load   <= 1'b1;
                            reference_active <= 1'b1;
                            side             <= SIDE_HOME;
                            walk             <= MEASURE_MOVE;
                        end else if (timer == 16'(SYNC_TIMEOUT_WORDS - 1)) begin
                            result <= home_code;
                            pass   <= 1'b0;
                            cause  <= CAUSE_REFERENCE_TIMEOUT;
                            walk   <= FINAL_MOVE;
                        end else begin
                            timer <= timer + 16'd1;
                        end

                    // the walk, shared by centring and the margin scan
                    MEASURE_MOVE:
                        if (offset == code) begin
                            walk     <= MEASURE;
                            settling <= 1'b1;
                            timer    <= '0;
                        end

                    MEASURE:
                        if (settling) begin
                            if (timer == 16'(SETTLE_WORDS - 1)) begin
                                settling <= 1'b0;
                                timer    <= '0;
                            end else begin
                                timer <= timer + 16'd1;
                            end
                        end else begin
                            timer <= timer + 16'd1;
                            if (timer == dwell_last)
                                walk <= COMPARE;
                        end

                    // the last word's errors reach the sums, and over follows a word later
                    COMPARE:
                        walk <= JUDGE;

                    JUDGE: begin
                        written[code] <= 1'b1;
                        measured      <= 1'b1;
                        if (!measured || code < range_low)
                            range_low <= code;
                        if (!measured || code > range_high)
                            range_high <= code;

                        walk <= MEASURE_MOVE;
                        case (side)
                            SIDE_HOME: begin
                                pass_low  <= code;
                                pass_high <= code;
                                if (code < ceiling) begin
                                    code <= code + 6'd1;
                                    side <= SIDE_UP;
                                end else if (code > clamp_low) begin
                                    code <= code - 6'd1;
                                    side <= SIDE_DOWN;
                                end else begin
                                    walk <= FINISH;
                                end
                            end
                            SIDE_UP: begin
                                if (!over)
                                    pass_high <= code;
                                if (!over && code < ceiling) begin
                                    code <= code + 6'd1;
                                end else if (home_code > clamp_low) begin
                                    code <= home_code - 6'd1;
                                    side <= SIDE_DOWN;
                                end else begin
                                    walk <= FINISH;
                                end
                            end
                            default: begin
                                if (!over)
                                    pass_low <= code;
                                if (!over && code > clamp_low)
                                    code <= code - 6'd1;
                                else
                                    walk <= FINISH;
                            end
                        endcase
                    end

                    // the middle of the passing run, or back home after a margin scan
                    FINISH: begin
                        pass <= 1'b1;
                        if (measure_margin) begin
                            result <= home_code;
                        end else begin
                            result    <= 6'(({1'b0, pass_low} + {1'b0, pass_high}) >> 1);
                            cause     <= any_timeout ? CAUSE_SYNC_TIMEOUT : CAUSE_NONE;
                            stop_low  <= pass_low == clamp_low;
                            stop_high <= pass_high == ceiling;
                        end
                        walk <= FINAL_MOVE;
                    end

                    FINAL_MOVE:
                        if (offset == result) begin
                            walk             <= IDLE;
                            done             <= 1'b1;
                            reference_active <= 1'b0;
                        end

                    default:
                        walk <= IDLE;
                endcase

            end
        end

endmodule
