`timescale 1ns / 1ps

module cdr_tb;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              run = 1'b0;
    logic              slow = 1'b0;
    logic [5:0]        proportional = 6'd8;
    logic [6:0]        slew_step = 7'd64;
    logic [3:0]        slew_run = 4'd0;
    logic [15:0]       data = '0;
    logic [15:0]       edges = '0;
    logic              run_seen = 1'b0;
    logic              slow_seen = 1'b0;
    logic [5:0]        proportional_seen = 6'd8;
    logic [6:0]        slew_step_seen = 7'd64;
    logic [3:0]        slew_run_seen = 4'd0;
    logic [5:0]        code_hold;
    logic [5:0]        code_up;
    logic [5:0]        code_down;
    logic              vote_up;
    logic              vote_down;
    logic [5:0]        code_register;
    logic signed [9:0] integral_register;
    logic              locked_register;
    logic [15:0]       phase;
    logic [5:0]        code;
    logic [5:0]        code_next;
    logic signed [9:0] integral;
    logic              locked;
    logic              skip;

    // alternating data puts a transition in all 16 pairs, and the edge word decides each vote
    localparam logic [15:0] ALTERNATING = 16'hAAAA;
    localparam logic [15:0] ALL_LATE = 16'h5555;
    localparam logic [15:0] ALL_EARLY = 16'hAAAA;
    localparam logic [15:0] MOSTLY_LATE = 16'h555A;
    // edge 15 votes in the next word's first pair, so these suit a late word followed by an early one
    localparam logic [15:0] LATE_BEFORE_EARLY = 16'hD555;
    localparam logic [15:0] EARLY_BEFORE_LATE = 16'h2AAA;

    // phase units of 1/1024 LSB, and steps of 1/32 LSB
    localparam int STEP_UNIT = 32;

    cdr_filter dut (
        .clk(clk), .rst_n(rst_n), .run(run_seen), .slow(slow_seen),
        .proportional(proportional_seen), .slew_step(slew_step_seen), .slew_run(slew_run_seen),
        .next_data(data), .next_edges(edges), .shift(16'd0),
        .code_hold(code_hold), .code_up(code_up), .code_down(code_down), .vote_up(vote_up), .vote_down(vote_down),
        .code(code_register), .integral(integral_register), .locked(locked_register)
    );

    always #4 clk = ~clk;

    // the filter takes each word an edge before the word votes, as it takes the gearbox's pair, so the bench
    // gives it the controls an edge late and reads the state that the next edge loads, which is the state
    // that the bench's own timing expects
    always @(posedge clk) begin
        run_seen <= run;
        slow_seen <= slow;
        proportional_seen <= proportional;
        slew_step_seen <= slew_step;
        slew_run_seen <= slew_run;
    end

    always_comb begin
        phase = dut.phase_next;
        code = phase[15:10];
        code_next = vote_up ? code_up : vote_down ? code_down : code_hold;
        integral = dut.integral_next;
        if (!run_seen)
            locked = 1'b0;
        else if (dut.update && dut.window == 8'd255)
            locked = dut.ups >= 9'd32 && dut.downs >= 9'd32;
        else
            locked = locked_register;
        skip = run_seen && slow_seen && !dut.skip;
    end

    int failed = 0;
    int start_code;
    int start_integral;
    int start_phase;
    int wrapped = 0;
    int long_steps = 0;

    task automatic check(string name, bit ok, int value);
        if (!ok) failed++;
        $display("check %s %s %0d", name, ok ? "pass" : "FAIL", value);
    endtask

    task automatic send(logic [15:0] data_word, logic [15:0] edge_word, int words);
        repeat (words) begin
            data <= data_word;
            edges <= edge_word;
            @(posedge clk);
            #1;
        end
    endtask

    function automatic int moved(int from);
        return ((int'(code) - from + 96) % 64) - 32;
    endfunction

    function automatic int phase_moved(int from);
        return ((int'(phase) - from + 98304) % 65536) - 32768;
    endfunction

    // the integral seen by n updates that each move it by direction, starting from start_integral
    function automatic int integral_sum(int updates, int direction);
        return updates * start_integral + direction * updates * (updates - 1) / 2;
    endfunction

    task automatic mark();
        start_code = code;
        start_integral = integral;
        start_phase = phase;
    endtask

    // code steps of more than one LSB, counted while the steps are all below one LSB
    always @(posedge clk)
        if (run_seen && !slow_seen) begin
            if (code_register == 6'd63 && code_next == 6'd0)
                wrapped++;
            if (code_next != code_register && code_next != code_register + 6'd1 && code_next != code_register - 6'd1
                && slew_run_seen == '0)
                long_steps++;
        end

    initial begin
        #20;
        rst_n = 1'b1;
        @(posedge clk);
        #1;
        check("reset_code", code == 0 && integral == 0, code);

        send(ALTERNATING, ALL_LATE, 4);
        check("held_without_run", code == 0 && integral == 0 && phase == 0, code);

        // a quarter LSB a vote, with no slew while the run length is 0, however long the run
        run = 1'b1;
        mark();
        send(ALTERNATING, ALL_LATE, 20);
        check("proportional_late", phase_moved(start_phase) == 20 * 8 * STEP_UNIT + integral_sum(20, 1),
              phase_moved(start_phase));
        check("integral_counts_votes", integral == start_integral + 20, integral);

        mark();
        send(ALTERNATING, ALL_EARLY, 8);
        check("proportional_early", phase_moved(start_phase) == -8 * 8 * STEP_UNIT + integral_sum(8, -1),
              phase_moved(start_phase));

        // a majority takes the same step as a unanimous vote
        send(ALTERNATING, MOSTLY_LATE, 1);
        mark();
        send(ALTERNATING, MOSTLY_LATE, 1);
        check("majority_same_step", phase_moved(start_phase) == 8 * STEP_UNIT + start_integral,
              phase_moved(start_phase));

        // from the fourth agreeing vote on, the slew step
        slew_run = 4'd4;
        mark();
        send(ALTERNATING, ALL_EARLY, 6);
        check("slew_after_run", phase_moved(start_phase) == -(3 * 8 + 3 * 64) * STEP_UNIT + integral_sum(6, -1),
              phase_moved(start_phase));
        mark();
        send(ALTERNATING, ALL_LATE, 1);
        check("slew_ends_on_reversal", phase_moved(start_phase) == 8 * STEP_UNIT + start_integral,
              phase_moved(start_phase));
        slew_run = 4'd0;

        // the code follows the phase modulo 64 and wraps by one step
        send(ALTERNATING, ALL_LATE, 300);
        check("code_steps_one_lsb", wrapped > 0 && long_steps == 0, long_steps);

        // with no transitions only the integral moves the phase, integral / 1024 LSB an update
        send(16'h0000, 16'h0000, 1);
        mark();
        send(16'h0000, 16'h0000, 64);
        check("integral_moves_phase", integral == start_integral && phase_moved(start_phase) == 64 * start_integral,
              phase_moved(start_phase));

        send(ALTERNATING, ALL_LATE, 400);
        check("integral_saturates", integral == 511, integral);
        check("unlocked_one_way", !locked, locked);

        send(ALTERNATING, ALL_EARLY, 1100);
        check("integral_saturates_low", integral == -511, integral);

        // balanced votes lock
        repeat (300) begin
            send(ALTERNATING, ALL_LATE, 1);
            send(ALTERNATING, ALL_EARLY, 1);
        end
        check("locked_when_dithering", locked, locked);

        // every second cycle, the two words vote together
        slow = 1'b1;
        send(ALTERNATING, ALL_LATE, 2);
        start_integral = integral;
        send(ALTERNATING, ALL_LATE, 8);
        check("slow_updates_half", integral == start_integral + 4, integral - start_integral);
        while (skip)
            send(ALTERNATING, ALL_LATE, 1);
        start_integral = integral;
        repeat (4) begin
            send(ALTERNATING, LATE_BEFORE_EARLY, 1);
            send(ALTERNATING, EARLY_BEFORE_LATE, 1);
        end
        check("slow_votes_both_words", integral == start_integral, integral - start_integral);

        run = 1'b0;
        @(posedge clk);
        #1;
        check("unlocked_when_stopped", !locked, locked);
        $display("failed %0d", failed);
        $finish;
    end

endmodule
