`timescale 1ps / 1fs

module lane_open;
    import lane_model_pkg::*;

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
    logic        clktrack;
    real         temperature_c;

    lane_model lane (.*);

    // the ring's own table temperature unless a case moves it
    initial temperature_c = number_of("ring_table_c");

    function automatic logic [31:0] injection(int code);
        logic [31:0] bits = '0;
        int step = code / 8;
        int moved = code % 8;
        if (code < 0) return '0;
        bits[4 * step +: 4] = 4'(8 - moved);
        bits[4 * ((step + 1) % 8) +: 4] = 4'(moved);
        return bits;
    endfunction

    // received bits against the victim's rule, b[k] = b[k - 7] xor b[k - 6] or b[k - 31] xor b[k - 28]
    logic [30:0] history;
    int length;
    int tap;
    longint received = 0;
    longint checked = 0;
    longint errors = 0;
    longint ones = 0;
    longint warmup;

    always @(posedge clk250) begin
        for (int i = 0; i < 8; i++) begin
            automatic logic value = data_word[i];
            if (received >= warmup) begin
                checked++;
                ones += longint'(value);
                if (value != (history[length - 1] ^ history[tap - 1])) errors++;
            end
            history = {history[29:0], value};
            received++;
        end
    end

    initial begin
        longint length_ui;
        int frequency_code;
        cal = 1'(int_plusarg("cal", 0));
        frequency_code = int'(int_plusarg("freq_code", 0));
        assert (frequency_code >= 0 && frequency_code < CODES) else $fatal(1, "+freq_code outside 0..63");
        {band, fine} = 6'(frequency_code);
        inj = injection(int'(int_plusarg("code", -1)));
        for (int field = 0; field < 8; field++) begin
            automatic longint value = int_plusarg($sformatf("trim%0d", field), 0);
            assert (value >= -31 && value <= 31) else $fatal(1, "+trim%0d outside -31..31", field);
            trim[6 * field +: 6] = value < 0 ? {1'b1, 5'(-value)} : {1'b0, 5'(value)};
        end
        warmup = int_plusarg("warmup_ui", 200);
        length = int_plusarg("prbs", 7) == 31 ? 31 : 7;
        tap = length == 31 ? 28 : 6;
        length_ui = int_plusarg("ui", 4000);
        #(TX_START_PS + length_ui * UI_PS);
        $display("bits_checked = %0d", checked);
        // a stuck word passes the rule, so it counts as wrong throughout
        $display("bit_errors = %0d", ones == 0 ? checked : errors);
        $display("clk125_max_mhz = %.3f", 1.0e6 / lane.division.shortest_clk125_ps);
        $display("model_time_us = %.3f", $realtime / 1.0e6);
        $finish;
    end

endmodule
