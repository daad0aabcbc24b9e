module agarin_regs (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [5:0]         addr,
    // bits 7, 14 and 15 belong to no field
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0]        wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic               we,
    output logic [15:0]        rdata,

    // settings
    output logic               run,
    output logic               prbs15,
    output logic               manual,
    output logic               scan_request,
    output logic               loopback,
    output logic [2:0]         kp_track,
    output logic [2:0]         kp_scan,
    output logic [4:0]         ki,
    output logic [5:0]         manual_offset,
    output logic [5:0]         clamp_low,
    output logic [5:0]         clamp_high,
    output logic [4:0]         dwell_exp,
    output logic [5:0]         scan_index,

    // status
    input  logic [5:0]         edge_code,
    input  logic [5:0]         offset,
    input  logic [2:0]         state,
    input  logic               locked,
    input  logic               synced,
    input  logic               cal_fail,
    input  logic [3:0]         cause,
    input  logic [31:0]        error_count,
    input  logic [15:0]        scan_count,
    input  logic [5:0]         range_low,
    input  logic [5:0]         range_high,
    input  logic               stop_low,
    input  logic               stop_high,
    input  logic [15:0]        integrator
);

    localparam logic [5:0] CONTROL       = 6'h00;
    localparam logic [5:0] GAINS         = 6'h01;
    localparam logic [5:0] MANUAL_OFFSET = 6'h02;
    localparam logic [5:0] OFFSET_CLAMP  = 6'h03;
    localparam logic [5:0] CODES         = 6'h04;
    localparam logic [5:0] STATUS        = 6'h05;
    localparam logic [5:0] ERRORS_LO     = 6'h06;
    localparam logic [5:0] ERRORS_HI     = 6'h07;
    localparam logic [5:0] SCAN_SETUP    = 6'h08;
    localparam logic [5:0] SCAN_INDEX    = 6'h09;
    localparam logic [5:0] SCAN_COUNT    = 6'h0a;
    localparam logic [5:0] SCAN_RANGE    = 6'h0c;
    localparam logic [5:0] INTEGRATOR    = 6'h0d;

    function automatic logic [2:0] limit_kp(input logic [2:0] value);
        return (value > 3'd4) ? 3'd4 : value;
    endfunction

    function automatic logic [4:0] limit_ki(input logic [4:0] value);
        return (value < 5'd8) ? 5'd8 : (value > 5'd16) ? 5'd16 : value;
    endfunction

    // past offset 32 the data clock samples the next bit, and the count store ends there
    function automatic logic [5:0] limit_offset(input logic [5:0] value);
        return (value > 6'd32) ? 6'd32 : value;
    endfunction

    // a dwell of 2^16 words fills the 16-bit counts at 6 % of the bits
    function automatic logic [4:0] limit_dwell(input logic [4:0] value);
        return (value > 5'd16) ? 5'd16 : value;
    endfunction

    // writes
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            run           <= 1'b1;
            prbs15        <= 1'b0;
            manual        <= 1'b0;
            scan_request  <= 1'b0;
            loopback      <= 1'b0;
            kp_track      <= 3'd2;
            kp_scan       <= 3'd4;
            ki            <= 5'd12;
            manual_offset <= 6'd16;
            // above offset 28 the demux capture margin falls under 10 ps at the fast corners
            clamp_low     <= 6'd0;
            clamp_high    <= 6'd32;
            dwell_exp     <= 5'd16;
            scan_index    <= 6'd0;
        end else begin
            scan_request <= 1'b0;
            if (we)
                case (addr)
                    CONTROL: begin
                        run          <= wdata[0];
                        prbs15       <= wdata[1];
                        manual       <= wdata[2];
                        scan_request <= wdata[3];
                        loopback     <= wdata[4];
                    end
                    GAINS: begin
                        kp_track <= limit_kp(wdata[2:0]);
                        kp_scan  <= limit_kp(wdata[6:4]);
                        ki       <= limit_ki(wdata[12:8]);
                    end
                    MANUAL_OFFSET:
                        manual_offset <= wdata[5:0];
                    OFFSET_CLAMP: begin
                        clamp_low  <= limit_offset(wdata[5:0]);
                        clamp_high <= limit_offset(wdata[13:8]);
                    end
                    SCAN_SETUP:
                        dwell_exp <= limit_dwell(wdata[4:0]);
                    SCAN_INDEX:
                        scan_index <= wdata[5:0];
                    default: ;
                endcase
        end

    // the high half is taken on the same edge that loads rdata with the low half, so a read
    // of ERRORS_LO and then ERRORS_HI gives one value even though the count moves between them
    logic [15:0] errors_high;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            errors_high <= '0;
        else if (addr == ERRORS_LO)
            errors_high <= error_count[31:16];

    // reads, one word after the address
    logic [15:0] read_value;

    always @*
        case (addr)
            CONTROL:       read_value = {11'd0, loopback, 1'b0, manual, prbs15, run};
            GAINS:         read_value = {3'd0, ki, 1'b0, kp_scan, 1'b0, kp_track};
            MANUAL_OFFSET: read_value = {10'd0, manual_offset};
            OFFSET_CLAMP:  read_value = {2'd0, clamp_high, 2'd0, clamp_low};
            CODES:         read_value = {2'd0, offset, 2'd0, edge_code};
            STATUS:        read_value = {4'd0, cause, stop_high, stop_low, cal_fail, synced, locked, state};
            ERRORS_LO:     read_value = error_count[15:0];
            ERRORS_HI:     read_value = errors_high;
            SCAN_SETUP:    read_value = {11'd0, dwell_exp};
            SCAN_INDEX:    read_value = {10'd0, scan_index};
            SCAN_COUNT:    read_value = scan_count;
            SCAN_RANGE:    read_value = {2'd0, range_high, 2'd0, range_low};
            INTEGRATOR:    read_value = integrator;
            default:       read_value = 16'd0;
        endcase

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            rdata <= '0;
        else
            rdata <= read_value;

endmodule
