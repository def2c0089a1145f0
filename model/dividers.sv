`timescale 1ps / 1fs

module dividers
    import lane_model_pkg::*;
(
    input  logic ck5,
    input  logic reference,
    output logic clk250,
    output logic clk125,
    output logic ref125
);

    real clk250_delay_ps;
    real clk125_delay_ps;
    real ref125_delay_ps;
    logic [1:0] johnson;
    random_stream start;

    // shortest clk125 period seen, for the highest frequency that the logic must meet
    real last_clk125 = -1.0;
    real shortest_clk125_ps = 1.0e9;

    longint stream_seed;

    initial begin
        clk250_delay_ps = number_of("clk250_delay_ps");
        clk125_delay_ps = number_of("clk125_delay_ps");
        ref125_delay_ps = number_of("ref125_delay_ps");
        // each delay waits inside its always block, so it must end before the next input edge
        assert (clk250_delay_ps >= 0.0 && clk250_delay_ps < 2000.0 && clk125_delay_ps >= 0.0
                && clk125_delay_ps < 4000.0 && ref125_delay_ps >= 0.0 && ref125_delay_ps < 2000.0)
        else $fatal(1, "dividers: a delay is negative or not shorter than its input clock's period");

        // neither divider has a reset, so each powers up in a state of its own
        // the seed goes through a variable: Verilator 5.046 passed a constant to new() for the expression
        stream_seed = int_plusarg("seed", 1) * 977 + 5;
        start = new(stream_seed);
        clk250 = start.uniform() < 0.5;
        clk125 = start.uniform() < 0.5;
        johnson = 2'(int'($floor(start.uniform() * 4.0)));
        ref125 = johnson[1];
    end

    always @(posedge ck5) begin
        #(clk250_delay_ps);
        clk250 = ~clk250;
    end

    always @(posedge clk250) begin
        #(clk125_delay_ps);
        clk125 = ~clk125;
        if (clk125) begin
            if (last_clk125 >= 0.0 && $realtime - last_clk125 < shortest_clk125_ps)
                shortest_clk125_ps = $realtime - last_clk125;
            last_clk125 = $realtime;
        end
    end

    always @(posedge reference) begin
        #(ref125_delay_ps);
        johnson = {johnson[0], ~johnson[1]};
        ref125 = johnson[1];
    end

endmodule
