`timescale 1ps / 1fs

module lane_tb;

    localparam logic [7:0] CTRL = 8'h00;
    localparam logic [31:0] CTRL_RESET = 32'h0;
    localparam logic [7:0] OVERRIDE = 8'h04;
    localparam logic [7:0] STATUS = 8'h08;
    localparam logic [7:0] FREQ = 8'h0C;
    localparam logic [7:0] LOCK_COUNT = 8'h10;
    localparam logic [7:0] TRIM_DATA = 8'h18;
    localparam logic [7:0] TRIM_EDGE = 8'h1C;
    localparam logic [7:0] ERRORS = 8'h20;
    localparam logic [7:0] TRAIN_TIME = 8'h24;
    localparam logic [7:0] CDR_GAIN = 8'h28;
    localparam logic [31:0] CDR_GAIN_RESET = 32'h2009;

    localparam logic [3:0] PICK = 4'd1;
    localparam logic [3:0] CHECK_ZERO = 4'd3;
    localparam logic [3:0] CHECK_FOUR = 4'd5;
    localparam logic [3:0] CAL = 4'd7;
    localparam logic [3:0] CAL_RESULT = 4'd8;
    localparam logic [3:0] LOCKED = 4'd11;
    localparam logic [3:0] FAIL = 4'd12;

    localparam logic [2:0] CAUSE_NONE = 3'd0;
    localparam logic [2:0] CAUSE_LOCK = 3'd2;
    localparam logic [2:0] CAUSE_OFFSET = 3'd3;
    localparam logic [2:0] CAUSE_CDR = 3'd4;
    localparam logic [2:0] CAUSE_PRBS = 3'd5;

    // limits of the checks, in us of model time
    localparam real TRAINING_LIMIT_US = 200.0;
    localparam real CHECK_TIMEOUT_US = 1500 * 0.008;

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
    logic [15:0] rx_data;
    logic [15:0] rx_edge;
    logic        rx_valid;

    lane_model lane (
        .band(band), .fine(fine), .inj(inj), .trim(trim), .cal(cal),
        .data_word(data_word), .edge_word(edge_word), .clk250(clk250), .clk125(clk125), .ref125(ref125)
    );

    lane_ctrl dut (.*);

    always #5000 pclk = ~pclk;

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

    // monitors of the counts (DR20, DR23) and of the sequence
    int  pick_windows = 0;
    int  pick_injected = 0;
    int  check_windows = 0;
    int  check_quiet = 0;
    bit  window_last = 1'b0;
    bit  prbs_lock_seen = 1'b0;
    bit  valid_seen = 1'b0;
    real start_us = 0.0;
    real end_us = -1.0;
    real entered_us [16];
    logic [3:0] state_last = '0;

    always @(posedge ref125) begin
        if (dut.pick.window && !window_last) begin
            if (dut.sequencer.state == PICK) pick_windows++;
            else if (dut.sequencer.state == CHECK_ZERO || dut.sequencer.state == CHECK_FOUR) check_windows++;
        end
        window_last = dut.pick.window;
        if (dut.sequencer.state != state_last) begin
            entered_us[dut.sequencer.state] = now_us();
            $display("state %0d at %.3f us", dut.sequencer.state, now_us() - start_us);
            state_last = dut.sequencer.state;
        end
    end

    // the clk125 side of the count is the one that must see no injection
    always @(posedge clk125) begin
        if (dut.pick.window_seen || dut.pick.window) begin
            if (dut.sequencer.state == PICK && inj != '0) pick_injected++;
            if ((dut.sequencer.state == CHECK_ZERO || dut.sequencer.state == CHECK_FOUR) && inj == '0) check_quiet++;
        end
        if (dut.prbs_lock) prbs_lock_seen = 1'b1;
        if (rx_valid) valid_seen = 1'b1;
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

    // training
    task automatic train(logic [31:0] control, real limit_us);
        int setting;
        if ($value$plusargs("cdr_slow=%d", setting)) control[2] = setting != 0;
        rst_n = 1'b0;
        presetn = 1'b0;
        #100000;
        presetn = 1'b1;
        repeat (4) @(posedge pclk);
        apb_write(CTRL, control);
        if ($value$plusargs("cdr_gain=%h", setting)) apb_write(CDR_GAIN, 32'(setting));
        repeat (4) @(posedge pclk);
        rst_n = 1'b1;
        start_us = now_us();
        end_us = -1.0;
        while (!dut.locked && !dut.failed && now_us() - start_us < limit_us)
            #1000;
        if (dut.locked || dut.failed) end_us = now_us();
    endtask

    task automatic expect_locked(real limit_us);
        logic [31:0] status;
        logic [31:0] counts;
        logic [31:0] time_register;
        real register_us;
        #2000000;
        apb_read(STATUS, status);
        apb_read(LOCK_COUNT, counts);
        apb_read(TRAIN_TIME, time_register);
        register_us = time_register[15:0] * 0.008;
        check("locked", dut.locked && status[3:0] == LOCKED && status[8], $sformatf("state %0d", status[3:0]));
        check("cause_none", status[6:4] == CAUSE_NONE, $sformatf("cause %0d", status[6:4]));
        check("within_limit", end_us >= 0.0 && end_us - start_us <= limit_us,
              $sformatf("%.2f us", end_us - start_us));
        check("time_register", register_us > end_us - start_us - 1.0 && register_us < end_us - start_us + 1.0,
              $sformatf("%.2f us", register_us));
        check("no_cal_fail", status[23:16] == '0, $sformatf("%b", status[23:16]));
        check("lock_counts", counts[11:0] >= 1022 && counts[11:0] <= 1026 && counts[27:16] >= 1022 && counts[27:16] <= 1026,
              $sformatf("%0d %0d", counts[11:0], counts[27:16]));
        $display("train_us = %.3f", end_us - start_us);
    endtask

    // the pick counts six to eight codes, and a failed lock check may stop after its first count
    task automatic expect_counts_clean(int check_counts);
        check("pick_inj_zero", pick_windows >= 6 && pick_windows <= 8 && pick_injected == 0,
              $sformatf("%0d windows, %0d clk125 cycles injected", pick_windows, pick_injected));
        check("lock_check_injected", check_windows == check_counts && check_quiet == 0,
              $sformatf("%0d windows, %0d clk125 cycles without injection", check_windows, check_quiet));
    endtask

    task automatic expect_error_free(real hold_us);
        logic [31:0] errors_before;
        logic [31:0] errors_after;
        logic [31:0] status;
        apb_read(ERRORS, errors_before);
        #(hold_us * 1.0e6);
        apb_read(ERRORS, errors_after);
        apb_read(STATUS, status);
        check("error_free", errors_after == 0, $sformatf("%0d errors, %0d before the hold", errors_after, errors_before));
        check("prbs_lock_held", status[11] && dut.prbs_lock, $sformatf("%b", status[11]));
        check("rx_valid", rx_valid, $sformatf("%b", rx_valid));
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
        expect_counts_clean(2);
        expect_error_free(20.0);
    endtask

    task automatic calibration_fail_case();
        int slicer;
        logic [31:0] status;
        if (!$value$plusargs("bad_slicer=%d", slicer)) $fatal(1, "no +bad_slicer");
        train(CTRL_RESET, 250.0);
        #2000000;
        apb_read(STATUS, status);
        check("failed", dut.failed && status[3:0] == FAIL && status[9], $sformatf("state %0d", status[3:0]));
        check("cause_offset", status[6:4] == CAUSE_OFFSET, $sformatf("cause %0d", status[6:4]));
        check("cal_fail_slicer", status[23:16] == 8'(1 << slicer), $sformatf("%b", status[23:16]));
        check("failed_in_calibration", end_us >= entered_us[CAL] && entered_us[CAL] > start_us,
              $sformatf("%.2f us", end_us - start_us));
        check("never_valid", !valid_seen && !rx_valid, "");
        expect_counts_clean(2);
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
        logic [31:0] status;
        logic [31:0] frequency;
        train(CTRL_RESET, 250.0);
        #2000000;
        apb_read(STATUS, status);
        apb_read(FREQ, frequency);
        check("failed", dut.failed && status[3:0] == FAIL, $sformatf("state %0d", status[3:0]));
        check("cause_lock", status[6:4] == CAUSE_LOCK, $sformatf("cause %0d", status[6:4]));
        check("within_timeout", end_us >= entered_us[CHECK_ZERO] && entered_us[CHECK_ZERO] > start_us
              && end_us - entered_us[CHECK_ZERO] <= 2.0 * CHECK_TIMEOUT_US + 2.0,
              $sformatf("%.2f us after the check began", end_us - entered_us[CHECK_ZERO]));
        check("pick_at_limit", frequency[5:0] == 6'd63 || frequency[5:0] == 6'd0, $sformatf("code %0d", frequency[5:0]));
        check("never_valid", !valid_seen && !rx_valid, "");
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

    task automatic override_sweep_case();
        int wrong_codes;
        int wrong_steps;
        int model_disagrees;
        bit wrap_ok;
        train(CTRL_RESET, 250.0);
        expect_locked(TRAINING_LIMIT_US);

        sweep(1, wrong_codes, wrong_steps, wrap_ok, model_disagrees);
        check("sweep_up_mapping", wrong_codes == 0 && model_disagrees == 0,
              $sformatf("%0d codes wrong, %0d read differently by the ring", wrong_codes, model_disagrees));
        check("sweep_up_steps", wrong_steps == 0 && wrap_ok, $sformatf("%0d steps wrong", wrong_steps));

        sweep(-1, wrong_codes, wrong_steps, wrap_ok, model_disagrees);
        check("sweep_down_mapping", wrong_codes == 0 && model_disagrees == 0,
              $sformatf("%0d codes wrong, %0d read differently by the ring", wrong_codes, model_disagrees));
        check("sweep_down_steps", wrong_steps == 0 && wrap_ok, $sformatf("%0d steps wrong", wrong_steps));

        // release, then retrain through the restart bit
        apb_write(OVERRIDE, '0);
        apb_write(CTRL, CTRL_RESET | 32'h1);
        start_us = now_us();
        end_us = -1.0;
        #1000000;
        while (!dut.locked && !dut.failed && now_us() - start_us < 250.0)
            #1000;
        if (dut.locked || dut.failed) end_us = now_us();
        check("restart_relocks", dut.locked && end_us - start_us <= TRAINING_LIMIT_US,
              $sformatf("%.2f us", end_us - start_us));
    endtask

    task automatic silent_case();
        logic [31:0] status;
        train(CTRL_RESET, 250.0);
        #2000000;
        apb_read(STATUS, status);
        check("not_locked", !dut.locked && status[3:0] != LOCKED, $sformatf("state %0d", status[3:0]));
        check("no_prbs_lock", !prbs_lock_seen, "");
        check("fails_cdr_or_prbs", dut.failed && (status[6:4] == CAUSE_CDR || status[6:4] == CAUSE_PRBS),
              $sformatf("cause %0d", status[6:4]));
        check("never_valid", !valid_seen && !rx_valid, "");
        expect_counts_clean(2);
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
            default: $fatal(1, "no case %s", case_name);
        endcase
        $display("clk125_max_mhz = %.3f", 1.0e6 / lane.division.shortest_clk125_ps);
        $display("verdict %s checks=%0d failed=%0d", case_name, checks, failed);
        $finish;
    end

endmodule
