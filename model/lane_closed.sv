`timescale 1ps / 1fs

module lane_closed;
    import lane_model_pkg::*;

    localparam logic [7:0] CTRL = 8'h00;
    localparam logic [7:0] STATUS = 8'h08;
    localparam logic [7:0] FREQ = 8'h0C;
    localparam logic [7:0] LOCK_COUNT = 8'h10;
    localparam logic [7:0] CDR = 8'h14;
    localparam logic [7:0] TRIM_DATA = 8'h18;
    localparam logic [7:0] TRIM_EDGE = 8'h1C;
    localparam logic [7:0] ERRORS = 8'h20;
    localparam logic [7:0] TRAIN_TIME = 8'h24;

    localparam logic [3:0] LOCKED = 4'd11;
    localparam logic [3:0] FAIL = 4'd12;
    localparam real PCLK_PS = 10000.0;
    localparam real POLL_PS = 200000.0;
    localparam real TRACE_AFTER_LOCK_PS = 5.0e6;

    logic [1:0]  band;
    logic [3:0]  fine;
    logic [31:0] inj;
    logic [47:0] trim;
    logic        cal;
    logic [7:0]  data_word;
    logic [7:0]  edge_word;
    logic        clk250;
    logic        clk125;
    logic        ref125;
    logic        clktrack;
    real         temperature_c;

    logic        rst_n;
    logic        pclk;
    logic        presetn;
    logic        psel;
    logic        penable;
    logic        pwrite;
    logic [7:0]  paddr;
    logic [31:0] pwdata;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic [15:0] rx_data;
    logic [15:0] rx_edge;
    logic        rx_valid;

    lane_model lane (.*);

    // the ring's own table temperature unless a case moves it
    initial temperature_c = number_of("ring_table_c");

    lane_ctrl control (.*);

    initial begin
        pclk = 1'b0;
        forever #(PCLK_PS / 2) pclk = ~pclk;
    end

    `include "apb_tasks.svh"

    function automatic int signed_trim(logic [5:0] field);
        return field[5] ? -int'(field[4:0]) : int'(field[4:0]);
    endfunction

    initial begin
        logic [31:0] status, frequency, counts, rotation, trim_data, trim_edge, errors_at_lock, errors_now, errors_at_jump, cycles;
        real released_ps, locked_ps, limit_ps, after_ps;
        longint sj_after, jump_after, record_after, now_bit;
        bit done;
        bit jump_seen;
        int trace;
        string trace_name;

        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
        paddr = '0;
        pwdata = '0;
        presetn = 1'b0;
        rst_n = 1'b0;
        limit_ps = TX_START_PS + UI_PS * real'(int_plusarg("ui", 600000));
        after_ps = UI_PS * real'(int_plusarg("after_lock_ui", 20000));
        sj_after = int_plusarg("sj_after_lock_ui", -1);
        jump_after = int_plusarg("jump_after_lock_ui", -1);
        record_after = int_plusarg("record_after_lock_ui", -1);

        #(5.0 * PCLK_PS);
        presetn = 1'b1;
        apb_write(CTRL, {28'd0, 1'b0, 1'(int_plusarg("cdr_slow", 0)), 1'(int_plusarg("prbs", 7) == 31), 1'b0});
        #(5.0 * PCLK_PS);
        rst_n = 1'b1;
        released_ps = $realtime;
        locked_ps = -1.0;

        // training trace, polled like the status
        trace = 0;
        if ($value$plusargs("trace=%s", trace_name)) begin
            trace = $fopen(trace_name, "w");
            if (trace == 0) $fatal(1, "cannot open the trace %s", trace_name);
            $fwrite(trace, "# time_us state freq_code rotator_code\n");
        end

        done = 0;
        jump_seen = 0;
        while (!done) begin
            #(POLL_PS);
            apb_read(STATUS, status);
            if (trace != 0 && (locked_ps < 0.0 || $realtime < locked_ps + TRACE_AFTER_LOCK_PS)) begin
                apb_read(CDR, rotation);
                $fwrite(trace, "%.3f %0d %0d %0d\n", ($realtime - released_ps) / 1.0e6, status[3:0], {band, fine},
                        rotation[5:0]);
            end
            if (locked_ps < 0.0 && status[3:0] == LOCKED) begin
                now_bit = bits_sent;
                locked_ps = $realtime;
                apb_read(ERRORS, errors_at_lock);
                if (sj_after >= 0) sj_from_bit = now_bit + sj_after;
                if (jump_after >= 0) jump_from_bit = now_bit + jump_after;
                if (record_after >= 0) begin
                    record_from_ps = $realtime + UI_PS * record_after;
                    record_to_ps = 1.0e300;
                end
            end
            if (jump_after >= 0 && locked_ps >= 0.0 && !jump_seen && $realtime >= locked_ps + UI_PS * jump_after) begin
                apb_read(ERRORS, errors_at_jump);
                jump_seen = 1;
            end
            if (status[3:0] == FAIL) done = 1;
            if (locked_ps >= 0.0 && $realtime >= locked_ps + after_ps) done = 1;
            if ($realtime >= limit_ps) done = 1;
        end

        apb_read(STATUS, status);
        apb_read(FREQ, frequency);
        apb_read(LOCK_COUNT, counts);
        apb_read(CDR, rotation);
        apb_read(TRIM_DATA, trim_data);
        apb_read(TRIM_EDGE, trim_edge);
        apb_read(ERRORS, errors_now);
        apb_read(TRAIN_TIME, cycles);

        $display("state = %0d", status[3:0]);
        $display("cause = %0d", status[6:4]);
        $display("locked = %0d", status[8]);
        $display("failed = %0d", status[9]);
        $display("cdr_locked = %0d", status[10]);
        $display("prbs_lock = %0d", status[11]);
        $display("cal_fail = %0d", status[23:16]);
        // the sequencer counts ref125 cycles from reset to LOCKED; the poll sees LOCKED up to one poll later
        $display("train_us = %.3f", locked_ps < 0.0 ? -1.0 : real'(cycles[15:0]) * 4.0 * REF_PERIOD_PS / 1.0e6);
        $display("train_polled_us = %.3f", locked_ps < 0.0 ? -1.0 : (locked_ps - released_ps) / 1.0e6);
        $display("freq_code = %0d", frequency[5:0]);
        $display("pick_count = %0d", frequency[27:16]);
        $display("count_zero = %0d", counts[11:0]);
        $display("count_four = %0d", counts[27:16]);
        $display("rotator_code = %0d", rotation[5:0]);
        for (int field = 0; field < 4; field++) begin
            $display("trim%0d = %0d", field, signed_trim(trim_data[6 * field +: 6]));
            $display("trim%0d = %0d", field + 4, signed_trim(trim_edge[6 * field +: 6]));
        end
        $display("errors_after_lock = %0d", locked_ps < 0.0 ? -1 : longint'(errors_now - errors_at_lock));
        $display("clk125_max_mhz = %.3f", 1.0e6 / lane.division.shortest_clk125_ps);
        $display("model_time_us = %.3f", $realtime / 1.0e6);
        if (sj_after >= 0) $display("sj_from_bit = %0d", sj_from_bit);
        if (jump_after >= 0) $display("jump_from_bit = %0d", jump_from_bit);
        if (jump_seen) $display("errors_before_jump = %0d", longint'(errors_at_jump - errors_at_lock));
        if (trace != 0) $fclose(trace);
        $finish;
    end

endmodule
