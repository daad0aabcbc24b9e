module agarin_logic (
    input  logic        ck2,
    input  logic        rstb,
    input  logic [15:0] q,
    output logic        wck,
    output logic [5:0]  edge_code,
    output logic [5:0]  data_code,
    output logic [15:0] pie_w,
    output logic        pie_si,
    output logic        pie_sq,
    output logic [15:0] pid_w,
    output logic        pid_si,
    output logic        pid_sq,
    input  logic [5:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    output logic        locked,
    output logic        cal_fail
);

    logic        clear_n;
    logic        rst_n;
    logic [15:0] data_bits;
    logic [15:0] edge_bits;

    agarin_deser deser (
        .ck2          (ck2),
        .rstb         (rstb),
        .q            (q),
        .wck          (wck),
        .word_clear_n (clear_n),
        .word_rst_n   (rst_n),
        .data_bits    (data_bits),
        .edge_bits    (edge_bits)
    );

    // registers
    logic               run;
    logic               prbs15;
    logic               manual;
    logic               scan_request;
    logic               loopback;
    logic [2:0]         kp_track;
    logic [2:0]         kp_scan;
    logic [4:0]         ki;
    logic [5:0]         manual_offset;
    logic [5:0]         clamp_low;
    logic [5:0]         clamp_high;
    logic [4:0]         dwell_exp;
    logic [5:0]         scan_index;
    logic [2:0]         state;
    logic               synced;
    logic [3:0]         cause;
    logic [31:0]        error_count;
    logic [15:0]        scan_count;
    logic [5:0]         range_low;
    logic [5:0]         range_high;
    logic               stop_low;
    logic               stop_high;
    logic [15:0]        integrator_word;
    logic [5:0]         offset;

    agarin_regs regs (
        .clk           (wck),
        .rst_n         (rst_n),
        .addr          (addr),
        .wdata         (wdata),
        .we            (we),
        .rdata         (rdata),
        .run           (run),
        .prbs15        (prbs15),
        .manual        (manual),
        .scan_request  (scan_request),
        .loopback      (loopback),
        .kp_track      (kp_track),
        .kp_scan       (kp_scan),
        .ki            (ki),
        .manual_offset (manual_offset),
        .clamp_low     (clamp_low),
        .clamp_high    (clamp_high),
        .dwell_exp     (dwell_exp),
        .scan_index    (scan_index),
        .edge_code     (edge_code),
        .offset        (offset),
        .state         (state),
        .locked        (locked),
        .synced        (synced),
        .cal_fail      (cal_fail),
        .cause         (cause),
        .error_count   (error_count),
        .scan_count    (scan_count),
        .range_low     (range_low),
        .range_high    (range_high),
        .stop_low      (stop_low),
        .stop_high     (stop_high),
        .integrator    (integrator_word)
    );

    // phase detector and loop; during a walk the detector takes its data bits from the
    // reference, so it keeps tracking at offsets where the data decisions fail
    logic              reference_active;
    logic [15:0]       reference_bits;
    logic [15:0]       detector_bits;
    logic              vote_up;
    logic              vote_down;
    logic [4:0]        transitions;

    assign detector_bits = reference_active ? reference_bits : data_bits;

    agarin_bbpd bbpd (
        .clk         (wck),
        .rst_n       (rst_n),
        .data_bits   (detector_bits),
        .edge_bits   (edge_bits),
        .vote_up     (vote_up),
        .vote_down   (vote_down),
        .transitions (transitions)
    );

    logic       loop_enable;
    logic       integrator_clear;
    logic       integrator_hold;
    logic [2:0] kp;
    logic [5:0] offset_target;
    logic       edge_up;
    logic       edge_down;
    logic       data_up;
    logic       data_down;

    agarin_loop loop (
        .clk             (wck),
        .rst_n           (rst_n),
        .enable          (loop_enable),
        .clear           (integrator_clear),
        .hold            (integrator_hold),
        .kp              (kp),
        .ki              (ki),
        .vote_up         (vote_up),
        .vote_down       (vote_down),
        .offset_target   (offset_target),
        .clamp_low       (clamp_low),
        .clamp_high      (clamp_high),
        .edge_code       (edge_code),
        .data_code       (data_code),
        .offset          (offset),
        .edge_up         (edge_up),
        .edge_down       (edge_down),
        .data_up         (data_up),
        .data_down       (data_down),
        .integrator_word (integrator_word)
    );

    // The decoders take the word reset's ck2 clear, which is released while wck is stopped. The
    // word reset itself is released on a wck rise and reaches every word-clock register through
    // a long tree, too late for the weight registers that take the following wck fall.
    agarin_pi_decode #(.RESET_CODE(6'd0)) edge_decode (
        .clk   (wck),
        .rst_n (clear_n),
        .code  (edge_code),
        .up    (edge_up),
        .down  (edge_down),
        .w     (pie_w),
        .si    (pie_si),
        .sq    (pie_sq)
    );

    agarin_pi_decode #(.RESET_CODE(6'd16)) data_decode (
        .clk   (wck),
        .rst_n (clear_n),
        .code  (data_code),
        .up    (data_up),
        .down  (data_down),
        .w     (pid_w),
        .si    (pid_si),
        .sq    (pid_sq)
    );

    // PRBS generator and checker, with a loopback for self-test
    logic [15:0] pattern;
    logic [15:0] checked;
    logic        resync;
    logic [4:0]  word_errors;
    logic [15:0] checker_word;
    logic        checker_clean;

    agarin_prbs_gen prbs_generator (
        .clk       (wck),
        .rst_n     (rst_n),
        .prbs15    (prbs15),
        .data_bits (pattern)
    );

    assign checked = loopback ? pattern : data_bits;

    agarin_prbs_chk prbs_checker (
        .clk         (wck),
        .rst_n       (rst_n),
        .prbs15      (prbs15),
        .resync      (resync),
        .data_bits   (checked),
        .word_errors (word_errors),
        .synced      (synced),
        .error_count (error_count),
        .state_word  (checker_word),
        .state_clean (checker_clean)
    );

    // walk reference
    logic       reference_load;
    logic [4:0] reference_errors;

    agarin_prbs_ref walk_reference (
        .clk            (wck),
        .rst_n          (rst_n),
        .prbs15         (prbs15),
        .load           (reference_load),
        .seed_word      (checker_word),
        .data_bits      (checked),
        .reference_bits (reference_bits),
        .word_errors    (reference_errors)
    );

    // sequencer and walk
    logic       walk_start;
    logic       walk_margin;
    logic       walk_abort;
    logic       walk_busy;
    logic       walk_done;
    logic       walk_pass;
    logic [3:0] walk_cause;
    logic [5:0] walk_target;
    logic [5:0] trained_offset;
    logic [5:0] home;

    agarin_seq seq (
        .clk              (wck),
        .rst_n            (rst_n),
        .run              (run),
        .manual           (manual),
        .scan_request     (scan_request),
        .kp_track         (kp_track),
        .kp_scan          (kp_scan),
        .ki               (ki),
        .vote_up          (vote_up),
        .vote_down        (vote_down),
        .transitions      (transitions),
        .synced           (synced),
        .walk_done        (walk_done),
        .walk_pass        (walk_pass),
        .walk_cause       (walk_cause),
        .walk_result      (walk_target),
        .state            (state),
        .loop_enable      (loop_enable),
        .integrator_clear (integrator_clear),
        .integrator_hold  (integrator_hold),
        .kp               (kp),
        .walk_start       (walk_start),
        .walk_margin      (walk_margin),
        .walk_abort       (walk_abort),
        .trained_offset   (trained_offset),
        .locked           (locked),
        .cal_fail         (cal_fail),
        .cause            (cause)
    );

    assign home          = manual ? manual_offset : trained_offset;
    assign offset_target = walk_busy ? walk_target : home;

    agarin_scan scan (
        .clk              (wck),
        .rst_n            (rst_n),
        .start            (walk_start),
        .margin           (walk_margin),
        .abort            (walk_abort),
        .home             (home),
        .clamp_low        (clamp_low),
        .clamp_high       (clamp_high),
        .dwell_exp        (dwell_exp),
        .offset           (offset),
        .word_errors      (word_errors),
        .synced           (synced),
        .checker_clean    (checker_clean),
        .reference_errors (reference_errors),
        .count_index      (scan_index),
        .target           (walk_target),
        .busy             (walk_busy),
        .done             (walk_done),
        .pass             (walk_pass),
        .cause            (walk_cause),
        .resync           (resync),
        .reference_load   (reference_load),
        .reference_active (reference_active),
        .range_low        (range_low),
        .range_high       (range_high),
        .stop_low         (stop_low),
        .stop_high        (stop_high),
        .count            (scan_count)
    );

endmodule
