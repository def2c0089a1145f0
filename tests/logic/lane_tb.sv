`timescale 1ps / 1fs

module lane_tb;
    import lane_model_pkg::*;

    localparam logic [7:0] CTRL = 8'h00;
    localparam logic [31:0] CTRL_RESET = 32'h0;
    localparam logic [7:0] OVERRIDE = 8'h04;
    localparam logic [7:0] STATUS = 8'h08;
    localparam logic [7:0] FREQ = 8'h0C;
    localparam logic [7:0] LOCK_COUNT = 8'h10;
    localparam logic [7:0] CDR = 8'h14;
    localparam logic [7:0] TRIM_DATA = 8'h18;
    localparam logic [7:0] TRIM_EDGE = 8'h1C;
    localparam logic [7:0] ERRORS = 8'h20;
    localparam logic [7:0] TRAIN_TIME = 8'h24;
    localparam logic [7:0] CDR_GAIN = 8'h28;
    localparam logic [31:0] CDR_GAIN_RESET = 32'h2009;
    localparam logic [7:0] TURN_COUNT = 8'h2C;

    localparam logic [3:0] IDLE = 4'd0;
    localparam logic [3:0] PICK = 4'd1;
    localparam logic [3:0] INJECT = 4'd2;
    localparam logic [3:0] CHECK_ZERO = 4'd3;
    localparam logic [3:0] SETTLE_FOUR = 4'd4;
    localparam logic [3:0] CHECK_FOUR = 4'd5;
    localparam logic [3:0] CAL_SETTLE = 4'd6;
    localparam logic [3:0] CAL = 4'd7;
    localparam logic [3:0] CAL_RESULT = 4'd8;
    localparam logic [3:0] CDR_RUN = 4'd9;
    localparam logic [3:0] PRBS = 4'd10;
    localparam logic [3:0] LOCKED = 4'd11;
    localparam logic [3:0] FAIL = 4'd12;
    localparam logic [3:0] CHECK_TURN = 4'd13;
    localparam logic [3:0] TRACK_COUNT = 4'd14;

    localparam logic [2:0] CAUSE_NONE = 3'd0;
    localparam logic [2:0] CAUSE_BAND = 3'd1;
    localparam logic [2:0] CAUSE_LOCK = 3'd2;
    localparam logic [2:0] CAUSE_OFFSET = 3'd3;
    localparam logic [2:0] CAUSE_CDR = 3'd4;
    localparam logic [2:0] CAUSE_PRBS = 3'd5;

    // freq_pick's window states
    localparam int WINDOW_SETTLE = 1;
    localparam int WINDOW_READ = 4;

    // limits of the checks, in us of model time
    localparam real TRAINING_LIMIT_US = 200.0;
    localparam real WAIT_LIMIT_US = 100.0;
    localparam real DEAD_US = 4.0;

    // training states in order, IDLE left out, and limits in ref125 cycles
    localparam string TRAINING_ORDER = " 1 14 2 3 4 5 13 6 7 8 9 10 11";
    localparam int CHECK_TIMEOUT = 1500;
    localparam int CAL_TIMEOUT = 1250;
    localparam int CDR_TIMEOUT = 7500;
    localparam int CHECK_CYCLES = 1024;
    localparam int TRIM_LIMIT = 31;

    localparam real PCLK_PS = 10000.0;
    localparam real REF125_PS = 4.0 * REF_PERIOD_PS;
    localparam real CLK125_PS = REF125_PS;

    logic        rst_n = 1'b0;
    logic        pclk = 1'b0;
    logic        presetn = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;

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
    logic [15:0] rx_data;
    logic [15:0] rx_edge;
    logic        rx_valid;

    lane_model lane (
        .band(band), .fine(fine), .inj(inj), .trim(trim), .cal(cal),
        .temperature_c(temperature_c), .data_word(data_word), .edge_word(edge_word), .clk250(clk250),
        .clk125(clk125), .ref125(ref125), .clktrack(clktrack)
    );

    // the ring's own table temperature unless a case moves it
    initial temperature_c = number_of("ring_table_c");

    lane_ctrl dut (.*);

    // pclk, whose low phase a restart may stretch once to place its write on a chosen instant
    real pclk_stretch_ps = 0.0;

    initial forever begin
        #(PCLK_PS / 2) pclk = 1'b1;
        #(PCLK_PS / 2) pclk = 1'b0;
        if (pclk_stretch_ps > 0.0) begin
            #(pclk_stretch_ps);
            pclk_stretch_ps = 0.0;
        end
    end

    string case_name;
    int    checks = 0;
    int    failed = 0;

    function automatic real now_us();
        return $realtime / 1.0e6;
    endfunction

    task automatic check(string name, bit ok, string detail);
        checks++;
        if (!ok) failed++;
        $display("check %s %s %s %s", case_name, name, ok ? "pass" : "FAIL", detail);
    endtask

    // apb
    `include "apb_tasks.svh"

    // monitors of the counts (DR20, DR23) and of the sequence, each training on its own
    int    pick_injected = 0;
    int    check_windows = 0;
    int    check_quiet = 0;
    bit    window_last = 1'b0;
    real   ref125_edge_ps_before = 0.0;
    bit    prbs_lock_seen = 1'b0;
    bit    valid_seen = 1'b0;
    real   start_us = 0.0;
    real   end_us = -1.0;
    logic [3:0] state_last = '0;

    int    training = 0;
    string pick_trail [64];
    int    pick_windows [64];
    int    pick_answer [64];
    int    pick_counted [64];

    // the state bus of each training, IDLE left out, with the edge that entered each state
    string state_trail [64];
    real   state_edge_ps [64][16];

    // clk125 edges that the counter takes, as two clk125 flops behind the ref125 window give them
    bit    window_first = 1'b0;
    bit    window_second = 1'b0;
    int    clk125_counted = 0;
    int    window_base = 0;
    real   window_open_ps = 0.0;
    int    window_owner = -1;
    int    counted [64][16];
    int    window_cycles [64][16];

    int    restarts_seen = 0;
    logic [3:0]  landed_state;
    real   landed_ps;
    bit    landed_window;
    logic [11:0] landed_cycles;

    function automatic void new_training();
        training++;
        pick_trail[training] = "";
        pick_windows[training] = 0;
        pick_answer[training] = -1;
        pick_counted[training] = -1;
        state_trail[training] = "";
        window_owner = -1;
        for (int state = 0; state < 16; state++) begin
            state_edge_ps[training][state] = -1.0;
            counted[training][state] = -1;
            window_cycles[training][state] = -1;
        end
    endfunction

    always @(posedge clk125) begin
        if (window_second) clk125_counted++;
        window_second = window_first;
        window_first = dut.pick.window;
    end

    // values read at the edge are those before it
    always @(posedge ref125) begin
        if (window_owner >= 0) counted[training][window_owner] = clk125_counted - window_base;
        if (dut.pick.window && !window_last) begin
            window_owner = int'(dut.sequencer.state);
            window_base = clk125_counted;
            window_open_ps = $realtime;
            if (dut.sequencer.state == PICK) begin
                pick_trail[training] = {pick_trail[training], $sformatf(" %0d", {band, fine})};
                pick_windows[training]++;
            end else if (dut.sequencer.state == CHECK_ZERO || dut.sequencer.state == CHECK_FOUR
                         || dut.sequencer.state == CHECK_TURN)
                check_windows++;
        end
        if (!dut.pick.window && window_last && window_owner >= 0)
            window_cycles[training][window_owner] = int'(($realtime - window_open_ps) / REF125_PS);
        window_last = dut.pick.window;
        if (dut.sequencer.state == PICK && dut.pick_done) begin
            pick_answer[training] = {band, fine};
            pick_counted[training] = counted[training][PICK];
        end
        if (dut.sequencer.state != state_last) begin
            state_edge_ps[training][dut.sequencer.state] = ref125_edge_ps_before;
            if (dut.sequencer.state != IDLE)
                state_trail[training] = {state_trail[training], $sformatf(" %0d", dut.sequencer.state)};
            $display("state %0d at %.3f us", dut.sequencer.state, now_us() - start_us);
            state_last = dut.sequencer.state;
        end
        ref125_edge_ps_before = $realtime;
        if (dut.restart) begin
            restarts_seen++;
            landed_state = dut.sequencer.state;
            landed_ps = $realtime;
            landed_window = dut.pick.window;
            landed_cycles = dut.pick.cycles;
            new_training();
        end
    end

    // tracker: the tracking ring's edges as two clktrack flops behind the tracker's window give them
    localparam int TRACK_WINDOW = 1024;
    // a window, its settling and flush, in ref125 cycles
    localparam int TRACK_SPAN = 16 + TRACK_WINDOW + 32;
    localparam logic [7:0] TRACK = 8'h30;
    localparam logic [7:0] TRACK_STATUS = 8'h34;
    localparam logic [7:0] TRACK_TRAIN = 8'h38;
    // freq_track's window states
    localparam int TRACK_READ = 4;
    localparam int TRACK_DECIDE = 5;
    // the architecture's bound on the residual, 0.75 of a 1.25 % step
    localparam real RESIDUAL_BOUND_PCT = 0.94;

    bit    track_first = 1'b0;
    bit    track_second = 1'b0;
    int    track_counted = 0;
    int    track_base = 0;
    bit    track_window_last = 1'b0;
    int    track_train_counted [64];
    int    track_windows_misaligned = 0;

    // windows in traffic: the bench's own estimate of each, and what the tracker made of it
    int    track_limit = 8;
    int    track_shift = 0;
    bit    track_due = 1'b0;
    int    track_expected = 0;
    int    track_decided = 0;
    int    estimates_wrong = 0;
    string estimate_first_wrong = "";
    int    decisions_wrong = 0;
    string decision_first_wrong = "";
    int    estimate_largest = 0;
    int    step_wanted = 0;
    logic [5:0] code_at_decision;

    always @(posedge clktrack) begin
        if (track_second) track_counted++;
        track_second = track_first;
        track_first = dut.tracker.window;
    end

    function automatic int track_reference();
        return track_train_counted[training] - counted[training][TRACK_COUNT] + TRACK_WINDOW;
    endfunction

    // values read at the edge are those before it
    always @(posedge ref125) begin
        if (dut.sequencer.state == TRACK_COUNT && dut.tracker.window != dut.pick.window)
            track_windows_misaligned++;
        if (dut.tracker.window && !track_window_last) track_base = track_counted;
        track_window_last = dut.tracker.window;
        if (track_due) begin
            track_due = 1'b0;
            track_decided++;
            if (int'(dut.tracker.estimate) != track_expected) begin
                if (estimates_wrong == 0)
                    estimate_first_wrong = $sformatf("%0d against %0d at %.3f us", dut.tracker.estimate,
                                                     track_expected, now_us());
                estimates_wrong++;
            end
            if (magnitude(track_expected) > magnitude(estimate_largest)) estimate_largest = track_expected;
            if (int'(dut.tracker.code) - int'(code_at_decision) != step_wanted) begin
                if (decisions_wrong == 0)
                    decision_first_wrong = $sformatf("code %0d to %0d with %0d counts at %.3f us", code_at_decision,
                                                     dut.tracker.code, track_expected, now_us());
                decisions_wrong++;
            end
        end
        if (int'(dut.tracker.state) == TRACK_READ && dut.tracker.training)
            track_train_counted[training] = track_counted - track_base;
        if (int'(dut.tracker.state) == TRACK_READ && !dut.tracker.training)
            track_expected = track_counted - track_base - track_reference();
        if (int'(dut.tracker.state) == TRACK_DECIDE) begin
            track_due = 1'b1;
            code_at_decision = dut.tracker.code;
            step_wanted = track_expected > track_limit && dut.tracker.code != 6'd0 ? -1
                        : track_expected < -track_limit && dut.tracker.code != 6'd63 ? 1 : 0;
        end
    end

    // every clk125 edge in tracking: the ring's code and the rotator, as the model takes them, against the
    // cdr's phase update that the bench works out from the filter's registers before the edge
    bit    track_watch = 1'b0;
    int    watched_edges = 0;
    int    frequency_steps = 0;
    int    steps_wrong = 0;
    int    phase_wrong = 0;
    string phase_first_wrong = "";
    int    rotator_wrong = 0;
    int    unlocked_edges = 0;
    real   step_last_ps = -1.0;
    real   step_spacing_ps = 1.0e12;
    real   residual_largest_pct = 0.0;
    logic [5:0]  code_last;
    logic [15:0] phase_last;
    logic [15:0] normal_next;
    bit          update_last;

    real table_mhz [64];
    real drift_per_c;
    real table_c;

    initial begin
        real_list list;
        list = list_of("ring_free_mhz", 64);
        for (int code = 0; code < 64; code++) table_mhz[code] = list[code];
        drift_per_c = number_of("ring_drift_pct_per_c") / 100.0;
        table_c = number_of("ring_table_c");
    end

    function automatic real residual_pct(int code, real celsius);
        return 100.0 * (table_mhz[code] * (1.0 + drift_per_c * (celsius - table_c)) / 500.0 - 1.0);
    endfunction

    // the code whose ring runs nearest the reference at a temperature
    function automatic int nearest_code(real celsius);
        int best = 0;
        for (int code = 1; code < 64; code++)
            if (magnitude(residual_pct(code, celsius)) < magnitude(residual_pct(best, celsius))) best = code;
        return best;
    endfunction

    function automatic logic [15:0] update_of(bit update, bit up, bit down, logic signed [9:0] integral,
                                              logic [5:0] proportional);
        logic [15:0] step = 16'(proportional) << 5;
        if (!update) return '0;
        return 16'(integral) + (up ? step : down ? -step : 16'd0);
    endfunction

    always @(posedge clk125) begin
        #1;
        if (track_watch) begin
            logic [5:0] code_now;
            logic [15:0] phase_now;
            logic [15:0] wanted;
            int moved;
            code_now = {band, fine};
            phase_now = dut.loop_filter.phase;
            wanted = normal_next;
            moved = int'(code_now) - int'(code_last);
            watched_edges++;
            if (code_now != code_last) begin
                frequency_steps++;
                if (moved != 1 && moved != -1) steps_wrong++;
                wanted = wanted + (moved > 0 ? 16'(track_shift) : -16'(track_shift));
                if (step_last_ps >= 0.0 && $realtime - step_last_ps < step_spacing_ps)
                    step_spacing_ps = $realtime - step_last_ps;
                step_last_ps = $realtime;
            end
            if (phase_now - phase_last != wanted) begin
                if (phase_wrong == 0)
                    phase_first_wrong = $sformatf("phase moved %0d, %0d wanted, at %.3f us%s",
                                                  $signed(phase_now - phase_last), $signed(wanted), now_us(),
                                                  code_now != code_last ? " on a step" : "");
                phase_wrong++;
            end
            if (lane.clocks.rotator_code != int'(phase_now[15:10])) rotator_wrong++;
            if (!lane.clocks.locked || !dut.locked) unlocked_edges++;
            if (magnitude(residual_pct(int'(code_now), temperature_c)) > residual_largest_pct)
                residual_largest_pct = magnitude(residual_pct(int'(code_now), temperature_c));
        end
        code_last = {band, fine};
        phase_last = dut.loop_filter.phase;
        normal_next = update_of(dut.loop_filter.update, dut.loop_filter.vote_up, dut.loop_filter.vote_down,
                                dut.loop_filter.integral, dut.loop_filter.proportional);
    end

    // data words that the data side took from the ninth word after cal fell, and those that were not zero
    int data_words_seen = 0;
    int data_words_live = 0;
    int words_since_cal = 0;

    always @(posedge clk125)
        if (!dut.data_rst_n || cal) words_since_cal = 0;
        else if (words_since_cal < 8) words_since_cal++;
        else begin
            data_words_seen++;
            if (dut.data != '0) data_words_live++;
        end

    // the clk125 side of the count is the one that must see no injection
    always @(posedge clk125) begin
        if (dut.pick.window_seen || dut.pick.window) begin
            if ((dut.sequencer.state == PICK || dut.sequencer.state == TRACK_COUNT) && inj != '0) pick_injected++;
            if ((dut.sequencer.state == CHECK_ZERO || dut.sequencer.state == CHECK_FOUR
                 || dut.sequencer.state == CHECK_TURN) && inj == '0)
                check_quiet++;
        end
        if (dut.prbs_lock) prbs_lock_seen = 1'b1;
        if (rx_valid) valid_seen = 1'b1;
    end

    // crossings (DR25): a level from another domain may change only on its receiver's clock edge,
    // after its synchroniser, or while its receiver is held in reset
    real   clk125_edge_ps = -1.0;
    real   ref125_edge_ps = -1.0;
    int    clk125_crossing_faults = 0;
    int    ref125_crossing_faults = 0;
    string clk125_crossing_first = "";
    string ref125_crossing_first = "";
    real   count_change_ps = -1.0e9;

    always @(posedge clk125) clk125_edge_ps = $realtime;

    real clk125_times [64];
    int  clk125_edges = 0;

    always @(posedge clk125) begin
        clk125_times[clk125_edges % 64] = $realtime;
        clk125_edges++;
    end

    function automatic real clk125_period();
        return (clk125_times[(clk125_edges - 1) % 64] - clk125_times[clk125_edges % 64]) / 63.0;
    endfunction

    always @(posedge ref125) ref125_edge_ps = $realtime;

    function automatic void clk125_input(string name, bit in_reset);
        if (in_reset || $realtime == clk125_edge_ps) return;
        if (clk125_crossing_faults == 0)
            clk125_crossing_first = $sformatf("%s at %.3f us, %.1f ps after clk125", name, now_us(),
                                              $realtime - clk125_edge_ps);
        clk125_crossing_faults++;
    endfunction

    function automatic void ref125_input(string name, bit in_reset);
        if (in_reset || $realtime == ref125_edge_ps) return;
        if (ref125_crossing_faults == 0)
            ref125_crossing_first = $sformatf("%s at %.3f us, %.1f ps after ref125", name, now_us(),
                                              $realtime - ref125_edge_ps);
        ref125_crossing_faults++;
    endfunction

    always @(dut.calibration.start) clk125_input("offset_cal start", !dut.data_rst_n);
    always @(dut.loop_filter.run) clk125_input("cdr_filter run", !dut.data_rst_n);
    always @(dut.loop_filter.slow) clk125_input("cdr_filter slow", !dut.clk125_rst_n);
    always @(dut.loop_filter.proportional or dut.loop_filter.slew_step or dut.loop_filter.slew_run)
        clk125_input("cdr_filter gains", !dut.clk125_rst_n);
    always @(dut.error_check.order31) clk125_input("prbs_check order31", !dut.clk125_rst_n);
    always @(dut.generator.order31) clk125_input("prbs_gen order31", !dut.clk125_rst_n);
    always @(dut.pattern) clk125_input("pattern select", !dut.clk125_rst_n);
    always @(dut.valid_seen) clk125_input("rx_valid source", !dut.data_rst_n);
    always @(dut.pick.window_seen) clk125_input("counter window", !dut.clk125_rst_n);

    always @(dut.sequencer.offset_done_seen) ref125_input("offset_done", !dut.ref_rst_n);
    always @(dut.sequencer.cal_fail_seen) ref125_input("cal_fail", !dut.ref_rst_n);
    always @(dut.sequencer.cdr_locked_seen) ref125_input("cdr_locked", !dut.ref_rst_n);
    always @(dut.sequencer.prbs_lock_seen) ref125_input("prbs_lock", !dut.ref_rst_n);
    always @(dut.restart) ref125_input("restart", !dut.ref_rst_n);
    always @(dut.override_enable or dut.override_code) ref125_input("override", !dut.ref_rst_n);

    // the clk125 counter is read on ref125 only while it has stood still for a whole ref125 cycle
    always @(dut.pick.clock_count) count_change_ps = $realtime;

    always @(posedge ref125)
        if (dut.ref_rst_n && ((int'(dut.pick.window_state) == WINDOW_SETTLE && dut.pick.cycles == 12'd15)
                              || int'(dut.pick.window_state) == WINDOW_READ)
            && $realtime - count_change_ps < REF125_PS) begin
            if (ref125_crossing_faults == 0)
                ref125_crossing_first = $sformatf("clk125 counter read %.1f ps after it moved, at %.3f us",
                                                  $realtime - count_change_ps, now_us());
            ref125_crossing_faults++;
        end

    // rx_valid only while the sequencer is LOCKED (DR28)
    int  valid_outside_locked = 0;
    real valid_outside_us = -1.0;

    always @(posedge clk125 or posedge rx_valid)
        if (rx_valid && dut.sequencer.state != LOCKED) begin
            if (valid_outside_locked == 0) valid_outside_us = now_us();
            valid_outside_locked++;
        end

    // override hand-over (DR29): inj holds either the CDR's code or the override's
    bit          override_watch = 1'b0;
    int          override_target = 0;
    int          override_wrong = 0;
    logic [31:0] override_first_wrong = '0;

    always @(inj)
        if (override_watch && inj != expected_inj(override_target) && inj != expected_inj(int'(dut.rotator_code))) begin
            if (override_wrong == 0) override_first_wrong = inj;
            override_wrong++;
        end

    // optional trace of the data side, one line a word
    int trace = 0;

    initial begin
        string path;
        if ($value$plusargs("trace=%s", path)) trace = $fopen(path, "w");
    end

    always @(posedge clk125)
        if (trace != 0 && dut.data_run)
            $fwrite(trace, "%.3f %0d %0d %0d %h %h %0d\n", now_us(), dut.sequencer.state, dut.rotator_code,
                    dut.integral, dut.data, dut.edges, dut.prbs_lock);

    // rotator mapping as the architecture gives it, written out here on its own
    function automatic logic [31:0] expected_inj(int code);
        logic [31:0] bits = '0;
        int node = code / 8;
        int moved = code % 8;
        bits[4 * node +: 4] = 4'(8 - moved);
        bits[4 * ((node + 1) % 8) +: 4] = 4'(moved);
        return bits;
    endfunction

    function automatic bit one_step(logic [31:0] earlier, logic [31:0] later, int direction);
        int lost = -1;
        int gained = -1;
        int changes = 0;
        for (int node = 0; node < 8; node++) begin
            int change = int'(later[4 * node +: 4]) - int'(earlier[4 * node +: 4]);
            if (change == -1) lost = node;
            else if (change == 1) gained = node;
            if (change != 0) changes++;
        end
        return changes == 2 && lost >= 0 && gained == (lost + direction + 8) % 8;
    endfunction

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic int trim_value(logic [47:0] fields, int k);
        logic [5:0] field = fields[6 * k +: 6];
        return field[5] ? -int'(field[4:0]) : int'(field[4:0]);
    endfunction

    // a search that never saw its slicer turn over ends at the largest magnitude
    function automatic logic [7:0] trims_at_limit(logic [47:0] fields);
        logic [7:0] bits = '0;
        for (int k = 0; k < 8; k++) bits[k] = fields[6 * k +: 5] == 5'(TRIM_LIMIT);
        return bits;
    endfunction

    // the states of training in order up to `last`, then FAIL unless `last` is LOCKED
    function automatic string trail_to(logic [3:0] last);
        string trail = "";
        int position = 0;
        string states [13] = '{" 1", " 14", " 2", " 3", " 4", " 5", " 13", " 6", " 7", " 8", " 9", " 10", " 11"};
        string wanted = $sformatf(" %0d", last);
        while (position < 13) begin
            trail = {trail, states[position]};
            if (states[position] == wanted) break;
            position++;
        end
        return last == LOCKED ? trail : {trail, " 12"};
    endfunction

    // the cause that the state left for FAIL stands for
    function automatic logic [2:0] cause_after(logic [3:0] left);
        case (left)
            PICK, TRACK_COUNT: return CAUSE_BAND;
            CHECK_ZERO, CHECK_FOUR, CHECK_TURN: return CAUSE_LOCK;
            CAL, CAL_RESULT: return CAUSE_OFFSET;
            CDR_RUN: return CAUSE_CDR;
            PRBS: return CAUSE_PRBS;
            default: return CAUSE_NONE;
        endcase
    endfunction

    // the state before the last of a trail
    function automatic logic [3:0] state_left(string trail);
        int last = -1;
        int previous = -1;
        int value = 0;
        bit in_number = 1'b0;
        for (int i = 0; i <= trail.len(); i++) begin
            if (i < trail.len() && trail[i] >= "0" && trail[i] <= "9") begin
                value = (in_number ? value * 10 : 0) + int'(trail[i] - "0");
                in_number = 1'b1;
            end else if (in_number) begin
                previous = last;
                last = value;
                in_number = 1'b0;
            end
        end
        return previous < 0 ? IDLE : 4'(previous);
    endfunction

    function automatic int cycles_between(real from_ps, real to_ps);
        return int'((to_ps - from_ps) / REF125_PS);
    endfunction

    // a training that ended in FAIL: the states it passed, the cause they stand for, the cycles in the last
    task automatic expect_fail(logic [3:0] last, logic [2:0] cause_wanted, string cause_name, string time_name,
                               int cycles_wanted);
        logic [31:0] status;
        string trail = state_trail[training];
        real entry_ps = state_edge_ps[training][last];
        real fail_ps = state_edge_ps[training][FAIL];
        int cycles = cycles_between(entry_ps, fail_ps);
        apb_read(STATUS, status);
        check("failed", dut.failed && status[3:0] == FAIL && status[9] && !status[8] && trail == trail_to(last),
              $sformatf("state %0d, states seen%s", status[3:0], trail));
        check($sformatf("cause_%s", cause_name), status[6:4] == cause_wanted && cause_after(state_left(trail)) == cause_wanted,
              $sformatf("cause %0d, FAIL entered from state %0d", status[6:4], state_left(trail)));
        if (time_name != "")
            check(time_name, entry_ps >= 0.0 && fail_ps > entry_ps && cycles == cycles_wanted,
                  $sformatf("%0d ref125 cycles in state %0d, %0d wanted", cycles, last, cycles_wanted));
        check("never_valid", !valid_seen && !rx_valid, "");
    endtask

    // training
    task automatic train(logic [31:0] control, real limit_us);
        int setting;
        if ($value$plusargs("cdr_slow=%d", setting)) control[2] = setting != 0;
        rst_n = 1'b0;
        presetn = 1'b0;
        training = -1;
        new_training();
        #100000;
        presetn = 1'b1;
        repeat (4) @(posedge pclk);
        apb_write(CTRL, control);
        if ($value$plusargs("cdr_gain=%h", setting)) apb_write(CDR_GAIN, 32'(setting));
        repeat (4) @(posedge pclk);
        rst_n = 1'b1;
        start_us = now_us();
        wait_end(limit_us);
    endtask

    task automatic wait_end(real limit_us);
        end_us = -1.0;
        while (!dut.locked && !dut.failed && now_us() - start_us < limit_us)
            #1000;
        if (dut.locked || dut.failed) end_us = now_us();
    endtask

    task automatic expect_locked(real limit_us);
        logic [31:0] status;
        logic [31:0] counts;
        logic [31:0] turn;
        logic [31:0] time_register;
        string trail = state_trail[training];
        real locked_ps = state_edge_ps[training][LOCKED];
        real pick_ps = state_edge_ps[training][PICK];
        int cycles = cycles_between(pick_ps, locked_ps) + 1;
        int zero = counted[training][CHECK_ZERO];
        int four = counted[training][CHECK_FOUR];
        int turning = counted[training][CHECK_TURN];
        int gain = turning - zero;
        #2000000;
        apb_read(STATUS, status);
        apb_read(LOCK_COUNT, counts);
        apb_read(TRAIN_TIME, time_register);
        apb_read(TURN_COUNT, turn);
        check("locked", dut.locked && status[3:0] == LOCKED && status[8] && trail == TRAINING_ORDER,
              $sformatf("state %0d, states seen%s", status[3:0], trail));
        check("cause_none", status[6:4] == CAUSE_NONE && trail == TRAINING_ORDER,
              $sformatf("cause %0d, states seen%s", status[6:4], trail));
        check("within_limit", locked_ps >= 0.0 && locked_ps / 1.0e6 - start_us <= limit_us,
              $sformatf("%.2f us", locked_ps / 1.0e6 - start_us));
        check("time_register", pick_ps >= 0.0 && time_register[15:0] == 16'(cycles),
              $sformatf("%0d cycles, %0d from PICK to LOCKED on the state bus", time_register[15:0], cycles));
        check("no_cal_fail", status[23:16] == '0 && trims_at_limit(trim) == '0,
              $sformatf("%b, trims at the limit %b", status[23:16], trims_at_limit(trim)));
        check("lock_counts", int'(counts[11:0]) == zero && int'(counts[27:16]) == four
              && window_cycles[training][CHECK_ZERO] == CHECK_CYCLES && window_cycles[training][CHECK_FOUR] == CHECK_CYCLES
              && zero >= 1022 && zero <= 1026 && four >= 1022 && four <= 1026,
              $sformatf("%0d %0d, edges counted %0d %0d in %0d and %0d cycles", counts[11:0], counts[27:16], zero, four,
                        window_cycles[training][CHECK_ZERO], window_cycles[training][CHECK_FOUR]));
        // a higher code moves every phase earlier, so a ring that follows the turning code gains edges
        check("lock_turn", int'(turn[11:0]) == turning && window_cycles[training][CHECK_TURN] == CHECK_CYCLES
              && gain >= 3 && gain <= 5,
              $sformatf("%0d while turning, edges counted %0d, %0d more than at code 0", turn[11:0], turning, gain));
        $display("train_us = %.3f", locked_ps / 1.0e6 - start_us);
        $display("turn_gain = %0d", gain);
    endtask

    // the pick against surotor/freqpick.py on the case's ring table, as the bench passes it
    task automatic expect_pick(int index);
        int code;
        int windows;
        if (!$value$plusargs("pick_code=%d", code)) $fatal(1, "no +pick_code");
        if (!$value$plusargs("pick_windows=%d", windows)) $fatal(1, "no +pick_windows");
        check("pick_routine", pick_answer[index] == code && pick_windows[index] == windows,
              $sformatf("code %0d in %0d counts (%s), the routine's %0d in %0d", pick_answer[index],
                        pick_windows[index], pick_trail[index], code, windows));
    endtask

    task automatic expect_counts_clean(int check_counts);
        check("pick_inj_zero", pick_windows[training] >= 6 && pick_windows[training] <= 7 && pick_injected == 0,
              $sformatf("%0d windows, %0d clk125 cycles injected", pick_windows[training], pick_injected));
        check("lock_check_injected", check_windows == check_counts && check_quiet == 0,
              $sformatf("%0d windows, %0d clk125 cycles without injection", check_windows, check_quiet));
    endtask

    // held for hold_us, with the ring's rotator code read by the model every half microsecond
    task automatic expect_error_free(real hold_us, bit tracking);
        logic [31:0] errors_before;
        logic [31:0] errors_after;
        logic [31:0] status;
        logic [31:0] rotation;
        real ppm;
        real drift;
        real wanted;
        int integral;
        int slow;
        real updates;
        int turned = 0;
        int first_code;
        int last_code;
        apb_read(ERRORS, errors_before);
        first_code = lane.clocks.rotator_code;
        last_code = first_code;
        for (int step = 0; step < int'(hold_us * 2.0); step++) begin
            int change;
            #500000;
            change = lane.clocks.rotator_code - last_code;
            turned += change > 32 ? change - 64 : change < -32 ? change + 64 : change;
            last_code = lane.clocks.rotator_code;
        end
        apb_read(CDR, rotation);
        apb_read(ERRORS, errors_after);
        apb_read(STATUS, status);
        check("error_free", errors_after == 0, $sformatf("%0d errors, %0d before the hold", errors_after, errors_before));
        check("prbs_lock_held", status[11] && dut.prbs_lock, $sformatf("%b", status[11]));
        check("rx_valid", rx_valid, $sformatf("%b", rx_valid));
        if (!tracking) return;

        // the transmitter's offset in UI/us, 16 LSB a UI, and the integral that carries it at one update a cycle
        ppm = real_plusarg("tx_ppm", 0.0);
        wanted = ppm * 1.0e-6 * 2000.0 * 16.0;
        updates = $value$plusargs("cdr_slow=%d", slow) && slow != 0 ? 62.5 : 125.0;
        drift = turned / hold_us;
        integral = int'(signed'(rotation[25:16]));
        check("cdr_follows_transmitter", first_code >= 0 && magnitude(drift - wanted) <= 0.1 * magnitude(wanted) + 0.2
              && magnitude(integral - wanted * 1024.0 / updates) <= 0.3 * magnitude(wanted) * 1024.0 / updates + 2.0,
              $sformatf("code %.2f LSB/us against %.2f, integral %0d against %.1f", drift, wanted, integral,
                        wanted * 1024.0 / updates));
    endtask

    task automatic expect_crossings();
        check("clk125_inputs_on_clk125_edges", clk125_crossing_faults == 0,
              $sformatf("%0d changes off a clk125 edge%s", clk125_crossing_faults,
                        clk125_crossing_faults == 0 ? "" : {", the first ", clk125_crossing_first}));
        check("ref125_inputs_on_ref125_edges", ref125_crossing_faults == 0,
              $sformatf("%0d changes off a ref125 edge%s", ref125_crossing_faults,
                        ref125_crossing_faults == 0 ? "" : {", the first ", ref125_crossing_first}));
        check("rx_valid_only_locked", valid_outside_locked == 0,
              $sformatf("%0d clk125 cycles valid outside LOCKED%s", valid_outside_locked,
                        valid_outside_locked == 0 ? "" : $sformatf(", the first at %.3f us", valid_outside_us)));
    endtask

    // cases
    task automatic normal_case(logic [31:0] control);
        logic [31:0] gain;
        int setting;
        train(control, 250.0);
        expect_locked(TRAINING_LIMIT_US);
        apb_read(CDR_GAIN, gain);
        if (!$value$plusargs("cdr_gain=%h", setting)) setting = CDR_GAIN_RESET;
        check("cdr_gain", gain == 32'(setting), $sformatf("%h", gain));
        expect_pick(0);
        expect_counts_clean(3);
        expect_training_counts();
        expect_error_free(20.0, 1'b1);
    endtask

    task automatic calibration_fail_case();
        int slicer;
        logic [31:0] status;
        if (!$value$plusargs("bad_slicer=%d", slicer)) $fatal(1, "no +bad_slicer");
        train(CTRL_RESET, 250.0);
        #2000000;
        // cal_fail is read after the two cycles that CAL_RESULT waits
        expect_fail(CAL_RESULT, CAUSE_OFFSET, "offset", "failed_in_calibration", 3);
        apb_read(STATUS, status);
        check("cal_fail_slicer", status[23:16] == 8'(1 << slicer) && trims_at_limit(trim) == 8'(1 << slicer),
              $sformatf("%b, trims at the limit %b", status[23:16], trims_at_limit(trim)));
        expect_pick(0);
        expect_counts_clean(3);
    endtask

    task automatic calibration_sending_case();
        real step_mv;
        real frontend_mv;
        real offset_mv;
        real wanted;
        logic [31:0] data_fields;
        logic [31:0] edge_fields;
        logic [47:0] fields;
        int worst = 0;
        real worst_error = 0.0;
        if (!$value$plusargs("trim_step_mv=%f", step_mv)) $fatal(1, "no +trim_step_mv");
        if (!$value$plusargs("frontend_offset_mv=%f", frontend_mv)) $fatal(1, "no +frontend_offset_mv");
        normal_case(CTRL_RESET);
        apb_read(TRIM_DATA, data_fields);
        apb_read(TRIM_EDGE, edge_fields);
        fields = {edge_fields[23:0], data_fields[23:0]};
        check("trim_register", fields == trim, $sformatf("%h", fields));
        for (int k = 0; k < 8; k++) begin
            if (!$value$plusargs($sformatf("slicer_offset%0d=%%f", k), offset_mv)) $fatal(1, "no +slicer_offset%0d", k);
            wanted = (frontend_mv - offset_mv) / step_mv;
            if (magnitude(trim_value(fields, k) - wanted) > worst_error) begin
                worst_error = magnitude(trim_value(fields, k) - wanted);
                worst = k;
            end
            $display("trim %0d = %0d against %.2f steps", k, trim_value(fields, k), wanted);
        end
        check("trims_cancel_offsets", worst_error <= 1.5, $sformatf("slicer %0d off by %.2f steps", worst, worst_error));
    endtask

    task automatic ring_out_case();
        logic [31:0] frequency;
        logic [31:0] counts;
        int cycles;
        train(CTRL_RESET, 250.0);
        #2000000;
        expect_fail(CHECK_ZERO, CAUSE_LOCK, "lock", "", 0);
        apb_read(FREQ, frequency);
        apb_read(LOCK_COUNT, counts);
        // the count at code 0 ends the check, inside its time-out, with the count outside its window
        cycles = cycles_between(state_edge_ps[training][CHECK_ZERO], state_edge_ps[training][FAIL]);
        check("within_timeout", cycles > window_cycles[training][CHECK_ZERO] && cycles <= CHECK_TIMEOUT
              && window_cycles[training][CHECK_ZERO] == CHECK_CYCLES && int'(counts[11:0]) == counted[training][CHECK_ZERO]
              && (counted[training][CHECK_ZERO] < 1022 || counted[training][CHECK_ZERO] > 1026),
              $sformatf("%0d cycles in CHECK_ZERO, count %0d, edges counted %0d in %0d cycles", cycles, counts[11:0],
                        counted[training][CHECK_ZERO], window_cycles[training][CHECK_ZERO]));
        // every count of a ring this slow lies under 512, so every bit is accepted
        check("pick_at_limit", frequency[5:0] == 6'd63 && pick_answer[training] == 63
              && pick_counted[training] < 512 && int'(frequency[27:16]) == pick_counted[training],
              $sformatf("code %0d with count %0d, edges counted %0d at code %0d", frequency[5:0], frequency[27:16],
                        pick_counted[training], pick_answer[training]));
        expect_pick(0);
        expect_counts_clean(1);
    endtask

    task automatic sweep(int direction, output int wrong_codes, output int wrong_steps, output bit wrap_ok,
                         output int model_disagrees);
        logic [31:0] previous;
        int code;
        wrong_codes = 0;
        wrong_steps = 0;
        model_disagrees = 0;
        wrap_ok = 1'b0;
        previous = expected_inj(0);
        for (int index = 0; index <= 64; index++) begin
            code = ((direction * index) % 64 + 64) % 64;
            apb_write(OVERRIDE, {18'd0, 6'(code), 7'd0, 1'b1});
            #200000;
            if (inj != expected_inj(code)) wrong_codes++;
            if (lane.clocks.rotator_code != code) model_disagrees++;
            if (index > 0) begin
                if (!one_step(previous, inj, direction)) wrong_steps++;
                else if (code == (direction > 0 ? 0 : 63)) wrap_ok = 1'b1;
            end
            previous = inj;
        end
    endtask

    // the override taken over from a running CDR and handed back, watching every value of inj
    task automatic override_hand_over();
        int from_code;
        real until_us = now_us() + 10.0;
        override_target = 37;
        while (now_us() < until_us && (dut.rotator_code == 6'd0 || (dut.rotator_code >= 6'd35 && dut.rotator_code <= 6'd39)))
            #100000;
        from_code = int'(dut.rotator_code);
        override_wrong = 0;
        override_watch = 1'b1;
        apb_write(OVERRIDE, {18'd0, 6'(override_target), 7'd0, 1'b1});
        #1000000;
        check("override_on", override_wrong == 0 && inj == expected_inj(override_target) && from_code != 0,
              $sformatf("from CDR code %0d to %0d, %0d other values%s", from_code, override_target, override_wrong,
                        override_wrong == 0 ? "" : $sformatf(", the first %h", override_first_wrong)));
        override_wrong = 0;
        apb_write(OVERRIDE, {18'd0, 6'(override_target), 7'd0, 1'b0});
        #1000000;
        check("override_off", override_wrong == 0 && inj == expected_inj(int'(dut.rotator_code)),
              $sformatf("back to CDR code %0d, %0d other values%s", dut.rotator_code, override_wrong,
                        override_wrong == 0 ? "" : $sformatf(", the first %h", override_first_wrong)));
        override_watch = 1'b0;
    endtask

    task automatic override_sweep_case();
        int wrong_codes;
        int wrong_steps;
        int model_disagrees;
        bit wrap_ok;
        int earlier;
        real until_us;
        train(CTRL_RESET, 250.0);
        expect_locked(TRAINING_LIMIT_US);
        override_hand_over();

        sweep(1, wrong_codes, wrong_steps, wrap_ok, model_disagrees);
        check("sweep_up_mapping", wrong_codes == 0 && model_disagrees == 0,
              $sformatf("%0d codes wrong, %0d read differently by the ring", wrong_codes, model_disagrees));
        check("sweep_up_steps", wrong_steps == 0 && wrap_ok, $sformatf("%0d steps wrong", wrong_steps));

        sweep(-1, wrong_codes, wrong_steps, wrap_ok, model_disagrees);
        check("sweep_down_mapping", wrong_codes == 0 && model_disagrees == 0,
              $sformatf("%0d codes wrong, %0d read differently by the ring", wrong_codes, model_disagrees));
        check("sweep_down_steps", wrong_steps == 0 && wrap_ok, $sformatf("%0d steps wrong", wrong_steps));

        // release, then retrain through the restart bit: LOCKED left, a new pick, every state again
        apb_write(OVERRIDE, '0);
        earlier = restarts_seen;
        apb_write(CTRL, CTRL_RESET | 32'h1);
        until_us = now_us() + 1.0;
        while (restarts_seen == earlier && now_us() < until_us) #10000;
        start_us = landed_ps / 1.0e6;
        until_us = now_us() + 250.0;
        while (state_edge_ps[training][LOCKED] < 0.0 && state_edge_ps[training][FAIL] < 0.0 && now_us() < until_us)
            #1000000;
        check("restart_relocks", restarts_seen == earlier + 1 && landed_state == LOCKED && training > 0
              && state_trail[training] == TRAINING_ORDER && pick_afresh(training, 1'b1)
              && state_edge_ps[training][LOCKED] / 1.0e6 - start_us <= TRAINING_LIMIT_US,
              $sformatf("restarted in state %0d, states seen%s, counted%s, LOCKED %.2f us after the restart",
                        landed_state, state_trail[training], pick_trail[training],
                        state_edge_ps[training][LOCKED] / 1.0e6 - start_us));
    endtask

    // the far end's transmitter at 0 from its first bit and no crosstalk: every word zero, which the taps accept
    task automatic silent_case();
        logic [31:0] status;
        logic [31:0] errors;
        train(CTRL_RESET, 250.0);
        #2000000;
        apb_read(STATUS, status);
        apb_read(ERRORS, errors);
        check("not_locked", !dut.locked && status[3:0] != LOCKED, $sformatf("state %0d", status[3:0]));
        check("input_zero", data_words_seen > 0 && data_words_live == 0,
              $sformatf("%0d words not zero of %0d", data_words_live, data_words_seen));
        check("no_prbs_lock", !prbs_lock_seen && !status[11] && errors == '0, $sformatf("%0d errors", errors));
        // without transitions the CDR takes no vote and times out
        expect_fail(CDR_RUN, CAUSE_CDR, "cdr", "failed_at_time_out", CDR_TIMEOUT + 1);
        expect_pick(0);
        expect_counts_clean(3);
    endtask

    // a dead input after lock: the far end's transmitter stuck at 0 (DR27)
    task automatic dead_input_case();
        logic [31:0] errors_before;
        logic [31:0] errors_after;
        logic [31:0] status;
        int live_words = 0;
        int words = int'(DEAD_US * 1.0e6 / CLK125_PS);
        train(CTRL_RESET, 250.0);
        expect_locked(TRAINING_LIMIT_US);
        apb_read(ERRORS, errors_before);
        victim_stop_bit = bits_sent + 64;
        for (int word = 0; word < words; word++) begin
            @(posedge clk125);
            if (word >= words / DEAD_US && dut.data != '0) live_words++;
        end
        apb_read(ERRORS, errors_after);
        apb_read(STATUS, status);
        check("input_dead", live_words == 0, $sformatf("%0d words not zero from 1 us after the stop", live_words));
        // at least half the bits received while the input was dead
        check("errors_rise", errors_after - errors_before >= 32'(words * 8),
              $sformatf("%0d errors in %.1f us of a dead input, %0d before", errors_after - errors_before, DEAD_US,
                        errors_before));
        check("prbs_lock_lost", !status[11], $sformatf("%b", status[11]));
    endtask

    // injection stuck off with the free ring 0.1 % fast at the picked code (DR38)
    task automatic stuck_off_case();
        logic [31:0] counts;
        logic [31:0] turn;
        int gain;
        train(CTRL_RESET, 250.0);
        #2000000;
        expect_fail(CHECK_TURN, CAUSE_LOCK, "lock", "", 0);
        apb_read(LOCK_COUNT, counts);
        check("static_counts_pass", int'(counts[11:0]) == counted[training][CHECK_ZERO]
              && int'(counts[27:16]) == counted[training][CHECK_FOUR] && counts[11:0] >= 1022 && counts[11:0] <= 1026
              && counts[27:16] >= 1022 && counts[27:16] <= 1026,
              $sformatf("%0d %0d, edges counted %0d %0d", counts[11:0], counts[27:16], counted[training][CHECK_ZERO],
                        counted[training][CHECK_FOUR]));
        expect_pick(0);
        expect_counts_clean(3);
        apb_read(TURN_COUNT, turn);
        gain = int'(turn[11:0]) - int'(counts[11:0]);
        check("turn_ignored", int'(turn[11:0]) == counted[training][CHECK_TURN] && gain >= -1 && gain <= 1,
              $sformatf("%0d while turning, edges counted %0d, %0d against code 0", turn[11:0],
                        counted[training][CHECK_TURN], gain));
    endtask

    // the ring makes no edge from code +ring_stop_code on, so the pick ends at code 63 with a count of 0
    task automatic band_fail_case();
        logic [31:0] frequency;
        train(CTRL_RESET, 250.0);
        #2000000;
        expect_fail(PICK, CAUSE_BAND, "band", "", 0);
        apb_read(FREQ, frequency);
        check("pick_without_edges", frequency[5:0] == 6'd63 && frequency[27:16] == '0 && pick_answer[training] == 63
              && pick_counted[training] == 0,
              $sformatf("code %0d with count %0d, edges counted %0d at code %0d", frequency[5:0], frequency[27:16],
                        pick_counted[training], pick_answer[training]));
        expect_pick(0);
        expect_counts_clean(0);
    endtask

    // the edge words repeat the data words, so every vote says late and the lock detector never sees both
    task automatic cdr_fail_case();
        logic [31:0] rotation;
        train(CTRL_RESET, 250.0);
        #2000000;
        expect_fail(CDR_RUN, CAUSE_CDR, "cdr", "failed_at_time_out", CDR_TIMEOUT + 1);
        apb_read(CDR, rotation);
        check("cdr_one_way", signed'(rotation[25:16]) == -10'sd511,
              $sformatf("integral %0d", signed'(rotation[25:16])));
        expect_pick(0);
        expect_counts_clean(3);
    endtask

    // the ring deaf to inj at rotator code 4 only, and its free frequency outside the static window
    task automatic four_fail_case();
        logic [31:0] counts;
        logic [31:0] turn;
        train(CTRL_RESET, 250.0);
        #2000000;
        expect_fail(CHECK_FOUR, CAUSE_LOCK, "lock", "", 0);
        apb_read(LOCK_COUNT, counts);
        apb_read(TURN_COUNT, turn);
        check("count_four_fails", int'(counts[11:0]) == counted[training][CHECK_ZERO]
              && int'(counts[27:16]) == counted[training][CHECK_FOUR]
              && window_cycles[training][CHECK_FOUR] == CHECK_CYCLES
              && counts[11:0] >= 1022 && counts[11:0] <= 1026 && (counts[27:16] < 1022 || counts[27:16] > 1026)
              && turn == '0,
              $sformatf("%0d %0d, edges counted %0d %0d in %0d cycles, turning %0d", counts[11:0], counts[27:16],
                        counted[training][CHECK_ZERO], counted[training][CHECK_FOUR],
                        window_cycles[training][CHECK_FOUR], turn[11:0]));
        expect_pick(0);
        expect_counts_clean(2);
    endtask

    // the ring stops once CAL is entered, so the search never ends and CAL times out
    task automatic cal_timeout_case();
        logic [31:0] status;
        real edge_ps;
        bit found;
        fork
            train(CTRL_RESET, 250.0);
            begin
                #200000;
                wait_entry(CAL, edge_ps, found);
                ring_stop_code = 0;
            end
        join
        #2000000;
        expect_fail(CAL, CAUSE_OFFSET, "offset", "failed_at_time_out", CAL_TIMEOUT + 1);
        apb_read(STATUS, status);
        check("no_search_result", found && status[23:16] == '0 && !dut.offset_done,
              $sformatf("cal_fail %b, done %b", status[23:16], dut.offset_done));
        expect_pick(0);
        expect_counts_clean(3);
    endtask

    // rx_data and rx_edge against the bits that the far end sent, PRBS31, with rx_data from the slicers and
    // then from the generator, which restarts from its PRBS7 seed when CTRL.prbs31 is cleared with CTRL.pattern set
    // a PRBS7 stream would not do, because the generator's PRBS7 matches any PRBS7 stream at some alignment
    task automatic rx_words_case();
        localparam int WORDS = 256;
        localparam int HISTORY = 256;
        localparam int EDGE_WORDS = 4;
        longint data_index = -1;
        longint edge_index = -1;
        int data_wrong = 0;
        int data_compared = 0;
        int edge_wrong = 0;
        int edges_compared = 0;
        int late = 0;
        int crossings = 0;
        int pattern_wrong = 0;
        int pattern_compared = 0;
        int invalid = 0;
        int pattern_start = -1;
        logic [15:0] edge_words [EDGE_WORDS];
        logic [15:0] expected_words [WORDS + 2];
        prbs_stream generated;

        train(CTRL_RESET | 32'h2, 250.0);
        expect_locked(TRAINING_LIMIT_US);

        // each output fixes its own alignment with the sent bits, which then moves 16 bits a word, so that a
        // fault of one cannot hide a fault of the other: rx_data by the latest 16 sent bits equal to the word,
        // rx_edge by four words that equal the sent bits wherever the two bits around an edge are equal
        for (int word = 0; word < EDGE_WORDS; word++) begin
            @(posedge clk125);
            edge_words[word] = rx_edge;
        end
        for (longint index = lane.line.sent - 17; index > lane.line.sent - HISTORY + 1; index--) begin
            bit alike = 1'b1;
            for (int k = 0; k < 16; k++) alike &= lane.line.bits[(index + k) % HISTORY] == rx_data[k];
            if (alike && data_index < 0) data_index = index;
            alike = index - 16 * (EDGE_WORDS - 1) > lane.line.sent - HISTORY + 1;
            for (int word = 0; word < EDGE_WORDS; word++)
                for (int k = 0; k < 16; k++) begin
                    longint bit_index = index - 16 * (EDGE_WORDS - 1 - word) + k;
                    if (lane.line.bits[bit_index % HISTORY] == lane.line.bits[(bit_index + 1) % HISTORY])
                        alike &= edge_words[word][k] == lane.line.bits[bit_index % HISTORY];
                end
            if (alike && edge_index < 0) edge_index = index;
        end

        generated = new(7, 64'h7F);
        for (int word = 0; word < WORDS + 2; word++)
            for (int k = 0; k < 16; k++) expected_words[word][k] = generated.next();

        for (int word = 0; word < 2 * WORDS + 24; word++) begin
            if (word == WORDS)
                fork
                    apb_write(CTRL, CTRL_RESET | 32'h8);
                join_none
            if (word > 0) begin
                @(posedge clk125);
                if (data_index >= 0) data_index += 16;
                if (edge_index >= 0) edge_index += 16;
            end
            if (!rx_valid) invalid++;
            if (edge_index >= 0 && lane.line.sent - edge_index >= 17 && lane.line.sent - edge_index < HISTORY)
                for (int k = 0; k < 16; k++) begin
                    bit earlier_bit = lane.line.bits[(edge_index + k) % HISTORY];
                    bit later_bit = lane.line.bits[(edge_index + k + 1) % HISTORY];
                    if (earlier_bit == later_bit) begin
                        edges_compared++;
                        if (rx_edge[k] != earlier_bit) edge_wrong++;
                    end else begin
                        crossings++;
                        if (rx_edge[k] == later_bit) late++;
                    end
                end
            if (word < WORDS && data_index >= 0 && lane.line.sent - data_index >= 16
                && lane.line.sent - data_index < HISTORY) begin
                data_compared++;
                for (int k = 0; k < 16; k++)
                    if (rx_data[k] != lane.line.bits[(data_index + k) % HISTORY]) begin
                        data_wrong++;
                        break;
                    end
            end else if (word >= WORDS && pattern_start < 0) begin
                // the word after the generator's first, since the reseed loads a word of zeros ahead of the first
                if (rx_data == expected_words[1]) pattern_start = word - 1;
            end
            if (pattern_start >= 0 && word - pattern_start < WORDS + 2 && word - pattern_start > 0) begin
                pattern_compared++;
                if (rx_data != expected_words[word - pattern_start]) pattern_wrong++;
            end
        end
        check("rx_data_sent", data_index >= 0 && data_compared == WORDS && data_wrong == 0,
              $sformatf("%0d of %0d words unlike the sent bits, %0d bits behind the transmitter", data_wrong,
                        data_compared, data_index >= 0 ? lane.line.sent - data_index : -1));
        check("rx_data_pattern", pattern_start >= 0 && pattern_compared >= WORDS && pattern_wrong == 0,
              $sformatf("%0d of %0d words unlike the generator's PRBS7 from its seed", pattern_wrong, pattern_compared));
        check("rx_edge_sent", edge_index >= 0 && edges_compared > 1000 && edge_wrong == 0
              && late > crossings / 4 && late < 3 * crossings / 4,
              $sformatf("%0d of %0d edges between equal bits unlike them, %0d of %0d at crossings late, %0d bits behind",
                        edge_wrong, edges_compared, late, crossings, edge_index >= 0 ? lane.line.sent - edge_index : -1));
        check("rx_valid_held", invalid == 0, $sformatf("%0d words without rx_valid", invalid));
    endtask

    // restart in every state of training (DR26)
    task automatic wait_entry(logic [3:0] target, output real edge_ps, output bit found);
        logic [3:0] earlier;
        real until_us = now_us() + WAIT_LIMIT_US;
        found = 1'b0;
        while (!found && now_us() < until_us) begin
            @(posedge ref125);
            earlier = dut.sequencer.state;
            edge_ps = $realtime;
            #1;
            found = dut.sequencer.state == target && earlier != target;
        end
    endtask

    // the edge that starts the settling before a count in state `target`, in PICK that of count `number`
    task automatic wait_window(logic [3:0] target, int number, output real settle_ps, output bit found);
        int earlier;
        real until_us = now_us() + WAIT_LIMIT_US;
        found = 1'b0;
        while (!found && now_us() < until_us) begin
            @(posedge ref125);
            earlier = int'(dut.pick.window_state);
            settle_ps = $realtime;
            #1;
            found = int'(dut.pick.window_state) == WINDOW_SETTLE && earlier != WINDOW_SETTLE
                    && dut.sequencer.state == target && (target != PICK || pick_windows[training] == number - 1);
        end
    endtask

    function automatic real ref125_edge_after(real t);
        return ref125_edge_ps + REF125_PS * $ceil((t - ref125_edge_ps) / REF125_PS);
    endfunction

    // CAL_RESULT: done rises nine clk125 cycles after the last vote's first edge, and the sequencer
    // sees it through two ref125 flops and holds CAL_RESULT for three cycles
    task automatic predict_cal_result(output real edge_ps, output bit found);
        real until_us = now_us() + WAIT_LIMIT_US;
        found = 1'b0;
        while (!found && now_us() < until_us) begin
            @(posedge clk125);
            found = dut.sequencer.state == CAL && int'(dut.calibration.state) == 2 && dut.calibration.step == 3'd5
                    && dut.calibration.words == 4'd0;
        end
        edge_ps = ref125_edge_after($realtime + 9.0 * CLK125_PS) + 4.0 * REF125_PS;
    endtask

    // PRBS: the lock detector sets cdr_locked at the end of the first window in which both directions
    // have 32 votes, and PRBS lasts one ref125 cycle when the checker has locked already
    // the end of the window is timed with the clk125 period of the last 64 cycles, because a ring that
    // follows a transmitter 200 ppm fast runs 1.6 ps short a cycle, which can move the end past a ref125 edge
    task automatic predict_prbs(output real edge_ps, output bit found);
        real until_us = now_us() + WAIT_LIMIT_US;
        found = 1'b0;
        while (!found && now_us() < until_us) begin
            @(posedge clk125);
            found = dut.sequencer.state == CDR_RUN && dut.loop_filter.run && !dut.loop_filter.locked
                    && dut.loop_filter.ups >= 9'd32 && dut.loop_filter.downs >= 9'd32 && dut.loop_filter.window <= 8'd240
                    && clk125_edges > 64;
        end
        edge_ps = ref125_edge_after($realtime + real'(255 - int'(dut.loop_filter.window)) * clk125_period())
                  + 3.0 * REF125_PS;
    endtask

    // the write lands 2.5 ref125 cycles before the edge, so the synchroniser's third edge is that edge
    task automatic restart_at(real edge_ps, output bit in_time);
        real write_ps = edge_ps - 2.5 * REF125_PS;
        real first_ps = write_ps - 2.0 * PCLK_PS;
        @(posedge pclk);
        in_time = first_ps >= $realtime + PCLK_PS;
        if (!in_time) return;
        pclk_stretch_ps = first_ps - ($realtime + PCLK_PS);
        apb_write(CTRL, CTRL_RESET | 32'h1);
    endtask

    function automatic bit pick_afresh(int index, bit whole);
        string trail = pick_trail[index];
        if (whole) return trail == pick_trail[0] && pick_answer[index] == pick_answer[0];
        return trail.len() > 0 && trail.len() <= pick_trail[0].len() && pick_trail[0].substr(0, trail.len() - 1) == trail;
    endfunction

    task automatic restart_in(string name, logic [3:0] target, real edge_ps, bit found, int cycles_low, int cycles_high);
        bit in_time = 1'b0;
        int earlier = restarts_seen;
        int cut = training;
        logic [31:0] status, frequency, counts, turn, time_register, errors, rotation, track_train;
        real until_us;

        // the training about to be cut picked afresh, in full if it got past PICK
        if (cut > 0)
            check($sformatf("fresh_pick_%0d", cut), pick_afresh(cut, target != PICK) && pick_injected == 0
                  && pick_trail[cut].substr(0, 2) == " 32",
                  $sformatf("counted%s, answer %0d, from reset%s, answer %0d", pick_trail[cut], pick_answer[cut],
                            pick_trail[0], pick_answer[0]));

        if (found) restart_at(edge_ps, in_time);
        until_us = now_us() + 1.0;
        while (restarts_seen == earlier && now_us() < until_us) #10000;
        check($sformatf("restart_in_%s", name), found && in_time && restarts_seen == earlier + 1
              && landed_state == target && magnitude(landed_ps - edge_ps) < 1.0
              && (cycles_low < 0 || (landed_window && int'(landed_cycles) >= cycles_low && int'(landed_cycles) <= cycles_high)),
              $sformatf("landed in state %0d at %.3f us%s", landed_state, landed_ps / 1.0e6,
                        landed_window ? $sformatf(", %0d cycles into a count", landed_cycles) : ""));
        start_us = now_us();

        // read during the first count of the new pick
        #1500000;
        apb_read(STATUS, status);
        apb_read(FREQ, frequency);
        apb_read(LOCK_COUNT, counts);
        apb_read(TRAIN_TIME, time_register);
        apb_read(ERRORS, errors);
        apb_read(CDR, rotation);
        apb_read(TURN_COUNT, turn);
        apb_read(TRACK_TRAIN, track_train);
        check($sformatf("cleared_after_%s", name), status[3:0] == PICK && status[6:4] == CAUSE_NONE && status[11:8] == '0
              && status[23:16] == '0 && frequency == 32'd32 && counts == '0 && turn == '0 && time_register < 32'd250
              && errors == '0 && rotation == '0 && track_train == '0,
              $sformatf("STATUS %h FREQ %h LOCK_COUNT %h TURN_COUNT %h TRAIN_TIME %0d ERRORS %0d CDR %h TRACK_TRAIN %h",
                        status, frequency, counts, turn, time_register, errors, rotation, track_train));
    endtask

    task automatic restart_case();
        real edge_ps;
        bit found;

        train(CTRL_RESET, 250.0);
        check("first_training_locked", dut.locked, $sformatf("%.2f us", end_us - start_us));
        expect_pick(0);

        edge_ps = ref125_edge_ps + 100.0 * REF125_PS;
        restart_in("locked", LOCKED, edge_ps, dut.locked, -1, -1);

        wait_window(PICK, 3, edge_ps, found);
        restart_in("pick_count_start", PICK, edge_ps + 17.0 * REF125_PS, found, 0, 1);

        wait_window(PICK, 6, edge_ps, found);
        restart_in("pick_mid_count", PICK, edge_ps + (16.0 + 256.0) * REF125_PS, found, 250, 260);

        wait_window(TRACK_COUNT, 0, edge_ps, found);
        restart_in("track_count_mid_window", TRACK_COUNT, edge_ps + (16.0 + 512.0) * REF125_PS, found, 500, 520);

        wait_entry(INJECT, edge_ps, found);
        restart_in("inject", INJECT, edge_ps + 125.0 * REF125_PS, found, -1, -1);

        wait_window(CHECK_ZERO, 0, edge_ps, found);
        restart_in("check_zero_mid_window", CHECK_ZERO, edge_ps + (16.0 + 512.0) * REF125_PS, found, 500, 520);

        wait_entry(SETTLE_FOUR, edge_ps, found);
        restart_in("settle_four", SETTLE_FOUR, edge_ps + 32.0 * REF125_PS, found, -1, -1);

        wait_window(CHECK_FOUR, 0, edge_ps, found);
        restart_in("check_four_mid_window", CHECK_FOUR, edge_ps + (16.0 + 512.0) * REF125_PS, found, 500, 520);

        wait_window(CHECK_TURN, 0, edge_ps, found);
        restart_in("check_turn_mid_window", CHECK_TURN, edge_ps + (16.0 + 512.0) * REF125_PS, found, 500, 520);

        wait_entry(CAL_SETTLE, edge_ps, found);
        restart_in("cal_settle", CAL_SETTLE, edge_ps + 32.0 * REF125_PS, found, -1, -1);

        wait_entry(CAL, edge_ps, found);
        restart_in("cal", CAL, edge_ps + 40.0 * REF125_PS, found, -1, -1);

        predict_cal_result(edge_ps, found);
        restart_in("cal_result", CAL_RESULT, edge_ps, found, -1, -1);

        wait_entry(CDR_RUN, edge_ps, found);
        restart_in("cdr", CDR_RUN, edge_ps + 100.0 * REF125_PS, found, -1, -1);

        predict_prbs(edge_ps, found);
        restart_in("prbs", PRBS, edge_ps, found, -1, -1);

        // the next training fails its lock check with the ring deaf to inj, and is restarted in FAIL
        injection_stuck_off = 1'b1;
        wait_entry(FAIL, edge_ps, found);
        check("forced_fail", found && dut.sequencer.cause == CAUSE_LOCK, $sformatf("cause %0d", dut.sequencer.cause));
        injection_stuck_off = 1'b0;
        restart_in("fail", FAIL, edge_ps + 100.0 * REF125_PS, found, -1, -1);

        wait_end(250.0);
        expect_locked(TRAINING_LIMIT_US);
        check($sformatf("fresh_pick_%0d", training), pick_afresh(training, 1'b1),
              $sformatf("counted%s, answer %0d", pick_trail[training], pick_answer[training]));
        expect_error_free(2.0, 1'b0);
        $display("restarts = %0d", restarts_seen);
    endtask

    // tracker cases: the tracker enabled before training with the bench's limit and shift per step
    task automatic enable_tracker();
        if (!$value$plusargs("track_limit=%d", track_limit)) $fatal(1, "no +track_limit");
        if (!$value$plusargs("track_shift=%d", track_shift)) $fatal(1, "no +track_shift");
        apb_write(TRACK, {2'd0, 14'(track_shift), 2'd0, 6'(track_limit), 7'd0, 1'b1});
    endtask

    task automatic train_tracking(real celsius);
        temperature_c = celsius;
        rst_n = 1'b0;
        presetn = 1'b0;
        training = -1;
        new_training();
        #100000;
        presetn = 1'b1;
        repeat (4) @(posedge pclk);
        apb_write(CTRL, CTRL_RESET);
        enable_tracker();
        repeat (4) @(posedge pclk);
        rst_n = 1'b1;
        start_us = now_us();
        wait_end(250.0);
    endtask

    // temperature from one value to another in steps of a microsecond
    task automatic ramp(real from_c, real to_c, real span_us);
        int steps = int'(span_us);
        for (int k = 1; k <= steps; k++) begin
            #1000000;
            temperature_c = from_c + (to_c - from_c) * real'(k) / real'(steps);
        end
    endtask

    task automatic expect_training_counts();
        logic [31:0] counts;
        apb_read(TRACK_TRAIN, counts);
        check("track_train_counts", int'(counts[11:0]) == counted[training][TRACK_COUNT]
              && int'(counts[27:16]) == track_train_counted[training]
              && window_cycles[training][TRACK_COUNT] == CHECK_CYCLES && track_windows_misaligned == 0,
              $sformatf("main %0d tracking %0d, edges counted %0d and %0d in %0d cycles, %0d cycles misaligned",
                        counts[11:0], counts[27:16], counted[training][TRACK_COUNT], track_train_counted[training],
                        window_cycles[training][TRACK_COUNT], track_windows_misaligned));
    endtask

    task automatic start_watch();
        track_watch = 1'b1;
        watched_edges = 0;
        frequency_steps = 0;
        phase_wrong = 0;
        rotator_wrong = 0;
        unlocked_edges = 0;
        steps_wrong = 0;
        estimates_wrong = 0;
        decisions_wrong = 0;
        track_decided = 0;
        estimate_largest = 0;
        residual_largest_pct = 0.0;
        step_last_ps = -1.0;
        step_spacing_ps = 1.0e12;
    endtask

    task automatic expect_steps_land_together(int least_steps);
        check("step_and_shift_one_edge", frequency_steps >= least_steps && steps_wrong == 0 && phase_wrong == 0
              && rotator_wrong == 0,
              $sformatf("%0d steps over %0d clk125 edges, %0d not of one code, %0d phase updates wrong%s, %0d rotator codes apart",
                        frequency_steps, watched_edges, steps_wrong, phase_wrong,
                        phase_wrong == 0 ? "" : {" (the first ", phase_first_wrong, ")"}, rotator_wrong));
        check("one_step_a_window", frequency_steps < 2 || step_spacing_ps >= TRACK_SPAN * REF125_PS,
              $sformatf("steps %.3f us apart at the closest, a window %.3f us", step_spacing_ps / 1.0e6,
                        TRACK_SPAN * REF125_PS / 1.0e6));
        check("estimates_counted", track_decided > 0 && estimates_wrong == 0 && decisions_wrong == 0,
              $sformatf("%0d windows, %0d estimates apart from the bench's%s, %0d decisions apart%s", track_decided,
                        estimates_wrong, estimates_wrong == 0 ? "" : {" (the first ", estimate_first_wrong, ")"},
                        decisions_wrong, decisions_wrong == 0 ? "" : {" (the first ", decision_first_wrong, ")"}));
    endtask

    task automatic expect_tracker_status();
        logic [31:0] status;
        apb_read(TRACK_STATUS, status);
        check("track_status", status[5:0] == {band, fine} && status[7] && int'(status[17:8]) == frequency_steps
              && signed'(status[31:20]) == 12'(dut.tracker.estimate),
              $sformatf("code %0d (ring %0d), tracking %b, %0d steps (%0d seen), estimate %0d", status[5:0], {band, fine},
                        status[7], status[17:8], frequency_steps, signed'(status[31:20])));
    endtask

    // the whole temperature range both ways while the checker counts
    task automatic track_ramp_case();
        real span_us = real_plusarg("ramp_us", 2000.0);
        logic [31:0] errors;
        logic [31:0] status;
        int end_code;
        train_tracking(-40.0);
        expect_locked(TRAINING_LIMIT_US);
        expect_training_counts();
        start_watch();
        ramp(-40.0, 125.0, span_us);
        ramp(125.0, -40.0, span_us);
        #20000000;
        track_watch = 1'b0;
        apb_read(ERRORS, errors);
        apb_read(STATUS, status);
        end_code = nearest_code(-40.0);
        check("error_free", errors == 0 && status[11] && dut.prbs_lock && rx_valid,
              $sformatf("%0d errors, prbs_lock %b, rx_valid %b", errors, status[11], rx_valid));
        check("never_unlocked", unlocked_edges == 0 && status[3:0] == LOCKED,
              $sformatf("%0d clk125 edges unlocked, state %0d", unlocked_edges, status[3:0]));
        expect_steps_land_together(2);
        expect_tracker_status();
        check("code_follows", {band, fine} >= 6'(end_code - 1) && {band, fine} <= 6'(end_code + 1),
              $sformatf("code %0d at the end, %0d nearest the reference at -40 C", {band, fine}, end_code));
        check("residual_bound", residual_largest_pct <= RESIDUAL_BOUND_PCT,
              $sformatf("%.3f %% at the largest", residual_largest_pct));
        $display("track_steps = %0d", frequency_steps);
        $display("track_estimate_max = %0d", magnitude(estimate_largest));
        $display("track_estimate_max_pct = %.3f", 100.0 * magnitude(estimate_largest) / TRACK_WINDOW);
        $display("track_residual_max_pct = %.3f", residual_largest_pct);
        $display("track_ramp_us = %.1f", span_us);
    endtask

    // a fast swing of 40 C, which asks for a step in most windows
    task automatic track_step_case();
        train_tracking(table_c);
        expect_locked(TRAINING_LIMIT_US);
        expect_training_counts();
        start_watch();
        ramp(table_c, table_c + 40.0, 40.0);
        ramp(table_c + 40.0, table_c, 40.0);
        #20000000;
        track_watch = 1'b0;
        expect_steps_land_together(4);
        expect_tracker_status();
        expect_error_free(2.0, 1'b0);
        $display("track_steps = %0d", frequency_steps);
    endtask

    // a restart while tracking, after a step, clears the tracker, and the next training tracks afresh
    task automatic track_restart_case();
        logic [31:0] status;
        logic [31:0] counts;
        logic [31:0] frequency;
        int steps_before;
        train_tracking(table_c);
        expect_locked(TRAINING_LIMIT_US);
        start_watch();
        ramp(table_c, table_c + 20.0, 20.0);
        #20000000;
        track_watch = 1'b0;
        steps_before = frequency_steps;
        apb_write(CTRL, CTRL_RESET | 32'h1);
        start_us = now_us();
        #1500000;
        apb_read(TRACK_STATUS, status);
        apb_read(TRACK_TRAIN, counts);
        apb_read(FREQ, frequency);
        check("tracker_cleared", steps_before > 0 && status == '0 && counts == '0 && !dut.tracking
              && {band, fine} == frequency[5:0] && frequency[5:0] == 6'd32,
              $sformatf("%0d steps before; TRACK_STATUS %h TRACK_TRAIN %h, ring code %0d, pick at %0d", steps_before,
                        status, counts, {band, fine}, frequency[5:0]));
        wait_end(250.0);
        expect_locked(TRAINING_LIMIT_US);
        expect_training_counts();
        #20000000;
        apb_read(TRACK_STATUS, status);
        check("tracks_again", status[7] && status[5:0] == {band, fine} && int'(status[17:8]) <= 1,
              $sformatf("tracking %b, code %0d (ring %0d), %0d steps", status[7], status[5:0], {band, fine},
                        status[17:8]));
    endtask

    initial begin
        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case given");
        case (case_name)
            "prbs7": normal_case(CTRL_RESET);
            "prbs31": normal_case(CTRL_RESET | 32'h2);
            "cal_fail": calibration_fail_case();
            "cal_sending": calibration_sending_case();
            "ring_out": ring_out_case();
            "override_sweep": override_sweep_case();
            "silent": silent_case();
            "restart": restart_case();
            "dead_input": dead_input_case();
            "stuck_off": stuck_off_case();
            "band_fail": band_fail_case();
            "cdr_fail": cdr_fail_case();
            "four_fail": four_fail_case();
            "cal_timeout": cal_timeout_case();
            "tx_slow": normal_case(CTRL_RESET);
            "rx_words": rx_words_case();
            "track_ramp": track_ramp_case();
            "track_step": track_step_case();
            "track_restart": track_restart_case();
            default: $fatal(1, "no case %s", case_name);
        endcase
        expect_crossings();
        $display("clk125_max_mhz = %.3f", 1.0e6 / lane.division.shortest_clk125_ps);
        $display("verdict %s checks=%0d failed=%0d", case_name, checks, failed);
        $finish;
    end

endmodule
