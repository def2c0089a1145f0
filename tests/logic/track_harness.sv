`timescale 1ps / 1fs

module track_harness;

    localparam int POINTS = 16;

    logic               ref125 = 1'b0;
    logic               clk125 = 1'b0;
    logic               clktrack = 1'b0;
    logic               rst_n = 1'b0;
    logic               enable = 1'b0;
    logic               locked = 1'b0;
    logic               train_start = 1'b0;
    logic               train_done = 1'b0;
    logic [11:0]        main_count = '0;
    logic [5:0]         pick_code = '0;
    logic [5:0]         limit = '0;
    logic [13:0]        shift_step = '0;
    logic               tracking;
    logic [5:0]         code;
    logic [9:0]         steps;
    logic signed [11:0] estimate;
    logic [11:0]        train_main;
    logic [11:0]        train_track;
    logic [15:0]        shift;
    logic [5:0]         ring_code;

    real period_ps [POINTS][64];
    real train_ps = 0.0;
    int  point = -1;
    int  points = 0;
    int  windows = 0;
    int  window_limit = 0;
    int  step = 0;

    freq_track dut (
        .ref125(ref125), .ref_rst_n(rst_n), .clear(1'b0), .enable(enable), .locked(locked), .limit(limit),
        .pick_code(pick_code), .train_start(train_start), .train_done(train_done), .main_count(main_count),
        .tracking(tracking), .code(code), .steps(steps), .estimate(estimate), .train_main(train_main),
        .train_track(train_track), .clktrack(clktrack), .track_rst_n(rst_n), .clk125(clk125), .data_rst_n(rst_n),
        .shift_step(shift_step), .shift(shift), .ring_code(ring_code)
    );

    always #4000 ref125 = ~ref125;

    // clk125 a little off the reference, as a locked ring's clock moves against ref125
    always #4001.3 clk125 = ~clk125;

    // the tracking ring divided by four, at the training condition until the first point, then on the rings' code
    always begin
        if (point < 0) begin
            #(train_ps / 2.0) clktrack = ~clktrack;
        end else if (period_ps[point][ring_code] > 0.0) begin
            #(period_ps[point][ring_code] / 2.0) clktrack = ~clktrack;
        end else begin
            $display("need point=%0d code=%0d", point, ring_code);
            $finish;
        end
    end

    // each decision as the window is read
    always @(posedge ref125) begin
        if (point >= 0 && dut.state == dut.DECIDE) begin
            step = dut.too_slow && dut.code != 6'd63 ? 1 : dut.too_fast && dut.code != 6'd0 ? -1 : 0;
            $display("window point=%0d code=%0d estimate=%0d step=%0d", point, dut.code, dut.residual, step);
            windows = windows + 1;
            if (step == 0) begin
                $display("hold point=%0d code=%0d", point, dut.code);
                windows = 0;
                point = point + 1;
                if (point == points) begin
                    $display("done steps=%0d", steps);
                    $finish;
                end
            end else if (windows == window_limit) begin
                $display("stepping point=%0d code=%0d", point, dut.code);
                $finish;
            end
        end
    end

    always @(posedge clk125) begin
        if (shift != '0)
            $display("shift point=%0d value=%0d ring_code=%0d", point, $signed(shift), ring_code);
    end

    initial begin
        string table_path;
        int    file;
        int    read;
        int    at_point;
        int    at_code;
        int    number;
        int    pick;
        int    main;
        real   period;

        foreach (period_ps[p, c])
            period_ps[p][c] = 0.0;
        if (!$value$plusargs("table=%s", table_path)) $fatal(1, "no +table");
        if (!$value$plusargs("points=%d", points)) $fatal(1, "no +points");
        if (!$value$plusargs("windows=%d", window_limit)) $fatal(1, "no +windows");
        if (!$value$plusargs("train_ps=%f", train_ps)) $fatal(1, "no +train_ps");
        if (!$value$plusargs("pick_code=%d", pick)) $fatal(1, "no +pick_code");
        if (!$value$plusargs("main_count=%d", main)) $fatal(1, "no +main_count");
        if (!$value$plusargs("limit=%d", number)) $fatal(1, "no +limit");
        limit = 6'(number);
        if (!$value$plusargs("shift=%d", number)) $fatal(1, "no +shift");
        shift_step = 14'(number);
        if (points < 1 || points > POINTS || window_limit < 1 || !(train_ps > 0.0)) $fatal(1, "bad settings");
        pick_code = 6'(pick);
        main_count = 12'(main);

        file = $fopen(table_path, "r");
        if (file == 0) $fatal(1, "cannot open %s", table_path);
        while (!$feof(file)) begin
            read = $fscanf(file, "%d %d %f\n", at_point, at_code, period);
            if (read != 3) $fatal(1, "unreadable line in %s", table_path);
            if (at_point < 0 || at_point >= points || at_code < 0 || at_code > 63 || !(period > 0.0))
                $fatal(1, "bad entry %0d %0d %f", at_point, at_code, period);
            period_ps[at_point][at_code] = period;
        end
        $fclose(file);

        // training as train_seq runs it: the window, then the main ring's count two cycles after the reading
        repeat (4) @(posedge ref125);
        rst_n = 1'b1;
        repeat (4) @(posedge ref125);
        train_start <= 1'b1;
        @(posedge ref125);
        train_start <= 1'b0;
        wait (dut.state == dut.READ);
        repeat (3) @(posedge ref125);
        train_done <= 1'b1;
        @(posedge ref125);
        train_done <= 1'b0;
        @(posedge ref125);
        $display("train track=%0d main=%0d", train_track, train_main);

        // locked from here on, each point's table taken as a window is read
        point = 0;
        enable <= 1'b1;
        locked <= 1'b1;
    end

endmodule
