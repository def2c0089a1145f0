`timescale 1ps / 1ps

module pick_tb;

    logic        ref125 = 1'b0;
    logic        clk125 = 1'b0;
    logic        rst_n = 1'b0;
    logic        pick_start = 1'b0;
    logic        check_start = 1'b0;
    logic        done;
    logic [5:0]  code;
    logic [11:0] count;
    logic [11:0] pick_count;

    real slowest_ps;
    real step;
    real half_ps;

    freq_pick dut (
        .ref125(ref125), .ref_rst_n(rst_n), .clk125(clk125), .count_rst_n(rst_n),
        .pick_start(pick_start), .check_start(check_start), .done(done),
        .code(code), .count(count), .pick_count(pick_count)
    );

    always #4000 ref125 = ~ref125;

    // a ring whose frequency rises by the same fraction at every code
    always begin
        half_ps = slowest_ps / (2.0 * (1.0 + step * code));
        #(half_ps) clk125 = ~clk125;
    end

    initial begin
        if (!$value$plusargs("slowest_ps=%f", slowest_ps)) slowest_ps = 12000.0;
        if (!$value$plusargs("step=%f", step)) step = 0.0125;
        #20000;
        rst_n = 1'b1;
        @(posedge ref125);
        pick_start <= 1'b1;
        @(posedge ref125);
        pick_start <= 1'b0;
        @(posedge done);
        @(posedge ref125);
        $display("picked %0d count %0d", code, pick_count);
        check_start <= 1'b1;
        @(posedge ref125);
        check_start <= 1'b0;
        @(posedge done);
        @(posedge ref125);
        $display("checked %0d count %0d", code, count);
        $finish;
    end

endmodule
