`timescale 1ps / 1fs

module ring
    import lane_model_pkg::*;
(
    input  logic [1:0]  band,
    input  logic [3:0]  fine,
    input  logic [31:0] inj,
    input  real         temperature_c,
    output logic [7:0]  ck,
    output real         ideal_ps [CLOCKS]
);

    real free_mhz [CODES];
    real phase_table [CODES][CLOCKS];
    real lock_range;
    real settle_ps;
    real shift_ps_per_pct;
    real table_free_mhz;
    real drift;
    real table_c;
    real jitter_ps;

    // state of the common phase (ck0 against the reference grid) and of each clock's spacing from ck0
    real state_time;
    real phase_ps;
    real spacing_ps [CLOCKS];
    real target_phase;
    real target_spacing [CLOCKS];
    bit  injecting;
    bit  in_range;
    bit  locked;
    int  frequency_code;
    int  rotator_code;
    real control_time;

    real next_rise [CLOCKS];
    real half_period;
    real jittered_rise [CLOCKS];
    real jittered_fall [CLOCKS];
    random_stream noise;

    function automatic real wrap(real delta, real period);
        real folded = delta - period * $floor(delta / period);
        if (folded > period / 2) folded -= period;
        return folded;
    endfunction

    // the table's frequency moved by the temperature's drift from the table's own temperature
    function automatic real free_at(int code);
        return free_mhz[code] * (1.0 + drift * (temperature_c - table_c));
    endfunction

    function automatic real free_period(int code);
        return 1.0e6 / free_at(code);
    endfunction

    // node counts to a rotator code; -1 for no injection
    function automatic int decode(logic [31:0] bits);
        int units [CLOCKS];
        int total = 0;
        int active = 0;
        int first = -1;
        int second = -1;
        for (int node = 0; node < CLOCKS; node++) begin
            units[node] = int'(bits[4 * node +: 4]);
            total += units[node];
            if (units[node] != 0) begin
                active++;
                if (first < 0) first = node;
                else second = node;
            end
        end
        if (active == 0) return -1;
        assert (total == 8 && active <= 2)
        else $error("ring: inj %h injects %0d units on %0d nodes, not 8 on two adjacent nodes", bits, total, active);
        if (active == 1) return 8 * first;
        if (second == first + 1) return 8 * first + units[second];
        assert (first == 0 && second == CLOCKS - 1)
        else $error("ring: inj %h injects nodes %0d and %0d, which are not adjacent", bits, first, second);
        return 8 * second + units[first];
    endfunction

    // phase and spacing at time t, from the state at state_time
    function automatic void evolve(real t, output real phase, output real spacing [CLOCKS]);
        real elapsed = t - state_time;
        real decay;
        if (!(injecting && in_range)) begin
            phase = phase_ps + (1.0 - free_at(frequency_code) / 500.0) * elapsed;
            spacing = spacing_ps;
            return;
        end
        begin
            // slew at the lock range (Adler) while the error is large, then first order
            real error = wrap(phase_ps - target_phase, REF_PERIOD_PS);
            real slew = lock_range * settle_ps;
            real sign = error < 0 ? -1.0 : 1.0;
            if (sign * error > slew) begin
                real linear = (sign * error - slew) / lock_range;
                if (elapsed <= linear) error -= sign * lock_range * elapsed;
                else error = sign * slew * $exp(-(elapsed - linear) / settle_ps);
            end else error *= $exp(-elapsed / settle_ps);
            phase = target_phase + error;
        end
        decay = $exp(-elapsed / settle_ps);
        for (int m = 0; m < CLOCKS; m++)
            spacing[m] = target_spacing[m] + (spacing_ps[m] - target_spacing[m]) * decay;
    endfunction

    function automatic void move_state(real t);
        real spacing [CLOCKS];
        real phase;
        evolve(t, phase, spacing);
        phase_ps = phase;
        spacing_ps = spacing;
        state_time = t;
    endfunction

    function automatic void set_targets(int code);
        real shift = shift_ps_per_pct * 100.0 * (free_at(frequency_code) - table_free_mhz) / 500.0;
        target_phase = phase_table[code][0] - shift;
        target_spacing[0] = 0.0;
        for (int m = 1; m < CLOCKS; m++)
            target_spacing[m] = m * 250.0 + wrap(phase_table[code][m] - phase_table[code][0] - m * 250.0,
                                                  REF_PERIOD_PS);
    endfunction

    // time of the edge that sits spacing after the reference edge at grid, solved against the moving phase
    function automatic real edge_after(real grid, int m);
        real phase;
        real spacing [CLOCKS];
        evolve(grid, phase, spacing);
        for (int pass = 0; pass < 4; pass++) evolve(grid + phase + spacing[m], phase, spacing);
        return grid + phase + spacing[m];
    endfunction

    // the whole cycle's edges are placed at each ck0 edge, so the clocks always keep their order
    function automatic void place_cycle(real t);
        real grid;
        real period;

        // the state restarts from the edge itself, so the phase it holds is always the edges' own
        move_state(t);
        grid = REF_START_PS + REF_PERIOD_PS * $floor((t - REF_START_PS - phase_ps) / REF_PERIOD_PS + 0.5);
        phase_ps = t - grid;

        if (!(injecting && in_range)) begin
            period = free_period(frequency_code);
            for (int m = 1; m < CLOCKS; m++) next_rise[m] = t + m * period / CLOCKS;
            next_rise[0] = t + period;
        end else begin
            for (int m = 1; m < CLOCKS; m++) next_rise[m] = edge_after(grid, m);
            next_rise[0] = edge_after(grid + REF_PERIOD_PS, 0);
            period = next_rise[0] - t;
            assert (period > 0.5 * REF_PERIOD_PS && period < 1.5 * REF_PERIOD_PS)
            else $error("ring: ck0 period %.1f ps", period);
        end
        for (int m = 1; m < CLOCKS; m++)
            assert (next_rise[m] > (m == 1 ? t : next_rise[m - 1]) && next_rise[m] < next_rise[0])
            else $error("ring: clock %0d out of order at %.1f ps", m, t);
        for (int m = 0; m < CLOCKS; m++) jittered_rise[m] = next_rise[m] + jitter_ps * noise.gaussian();
        half_period = period / 2;
    endfunction

    longint stream_seed;

    initial begin
        real_list list;
        real stretch;
        list = list_of("ring_free_mhz", CODES);
        for (int code = 0; code < CODES; code++) begin
            free_mhz[code] = list[code];
            assert (free_mhz[code] > 100.0 && free_mhz[code] < 2000.0)
            else $fatal(1, "ring_free_mhz[%0d] = %f is no ring frequency", code, free_mhz[code]);
        end
        list = list_of("ring_phase_ps", CODES * CLOCKS);
        for (int code = 0; code < CODES; code++)
            for (int m = 0; m < CLOCKS; m++) begin
                phase_table[code][m] = list[CLOCKS * code + m];
                assert (phase_table[code][m] >= 0.0 && phase_table[code][m] < REF_PERIOD_PS)
                else $fatal(1, "ring_phase_ps[%0d][%0d] = %f lies outside 0..2000 ps", code, m,
                            phase_table[code][m]);
            end
        lock_range = number_of("ring_lock_range_pct") / 100.0;
        settle_ps = number_of("ring_settle_ps");
        shift_ps_per_pct = number_of("ring_shift_ps_per_pct");
        table_free_mhz = free_mhz[int'(number_of("ring_phase_code"))];
        drift = number_of("ring_drift_pct_per_c") / 100.0;
        table_c = number_of("ring_table_c");
        assert (drift > -0.01 && drift < 0.01)
        else $fatal(1, "ring: a drift of %f %% per degree is no ring's", 100.0 * drift);
        jitter_ps = real_plusarg("jitter", 1.0) != 0.0 ? number_of("ring_jitter_ps_rms") : 0.0;
        if (int_plusarg("injection_stuck_off", 0) != 0) injection_stuck_off = 1'b1;
        injection_deaf_code = int'(int_plusarg("injection_deaf_code", injection_deaf_code));
        ring_stop_code = int'(int_plusarg("ring_stop_code", ring_stop_code));
        // the seed goes through a variable: Verilator 5.046 passed a constant to new() for the expression
        stream_seed = int_plusarg("seed", 1) * 7 + 1;
        noise = new(stream_seed);
        assert (lock_range > 0.0 && settle_ps > 0.0 && jitter_ps >= 0.0)
        else $fatal(1, "ring: lock range, settling time and jitter must be positive");

        // a higher code moves every clock earlier by about one LSB, and the table wraps once a period
        for (int m = 0; m < CLOCKS; m++) begin
            automatic real total = 0.0;
            for (int code = 0; code < CODES; code++) begin
                automatic real step = wrap(phase_table[code][m] - phase_table[(code + 1) % CODES][m], REF_PERIOD_PS);
                assert (step > 0.0 && step < 3.0 * LSB_PS)
                else $fatal(1, "ring_phase_ps: clock %0d moves %.1f ps from code %0d to the next", m, step, code);
                total += step;
            end
            assert (total > 0.99 * REF_PERIOD_PS && total < 1.01 * REF_PERIOD_PS)
            else $fatal(1, "ring_phase_ps: clock %0d turns %.1f ps over 64 codes", m, total);
        end

        // clocks in order, ck0 to ck7, 250 ps apart within the budget's spacing
        for (int code = 0; code < CODES; code++)
            for (int m = 1; m < CLOCKS; m++) begin
                stretch = wrap(phase_table[code][m] - phase_table[code][0] - m * 250.0, REF_PERIOD_PS);
                assert (stretch > -125.0 && stretch < 125.0)
                else $fatal(1, "ring_phase_ps: clock %0d at code %0d is %.1f ps from its place", m, code, stretch);
            end

        // power-up: free running from a random phase
        frequency_code = int'({band, fine});
        injecting = 0;
        in_range = 0;
        rotator_code = -1;
        locked = 0;
        state_time = 0.0;
        phase_ps = noise.uniform() * REF_PERIOD_PS;
        half_period = free_period(frequency_code) / 2;
        for (int m = 0; m < CLOCKS; m++) begin
            spacing_ps[m] = m * free_period(frequency_code) / CLOCKS;
            next_rise[m] = m == 0 ? REF_START_PS + phase_ps : 1.0e300;
            jittered_rise[m] = next_rise[m];
            jittered_fall[m] = 1.0e300;
            ck[m] = 1'b0;
            ideal_ps[m] = 0.0;
        end
        control(band, fine, inj);
        fork
            follow_controls();
            run_edges();
        join_none
    end

    function automatic void control(logic [1:0] band_now, logic [3:0] fine_now, logic [31:0] inj_now);
        automatic int decoded = decode(inj_now);
        automatic int code = injection_stuck_off || decoded == injection_deaf_code ? -1 : decoded;
        automatic int previous = frequency_code;
        move_state($realtime);
        frequency_code = int'({band_now, fine_now});

        // the bank scales the free ring's spacing at once; under injection it then settles from there,
        // so a code set together with the injection cannot leave a spacing of the old, slower ring
        for (int m = 0; m < CLOCKS; m++)
            spacing_ps[m] *= free_period(frequency_code) / free_period(previous);
        in_range = free_at(frequency_code) >= 500.0 * (1.0 - lock_range)
                   && free_at(frequency_code) <= 500.0 * (1.0 + lock_range);
        injecting = code >= 0;
        if (injecting) set_targets(code);
        if (!(injecting && in_range))
            for (int m = 0; m < CLOCKS; m++) spacing_ps[m] = m * free_period(frequency_code) / CLOCKS;
        if (code != rotator_code && recording($realtime))
            $fwrite(record_handle, "C %.3f %0d\n", $realtime, code);
        rotator_code = code;
        locked = injecting && in_range;
        control_time = $realtime;
    endfunction

    // the first look waits a picosecond, so every control set at time zero is seen
    task automatic follow_controls();
        #1;
        forever begin
            control(band, fine, inj);
            @(band or fine or inj or temperature_c);
        end
    endtask

    // edges, earliest first
    task automatic run_edges();
        forever begin
            automatic real earliest = jittered_rise[0];
            automatic int which = 0;
            automatic bit rising = 1;
            for (int m = 0; m < CLOCKS; m++) begin
                if (jittered_rise[m] < earliest) begin
                    earliest = jittered_rise[m];
                    which = m;
                    rising = 1;
                end
                if (jittered_fall[m] < earliest) begin
                    earliest = jittered_fall[m];
                    which = m;
                    rising = 0;
                end
            end
            // a stopped ring lets its pending falls happen, then waits for a code below the limit
            if (earliest >= 1.0e300) begin
                wait (frequency_code < ring_stop_code);
                place_cycle($realtime);
                continue;
            end
            if (which == 0 && rising && frequency_code >= ring_stop_code) begin
                jittered_rise[0] = 1.0e300;
                continue;
            end
            if (earliest > $realtime) #(earliest - $realtime);
            if (rising) begin
                ideal_ps[which] = next_rise[which];
                ck[which] = 1'b1;
                jittered_fall[which] = next_rise[which] + half_period + jitter_ps * noise.gaussian();
                if (which == 0) place_cycle(next_rise[0]);
                else jittered_rise[which] = 1.0e300;
            end else begin
                ck[which] = 1'b0;
                jittered_fall[which] = 1.0e300;
            end
        end
    endtask

    // a locked ring keeps every clock one reference period apart
    always @(posedge ck[0]) begin
        real last;
        if (locked && $realtime - control_time > 20.0 * settle_ps && last > 0.0)
            assert ($realtime - last > REF_PERIOD_PS - 6.0 * LSB_PS && $realtime - last < REF_PERIOD_PS + 6.0 * LSB_PS)
            else $error("ring: locked ck0 period %.1f ps", $realtime - last);
        last = $realtime;
    end

endmodule
