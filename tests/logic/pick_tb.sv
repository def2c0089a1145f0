`timescale 1ps / 1ps

module pick_tb;

    logic        ref125 = 1'b0;
    logic        clk125 = 1'b0;
    logic        rst_n = 1'b0;
    logic        clear = 1'b0;
    logic        pick_start = 1'b0;
    logic        check_start = 1'b0;
    logic        done;
    logic [5:0]  code;
    logic [11:0] count;
    logic [11:0] pick_count;

    real slowest_ps;
    real step;
    real half_ps;
    real ring_mhz [64];
    bit  from_table = 1'b0;
    int  clear_after_ns;
    bit  checking = 1'b0;
    bit  ring_set = 1'b0;

    freq_pick dut (
        .ref125(ref125), .ref_rst_n(rst_n), .clk125(clk125), .count_rst_n(rst_n),
        .clear(clear), .pick_start(pick_start), .check_start(check_start), .done(done),
        .code(code), .count(count), .pick_count(pick_count)
    );

    always #4000 ref125 = ~ref125;

    // a ring from a table of frequencies, clk125 a quarter of it, or one that rises by the same fraction a code
    always begin
        wait (ring_set);
        // the code is unknown until the first edges after reset
        if ($isunknown(code))
            half_ps = 4000.0;
        else if (from_table)
            half_ps = 1.0e6 / (2.0 * ring_mhz[code] / 4.0);
        else
            half_ps = slowest_ps / (2.0 * (1.0 + step * code));
        #(half_ps) clk125 = ~clk125;
    end

    // every count of the search, in order
    always @(posedge ref125)
        if (dut.measured && !checking)
            $display("count %0d %0d", code, dut.result);

    task automatic read_table(string path);
        int handle;
        int found;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "cannot open %s", path);
        for (int index = 0; index < 64; index++) begin
            found = $fscanf(handle, "%f", ring_mhz[index]);
            if (found != 1 || ring_mhz[index] <= 0.0) $fatal(1, "%s holds no frequency for code %0d", path, index);
        end
        $fclose(handle);
        from_table = 1'b1;
    endtask

    initial begin
        string path;
        if (!$value$plusargs("slowest_ps=%f", slowest_ps)) slowest_ps = 12000.0;
        if (!$value$plusargs("step=%f", step)) step = 0.0125;
        if ($value$plusargs("table=%s", path)) read_table(path);
        ring_set = 1'b1;
        #20000;
        rst_n = 1'b1;

        // a pick cut short by a clear, which the next pick must not notice
        if ($value$plusargs("clear_after_ns=%d", clear_after_ns)) begin
            @(posedge ref125) pick_start <= 1'b1;
            @(posedge ref125) pick_start <= 1'b0;
            #(clear_after_ns * 1000);
            @(posedge ref125) clear <= 1'b1;
            @(posedge ref125) clear <= 1'b0;
            @(posedge ref125);
            $display("cleared %0d count %0d", code, pick_count);
        end

        @(posedge ref125) pick_start <= 1'b1;
        @(posedge ref125) pick_start <= 1'b0;
        @(posedge done);
        @(posedge ref125);
        $display("picked %0d count %0d", code, pick_count);
        checking = 1'b1;
        @(posedge ref125) check_start <= 1'b1;
        @(posedge ref125) check_start <= 1'b0;
        @(posedge done);
        @(posedge ref125);
        $display("checked %0d count %0d", code, count);
        $finish;
    end

endmodule
