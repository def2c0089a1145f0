`timescale 1ns / 1ps

module cdr_equiv_tb;

    // slow, slew_run, slew_step and proportional, every combination once
    localparam int SETTINGS = 2 * 16 * 128 * 64;
    localparam int SETTING_CYCLES = 2;
    // odd, so that stepping by it modulo SETTINGS visits every setting once, and it steps every field
    localparam int SETTING_STRIDE = 139329;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              decode_rst_n = 1'b0;
    logic              run = 1'b0;
    logic              slow = 1'b0;
    logic [5:0]        proportional = '0;
    logic [6:0]        slew_step = '0;
    logic [3:0]        slew_run = '0;
    logic [15:0]       next_data = '0;
    logic [15:0]       next_edges = '0;
    logic [5:0]        gold_code;
    logic signed [9:0] gold_integral;
    logic              gold_locked;
    logic [31:0]       gold_inj;
    logic [5:0]        gate_code;
    logic signed [9:0] gate_integral;
    logic              gate_locked;
    logic [31:0]       gate_inj;

    cdr_stage_reference gold (
        .clk(clk), .rst_n(rst_n), .decode_rst_n(decode_rst_n), .run(run), .slow(slow),
        .proportional(proportional), .slew_step(slew_step), .slew_run(slew_run),
        .next_data(next_data), .next_edges(next_edges),
        .code(gold_code), .integral(gold_integral), .locked(gold_locked), .inj(gold_inj)
    );

    cdr_stage gate (
        .clk(clk), .rst_n(rst_n), .decode_rst_n(decode_rst_n), .run(run), .slow(slow),
        .proportional(proportional), .slew_step(slew_step), .slew_run(slew_run),
        .next_data(next_data), .next_edges(next_edges),
        .code(gate_code), .integral(gate_integral), .locked(gate_locked), .inj(gate_inj)
    );

    always #4 clk = ~clk;

    integer      seed = 1;
    integer      first_seed;
    int          sweep = SETTINGS;
    int          setting = 0;
    int          stretch = 0;
    int          transitions = 2;
    int          lateness = 2;
    int          run_left = 0;
    int          cycles = 0;
    int          settings = 0;
    int          mismatches = 0;
    int          slew_updates = 0;
    int          held_updates = 0;
    int          saturated_cycles = 0;
    int          locked_cycles = 0;
    int          resets = 0;

    function automatic int unsigned draw(int unsigned top);
        return $unsigned($random(seed)) % (top + 1);
    endfunction

    // a mask with a quarter of its bits set for each step of density from 0 to 4
    function automatic logic [15:0] mask(int density);
        logic [15:0] first;
        logic [15:0] second;
        first = 16'(draw(16'hFFFF));
        second = 16'(draw(16'hFFFF));
        case (density)
            0: return '0;
            1: return first & second;
            2: return first;
            3: return first | second;
            default: return '1;
        endcase
    endfunction

    // the next word: transitions at the set bits of one mask, and each pair i + 1 with a transition voting
    // late where a second mask is set; the last edge serves the first pair of the word after
    task automatic make_word();
        logic [15:0] data;
        logic [15:0] late;
        logic [15:0] later;
        data = mask(transitions);
        data ^= data << 1;
        data ^= data << 2;
        data ^= data << 4;
        data ^= data << 8;
        data ^= {16{next_data[15]}};
        late = mask(lateness);
        later = {1'(draw(1)), data[15:1]};
        next_data = data;
        next_edges = (late & later) | (~late & data);
    endtask

    // outputs and the phase compared before every rising edge
    always @(negedge clk) begin
        cycles++;
        if (gold_code !== gate_code || gold_integral !== gate_integral || gold_locked !== gate_locked
            || gold_inj !== gate_inj || gold.filter.phase !== gate.filter.phase) begin
            if (mismatches < 5)
                $display("mismatch at %0t: code %0d %0d integral %0d %0d locked %0d %0d inj %h %h", $time,
                         gold_code, gate_code, gold_integral, gate_integral, gold_locked, gate_locked,
                         gold_inj, gate_inj);
            mismatches++;
        end
        if (gold.filter.update && gold.filter.slewing && (gold.filter.vote_up || gold.filter.vote_down))
            slew_updates++;
        if (gold.filter.update && (gold.filter.early_held != '0 || gold.filter.late_held != '0))
            held_updates++;
        if (gold_integral == 10'sd511 || gold_integral == -10'sd511)
            saturated_cycles++;
        if (gold_locked)
            locked_cycles++;
    end

    initial begin
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        first_seed = seed;
        if (!$value$plusargs("settings=%d", sweep))
            sweep = SETTINGS;

        #10;
        rst_n = 1'b1;
        decode_rst_n = 1'b1;
        @(posedge clk);
        #1;

        for (int index = 0; index < sweep; index++) begin
            {slow, slew_run, slew_step, proportional} = 18'(setting);
            setting = (setting + SETTING_STRIDE) % SETTINGS;
            settings++;

            repeat (SETTING_CYCLES) begin
                // stretches of words of one kind, now and then long enough to drive the integral to its limit
                if (stretch == 0) begin
                    transitions = draw(7) == 0 ? 0 : 1 + int'(draw(3));
                    lateness = draw(4);
                    stretch = draw(40) == 0 ? 400 + int'(draw(800)) : 1 + int'(draw(39));
                end
                stretch--;
                make_word();

                // run drops now and then, and either reset is asserted for a cycle
                if (run_left == 0) begin
                    run = draw(15) != 0;
                    run_left = run ? 1 + int'(draw(299)) : 1 + int'(draw(5));
                end
                run_left--;
                rst_n = draw(9999) != 0;
                decode_rst_n = draw(9999) != 0;
                if (!rst_n || !decode_rst_n)
                    resets++;

                @(posedge clk);
                #1;
            end
        end

        @(negedge clk);
        $display("seed = %0d", first_seed);
        $display("settings = %0d", settings);
        $display("cycles = %0d", cycles);
        $display("slew_updates = %0d", slew_updates);
        $display("held_updates = %0d", held_updates);
        $display("saturated_cycles = %0d", saturated_cycles);
        $display("locked_cycles = %0d", locked_cycles);
        $display("resets = %0d", resets);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
