`timescale 1ns / 1ps

module cdr_tb;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              run = 1'b0;
    logic              slow = 1'b0;
    logic              single_step = 1'b0;
    logic [15:0]       data = '0;
    logic [15:0]       edges = '0;
    logic [5:0]        code_next;
    logic [5:0]        code;
    logic signed [9:0] integral;
    logic              locked;

    // alternating data puts a transition in all 16 pairs, and the edge word decides each vote
    localparam logic [15:0] ALTERNATING = 16'hAAAA;
    localparam logic [15:0] ALL_LATE = 16'h5555;
    localparam logic [15:0] ALL_EARLY = 16'hAAAA;
    localparam logic [15:0] MOSTLY_LATE = 16'h555A;
    // edge 15 votes in the next word's first pair, so these suit a late word followed by an early one
    localparam logic [15:0] LATE_BEFORE_EARLY = 16'hD555;
    localparam logic [15:0] EARLY_BEFORE_LATE = 16'h2AAA;

    cdr_filter dut (
        .clk(clk), .rst_n(rst_n), .run(run), .slow(slow), .single_step(single_step), .data(data), .edges(edges),
        .code_next(code_next), .code(code), .integral(integral), .locked(locked)
    );

    always #4 clk = ~clk;

    int failed = 0;
    int start_code;
    int start_integral;
    int wrapped = 0;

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

    always @(posedge clk)
        if (run && code == 6'd62 && code_next == 6'd0)
            wrapped++;

    initial begin
        #20;
        rst_n = 1'b1;
        @(posedge clk);
        #1;
        check("reset_code", code == 0 && integral == 0, code);

        send(ALTERNATING, ALL_LATE, 4);
        check("held_without_run", code == 0 && integral == 0, code);

        // one word of late pairs sets the boundary pair for the next
        run = 1'b1;
        send(ALTERNATING, ALL_LATE, 1);
        start_code = code;
        start_integral = integral;
        send(ALTERNATING, ALL_LATE, 8);
        check("unanimous_late_two_lsb", moved(start_code) == 16, moved(start_code));
        check("integral_counts_votes", integral == start_integral + 8, integral);

        start_code = code;
        send(ALTERNATING, ALL_EARLY, 5);
        start_code = code;
        send(ALTERNATING, ALL_EARLY, 4);
        check("unanimous_early_two_lsb", moved(start_code) == -8, moved(start_code));

        single_step = 1'b1;
        start_code = code;
        send(ALTERNATING, ALL_EARLY, 4);
        check("single_step_one_lsb", moved(start_code) == -4, moved(start_code));
        single_step = 1'b0;

        send(ALTERNATING, MOSTLY_LATE, 1);
        start_code = code;
        send(ALTERNATING, MOSTLY_LATE, 4);
        check("majority_late_one_lsb", moved(start_code) == 4, moved(start_code));

        // with no transitions only the integral moves the phase, integral / 1024 LSB an update
        send(ALTERNATING, ALL_LATE, 120);
        check("wraps_by_one_step", wrapped > 0, wrapped);
        send(16'h0000, 16'h0000, 1);
        start_code = code;
        start_integral = integral;
        send(16'h0000, 16'h0000, 128);
        check("integral_held_without_votes", integral == start_integral, integral);
        check("integral_moves_phase", moved(start_code) >= start_integral / 8 - 1 && moved(start_code) <= start_integral / 8 + 1,
              moved(start_code));

        send(ALTERNATING, ALL_LATE, 600);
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
        while (dut.skip)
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
