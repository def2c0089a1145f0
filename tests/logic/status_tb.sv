`timescale 1ns / 1ps

module status_tb;

    localparam logic [3:0] LOCKED = 4'd11;
    localparam logic [3:0] FAIL = 4'd12;
    localparam logic [3:0] CHECK_TURN = 4'd13;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        restart = 1'b0;
    logic        pick_start;
    logic        check_start;
    logic        pick_done = 1'b0;
    logic [11:0] count = '0;
    logic [11:0] pick_count = '0;
    logic        offset_done = 1'b0;
    logic        cdr_locked = 1'b0;
    logic        prbs_lock = 1'b0;
    logic        cal;
    logic        offset_start;
    logic        cdr_run;
    logic        data_run;
    logic        inj_enable;
    logic [31:0] inj;
    logic [3:0]  state;
    logic [2:0]  cause;
    logic        locked;
    logic        failed;
    logic [11:0] count_zero;
    logic [11:0] count_four;
    logic [11:0] count_turn;
    logic [15:0] train_time;

    // lock-check counts a ring would give: 1024 static, 4 more while the code turns, or a free ring's 1100
    bit free_ring = 1'b0;

    train_seq dut (
        .clk(clk), .rst_n(rst_n), .restart(restart),
        .pick_start(pick_start), .check_start(check_start), .pick_done(pick_done), .count(count),
        .pick_count(pick_count), .apb_override(1'b0), .apb_code(6'd0),
        .offset_done(offset_done), .cal_fail_any(1'b0), .cdr_locked(cdr_locked), .prbs_lock(prbs_lock),
        .cal(cal), .offset_start(offset_start), .cdr_run(cdr_run), .data_run(data_run),
        .inj_enable(inj_enable), .decoded_inj(32'h0000_0008), .inj(inj),
        .state(state), .cause(cause), .locked(locked), .failed(failed),
        .count_zero(count_zero), .count_four(count_four), .count_turn(count_turn), .train_time(train_time)
    );

    always #4 clk = ~clk;

    // pick and counts answered after ten cycles, the data side's levels after a few
    always @(posedge clk) begin
        if (pick_start || check_start) begin
            repeat (10) @(posedge clk);
            pick_count <= 12'd512;
            count <= free_ring ? 12'd1100 : (state == CHECK_TURN ? 12'd1028 : 12'd1024);
            pick_done <= 1'b1;
            @(posedge clk);
            pick_done <= 1'b0;
        end
    end

    always @(posedge clk) begin
        offset_done <= offset_start;
        cdr_locked <= cdr_run;
        prbs_lock <= data_run;
    end

    // each status against the state register: it may change only on a clk edge, and after every edge
    // it must show the state that the register held through the cycle before
    real        edge_ns = -1.0;
    logic [3:0] state_held = '0;
    int         locked_off_edge = 0;
    int         failed_off_edge = 0;
    int         locked_wrong = 0;
    int         failed_wrong = 0;
    int         locked_changes = 0;
    int         failed_changes = 0;

    always @(posedge clk) begin
        edge_ns = $realtime;
        state_held = state;
    end

    always @(locked)
        if (rst_n) begin
            locked_changes++;
            if ($realtime != edge_ns) locked_off_edge++;
        end

    always @(failed)
        if (rst_n) begin
            failed_changes++;
            if ($realtime != edge_ns) failed_off_edge++;
        end

    always @(negedge clk)
        if (rst_n && edge_ns > 0.0) begin
            if (locked !== (state_held == LOCKED)) locked_wrong++;
            if (failed !== (state_held == FAIL)) failed_wrong++;
        end

    int checks = 0;
    int failures = 0;

    task automatic check(string name, bit ok, string detail);
        checks++;
        if (!ok) failures++;
        $display("check %s %s %s", name, ok ? "pass" : "FAIL", detail);
    endtask

    task automatic wait_for(logic [3:0] target);
        for (int cycle = 0; cycle < 40000 && state != target; cycle++)
            @(posedge clk);
    endtask

    task automatic pulse_restart();
        @(posedge clk);
        restart <= 1'b1;
        @(posedge clk);
        restart <= 1'b0;
    endtask

    initial begin
        #20;
        rst_n = 1'b1;

        // to LOCKED, restart, to FAIL with a free ring's count, restart, and to LOCKED again
        wait_for(LOCKED);
        repeat (20) @(posedge clk);
        check("reached_locked", state == LOCKED, $sformatf("state %0d", state));
        pulse_restart();
        free_ring = 1'b1;
        wait_for(FAIL);
        repeat (20) @(posedge clk);
        check("reached_fail", state == FAIL, $sformatf("state %0d", state));
        free_ring = 1'b0;
        pulse_restart();
        wait_for(LOCKED);
        repeat (20) @(posedge clk);

        check("locked_on_edges", locked_changes >= 3 && locked_off_edge == 0,
              $sformatf("%0d changes, %0d off a clk edge", locked_changes, locked_off_edge));
        check("failed_on_edges", failed_changes >= 2 && failed_off_edge == 0,
              $sformatf("%0d changes, %0d off a clk edge", failed_changes, failed_off_edge));
        check("locked_registered", locked_wrong == 0,
              $sformatf("%0d cycles not one cycle behind the state register", locked_wrong));
        check("failed_registered", failed_wrong == 0,
              $sformatf("%0d cycles not one cycle behind the state register", failed_wrong));
        $display("failed %0d", failures);
        $finish;
    end

endmodule
