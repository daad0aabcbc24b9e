`timescale 1ps/1ps

module rtl_lane_tb;

    logic        ck2 = 1'b0;
    logic        rstb = 1'b0;
    logic [15:0] q = '0;
    logic [5:0]  addr = 6'h05;
    logic [15:0] wdata = '0;
    logic        we = 1'b0;
    logic        wck;
    logic [5:0]  edge_code;
    logic [5:0]  data_code;
    logic [15:0] pie_w, pid_w, rdata;
    logic        pie_si, pie_sq, pid_si, pid_sq, locked, cal_fail;

    agarin_logic dut (
        .ck2(ck2), .rstb(rstb), .q(q), .wck(wck), .edge_code(edge_code), .data_code(data_code),
        .pie_w(pie_w), .pie_si(pie_si), .pie_sq(pie_sq), .pid_w(pid_w), .pid_si(pid_si), .pid_sq(pid_sq),
        .addr(addr), .wdata(wdata), .we(we), .rdata(rdata), .locked(locked), .cal_fail(cal_fail)
    );

    always #250 ck2 = ~ck2;

    // times in codes, 32 to a bit
    real    tau, drift, skew, noise, jitter;
    integer words, gains, clamp, closed, dead, report_every, seed, scan;
    integer half = 0;
    integer word = 0;
    integer max_edge_step = 0;
    integer max_data_step = 0;
    real    walk_phase_error = 0.0;
    integer confirm_words = 0;
    real    edge_phase, data_phase;
    logic [5:0] last_edge, last_data;
    logic [126:0] pattern;

    function automatic integer wrap_step(input logic [5:0] current, input logic [5:0] previous);
        integer d;
        d = (current - previous) & 63;
        return d >= 32 ? d - 64 : d;
    endfunction

    // crossing n moves by up to +-jitter codes, the same for every sample that sees it
    function automatic real crossing_shift(input integer n);
        logic [31:0] h;
        h = 32'(n) * 32'h9e3779b1 ^ 32'(seed) * 32'h85ebca6b;
        h = h ^ (h >> 15);
        h = h * 32'hc2b2ae35;
        h = h ^ (h >> 13);
        return jitter * ((h % 2001) / 1000.0 - 1.0);
    endfunction

    // the later bit is taken with a probability that ramps from 0 to 1 across 2 noise
    function automatic logic decide(input real t);
        real x, offset_codes, chance;
        integer n;
        x = (t - tau - drift * word) / 32.0;
        n = $floor(x + 0.5);
        offset_codes = (x - n) * 32.0 - crossing_shift(n);
        if (dead != 0)
            return 1'b0;
        if (closed != 0)
            return $urandom(seed) & 1;
        if (noise <= 0.0)
            chance = offset_codes >= 0.0 ? 1.0 : 0.0;
        else
            chance = 0.5 + offset_codes / (2.0 * noise);
        if (chance < 0.0)
            chance = 0.0;
        if (chance > 1.0)
            chance = 1.0;
        if (($urandom(seed) % 10000) < chance * 10000.0)
            return pattern[(n % 127 + 127) % 127];
        return pattern[((n - 1) % 127 + 127) % 127];
    endfunction

    // bus word of one 2 GHz period, datasheet bus order
    always @(negedge ck2) begin
        if (rstb) begin
            integer n;
            logic [7:0] d, e;
            logic previous_edge;
            edge_phase = edge_phase + wrap_step(edge_code, last_edge);
            data_phase = data_phase + wrap_step(data_code, last_data);
            if (wrap_step(edge_code, last_edge) > max_edge_step || -wrap_step(edge_code, last_edge) > max_edge_step)
                max_edge_step = wrap_step(edge_code, last_edge) < 0 ? -wrap_step(edge_code, last_edge) : wrap_step(edge_code, last_edge);
            if (wrap_step(data_code, last_data) > max_data_step || -wrap_step(data_code, last_data) > max_data_step)
                max_data_step = wrap_step(data_code, last_data) < 0 ? -wrap_step(data_code, last_data) : wrap_step(data_code, last_data);
            last_edge = edge_code;
            last_data = data_code;

            // edge sample against the nearest crossing while the walk runs
            if (dut.state == 3'd2 || dut.state == 3'd4) begin
                real error;
                error = edge_phase + 32.0 - tau - drift * word;
                error = error - 32.0 * $floor(error / 32.0 + 0.5);
                if (error < 0.0)
                    error = -error;
                if (error > walk_phase_error)
                    walk_phase_error = error;
            end
            for (int j = 0; j < 8; j++) begin
                n = 8 * half + j;
                d[j] = decide(n * 32.0 + data_phase + skew);
                e[j] = decide(n * 32.0 + 32.0 + edge_phase);
            end
            previous_edge = decide((8 * half - 1) * 32.0 + 32.0 + edge_phase);
            q <= {e[5], e[3], e[1], previous_edge, d[7], d[5], d[3], d[1], e[6], e[4], e[2], e[0], d[6], d[4], d[2], d[0]};
            half = half + 1;
        end
    end

    always @(posedge wck) begin
        word = word + 1;
        if (dut.state == 3'd6)
            confirm_words = confirm_words + 1;
        if (report_every > 0 && word % report_every == 0)
            $display("word %0d edge %0d data %0d status %h", word, edge_code, data_code, rdata);
    end

    // rdata is loaded on the wck rise after the address
    task automatic read_register(input logic [5:0] address, output logic [15:0] value);
        @(negedge wck);
        addr = address;
        @(negedge wck);
        value = rdata;
    endtask

    task automatic write_register(input logic [5:0] address, input logic [15:0] value);
        @(negedge wck);
        addr = address;
        wdata = value;
        we = 1'b1;
        @(negedge wck);
        we = 1'b0;
        addr = 6'h05;
    endtask

    initial begin
        logic [6:0] lfsr;
        logic [15:0] value;
        if (!$value$plusargs("tau=%f", tau)) tau = 10.0;
        if (!$value$plusargs("drift=%f", drift)) drift = 0.0;
        if (!$value$plusargs("skew=%f", skew)) skew = 0.0;
        if (!$value$plusargs("noise=%f", noise)) noise = 1.0;
        if (!$value$plusargs("jitter=%f", jitter)) jitter = 0.0;
        if (!$value$plusargs("words=%d", words)) words = 20000;
        if (!$value$plusargs("gains=%h", gains)) gains = 'h0c42;
        if (!$value$plusargs("clamp=%h", clamp)) clamp = 'h2000;
        if (!$value$plusargs("closed=%d", closed)) closed = 0;
        if (!$value$plusargs("dead=%d", dead)) dead = 0;
        if (!$value$plusargs("report=%d", report_every)) report_every = 0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("scan=%d", scan)) scan = -1;
        lfsr = '1;
        for (int i = 0; i < 127; i++) begin
            pattern[i] = lfsr[0];
            lfsr = {lfsr[0] ^ lfsr[1], lfsr[6:1]};
        end
        edge_phase = 0.0;
        data_phase = 16.0;
        last_edge = 6'd0;
        last_data = 6'd16;

        #2000 rstb = 1'b1;
        write_register(6'h00, 16'h0000);
        write_register(6'h01, gains[15:0]);
        write_register(6'h03, clamp[15:0]);
        write_register(6'h00, 16'h0001);
        repeat (words) @(posedge wck);

        // margin scan from the trained offset, then every count of the walk
        if (scan >= 0) begin
            integer scan_words;
            write_register(6'h08, 16'(scan));
            write_register(6'h00, 16'h0009);
            scan_words = 0;
            value = 16'd4;
            // STATUS stays addressed, so rdata gives the state of the word before at every fall
            while (value[2:0] == 3'd4 || scan_words < 4) begin
                @(negedge wck);
                value = rdata;
                scan_words = scan_words + 1;
            end
            $display("scan_words = %0d", scan_words);
            for (int code = 0; code < 64; code++) begin
                logic [15:0] count;
                write_register(6'h09, 16'(code));
                read_register(6'h0a, count);
                $display("count %0d %0d", code, count);
            end
        end

        read_register(6'h05, value);
        $display("state = %0d", value[2:0]);
        $display("locked = %0d", value[3]);
        $display("synced = %0d", value[4]);
        $display("cal_fail = %0d", value[5]);
        $display("cause = %0d", value[11:8]);
        $display("stop_low = %0d", value[6]);
        $display("stop_high = %0d", value[7]);
        read_register(6'h04, value);
        $display("edge_code = %0d", value[5:0]);
        $display("offset = %0d", value[13:8]);
        read_register(6'h06, value);
        $display("errors = %0d", value);
        read_register(6'h0c, value);
        $display("range = %0d %0d", value[5:0], value[13:8]);
        read_register(6'h0d, value);
        $display("integrator = %0d", $signed(value));
        $display("max_edge_step = %0d", max_edge_step);
        $display("max_data_step = %0d", max_data_step);
        $display("walk_phase_error = %0.2f", walk_phase_error);
        $display("confirm_words = %0d", confirm_words);
        $finish;
    end

endmodule
