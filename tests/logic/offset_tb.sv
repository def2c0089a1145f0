`timescale 1ns / 1ps

module offset_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [15:0] data;
    logic [15:0] edges;
    logic [47:0] trim;
    logic [7:0]  cal_fail;
    logic        done;
    logic [7:0]  decision;
    logic [7:0]  delayed [4];

    // offsets in trim steps, slicers 6 and 7 beyond the trim range
    real offset [8] = '{-12.4, 7.6, 0.3, -0.6, 30.5, -29.7, -40.0, 31.5};
    int  expected [8] = '{12, -7, -0, 0, -30, 29, 31, -31};
    bit  expected_fail [8] = '{0, 0, 0, 0, 0, 0, 1, 1};

    offset_cal dut (
        .clk(clk), .rst_n(rst_n), .start(start), .data(data), .edges(edges),
        .trim(trim), .cal_fail(cal_fail), .done(done)
    );

    always #4 clk = ~clk;

    function automatic int trim_value(int k);
        logic [5:0] field = trim[6*k +: 6];
        return field[5] ? -int'(field[4:0]) : int'(field[4:0]);
    endfunction

    // a slicer with no input: high while its threshold, offset plus trim, is below zero
    always_comb
        for (int k = 0; k < 8; k++)
            decision[k] = (offset[k] + real'(trim_value(k))) < 0.0;

    always_ff @(posedge clk) begin
        delayed[0] <= decision;
        for (int stage = 1; stage < 4; stage++)
            delayed[stage] <= delayed[stage-1];
    end

    always_comb
        for (int slot = 0; slot < 4; slot++) begin
            data[4*slot +: 4] = delayed[3][3:0];
            edges[4*slot +: 4] = delayed[3][7:4];
        end

    int failed = 0;
    int sign_ok;

    initial begin
        #20;
        rst_n = 1'b1;
        @(posedge clk);
        start <= 1'b1;
        wait (done);
        @(posedge clk);
        #1;
        for (int k = 0; k < 8; k++) begin
            sign_ok = expected[k] != 0 || trim[6*k+5] == (offset[k] > 0.0);
            if (trim_value(k) != expected[k] || !sign_ok || cal_fail[k] != expected_fail[k]) begin
                failed++;
                $display("check slicer %0d FAIL trim %0d cal_fail %0d", k, trim_value(k), cal_fail[k]);
            end else begin
                $display("check slicer %0d pass trim %0d cal_fail %0d", k, trim_value(k), cal_fail[k]);
            end
        end
        start <= 1'b0;
        wait (!done);
        $display("failed %0d", failed);
        $finish;
    end

    initial begin
        #20000;
        $display("failed timeout");
        $finish;
    end

endmodule
