`timescale 1ns / 1ps

module reset_tb;

    logic        rst_n = 1'b0;
    logic        clk250 = 1'b0;
    logic        clk125 = 1'b0;
    logic        ref125 = 1'b0;
    logic        clktrack = 1'b0;
    logic        pclk = 1'b0;
    logic        presetn = 1'b0;
    logic [7:0]  data_word = 8'h00;
    logic [7:0]  edge_word = 8'h00;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = 8'h00;
    logic [31:0] pwdata = 32'h0;

    logic [1:0]  band;
    logic [3:0]  fine;
    logic [31:0] inj;
    logic [47:0] trim;
    logic        cal;
    logic [15:0] rx_data;
    logic [15:0] rx_edge;
    logic        rx_valid;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;

    lane_ctrl dut (.*);

    // clocks unrelated in phase, as they are before the ring locks
    always #2.0 clk250 = ~clk250;
    always #4.0 clk125 = ~clk125;
    always #4.1 ref125 = ~ref125;
    always #3.9 clktrack = ~clktrack;
    always #5.3 pclk = ~pclk;

    function automatic int unknown_bits();
        logic [186:0] outputs;
        int count = 0;
        outputs = {band, fine, inj, trim, cal, rx_data, rx_edge, rx_valid, prdata, pready, pslverr};
        for (int i = 0; i < $bits(outputs); i++)
            if ($isunknown(outputs[i]))
                count++;
        return count;
    endfunction

    int worst = 0;
    int found;

    // sample in reset, then after release while the sequencer runs
    initial begin
        #15;
        found = unknown_bits();
        if (found > worst) worst = found;
        #5;
        rst_n = 1'b1;
        presetn = 1'b1;
        #200;
        rst_n = 1'b0;
        presetn = 1'b0;
        #3;
        found = unknown_bits();
        if (found > worst) worst = found;
        #100;
        found = unknown_bits();
        if (found > worst) worst = found;
        rst_n = 1'b1;
        presetn = 1'b1;
        for (int sample = 0; sample < 200; sample++) begin
            #10;
            found = unknown_bits();
            if (found > worst) worst = found;
        end
        $display("unknown_outputs = %0d", worst);
        $finish;
    end

endmodule
