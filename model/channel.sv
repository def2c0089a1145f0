`timescale 1ps / 1fs

module channel
    import lane_model_pkg::*;
(
    input  logic [7:0] ck,
    input  real        ideal_ps [CLOCKS],
    output real        line_mv [CLOCKS],
    output logic [7:0] line_strobe
);

    localparam longint HISTORY = 256;
    localparam int STREAMS = 3;
    localparam int VICTIM = 0;

    // pulse responses of the victim, near-end and far-end aggressors, mV against time from the bit boundary
    real step_ps;
    real aperture_ps;
    localparam int MAX_TAPS = 8192;
    real pulses [STREAMS][MAX_TAPS];
    int  taps [STREAMS];
    real span_ps [STREAMS];
    real peak_ps;

    // transmitters
    prbs_stream patterns [STREAMS];
    int  enabled [STREAMS];
    real unit_ps;
    real sj_uipp, sj_step_uipp, sj_mhz;
    longint sj_step_bits;
    real jump_ps;
    longint jump_half_bits;

    longint sent;
    int  symbols [STREAMS][HISTORY];
    bit  bits [HISTORY];
    real times [HISTORY];

    function automatic real bit_time(longint index);
        real time_ps = TX_START_PS + index * unit_ps;
        if (sj_uipp != 0.0 && index >= sj_from_bit) begin
            longint since = index - sj_from_bit;
            real amplitude = sj_uipp;
            if (sj_step_bits > 0) amplitude += sj_step_uipp * (since / sj_step_bits);
            time_ps += amplitude / 2.0 * UI_PS * $sin(2.0 * 3.14159265358979 * sj_mhz * 1.0e-6 * since * unit_ps);
        end
        if (index >= jump_from_bit && (jump_half_bits == 0 || ((index - jump_from_bit) / jump_half_bits) % 2 == 0))
            time_ps += jump_ps;
        return time_ps;
    endfunction

    // bits are sent ahead of the instant that needs them; a bit starts at its boundary
    function automatic void send_until(real t);
        while (sent == 0 || times[(sent - 1) % HISTORY] <= t + UI_PS) begin
            int slot = int'(sent % HISTORY);
            for (int stream = 0; stream < STREAMS; stream++) begin
                bit value = patterns[stream].next();
                if (stream == VICTIM && sent >= victim_stop_bit) value = 1'b0;
                if (stream == VICTIM) bits[slot] = value;
                symbols[stream][slot] = enabled[stream] * (value ? 1 : -1);
            end
            times[slot] = bit_time(sent);
            if (sent > 0)
                assert (times[slot] > times[(sent - 1) % HISTORY])
                else $fatal(1, "channel: bit %0d starts before the bit that precedes it", sent);
            sent++;
            bits_sent = sent;
        end
    endfunction

    function automatic real pulse_at(int stream, real after_ps, output real slope);
        real position = after_ps / step_ps;
        int index = int'($floor(position));
        real fraction = position - index;
        slope = (pulses[stream][index + 1] - pulses[stream][index]) / step_ps;
        return pulses[stream][index] + fraction * (pulses[stream][index + 1] - pulses[stream][index]);
    endfunction

    // one stream's voltage at t: every bit sent within the table's span times its pulse response
    function automatic real stream_at(int stream, real t, output real slope);
        real total = 0.0;
        longint index = sent - 1;
        slope = 0.0;
        while (index >= 0 && times[index % HISTORY] > t) index--;
        while (index >= 0) begin
            int slot = int'(index % HISTORY);
            real after_ps = t - times[slot];
            real rise;
            if (after_ps >= span_ps[stream]) break;
            assert (sent - index < HISTORY)
            else $fatal(1, "channel: response outlasts the %0d bits kept", HISTORY);
            total += symbols[stream][slot] * pulse_at(stream, after_ps, rise);
            slope += symbols[stream][slot] * rise;
            index--;
        end
        return total;
    endfunction

    // victim bit whose main cursor lies nearest to t
    function automatic longint bit_at(real t);
        longint index = sent - 1;
        while (index >= 0 && sent - index < HISTORY) begin
            real offset = t - times[index % HISTORY] - peak_ps;
            if (offset >= -UI_PS / 2) return offset < UI_PS / 2 ? index : -1;
            index--;
        end
        return -1;
    endfunction

    function automatic string name_of(int stream);
        return stream == VICTIM ? "victim_mv" : stream == 1 ? "near_mv" : "far_mv";
    endfunction

    initial begin
        longint seeds [STREAMS];
        int order;
        automatic real best = 0.0;
        real ppm;
        step_ps = number_of("response_step_ps");
        aperture_ps = number_of("slicer_aperture_ps");
        assert (step_ps > 0.0 && UI_PS / step_ps == $floor(UI_PS / step_ps))
        else $fatal(1, "response_step_ps must divide the UI");
        for (int stream = 0; stream < STREAMS; stream++) begin
            real_list pulse;
            pulse.delete();
            pulse = table_of(name_of(stream));
            assert (pulse.size() <= MAX_TAPS) else $fatal(1, "channel: %s holds over %0d values", name_of(stream), MAX_TAPS);
            taps[stream] = pulse.size();
            for (int i = 0; i < pulse.size(); i++) begin
                pulses[stream][i] = pulse[i];
                assert (pulse[i] == pulse[i] && pulse[i] < 1.0e4 && pulse[i] > -1.0e4)
                else $fatal(1, "channel: %s holds no finite response", name_of(stream));
                if (stream == VICTIM && pulse[i] > best) begin
                    best = pulse[i];
                    peak_ps = i * step_ps;
                end
            end
            span_ps[stream] = (pulse.size() - 1) * step_ps;
            assert (span_ps[stream] >= 4.0 * UI_PS)
            else $fatal(1, "channel: %s spans under four bits", name_of(stream));
        end
        assert (best > 0.0) else $fatal(1, "channel: the victim's response has no positive cursor");

        order = int'(int_plusarg("prbs", 7));
        seeds[0] = int_plusarg("victim_seed", order == 7 ? 'h7F : 'h7FFF_FFFF);
        seeds[1] = int_plusarg("near_seed", 'h2B1C_5D3E);
        seeds[2] = int_plusarg("far_seed", 'h51F0_A6C7);
        patterns[0] = new(order, seeds[0]);
        patterns[1] = new(31, seeds[1]);
        patterns[2] = new(31, seeds[2]);
        enabled[0] = int_plusarg("silent", 0) != 0 ? 0 : 1;
        enabled[1] = int'(int_plusarg("aggressors", 1) != 0);
        enabled[2] = enabled[1];

        ppm = real_plusarg("tx_ppm", 0.0);
        unit_ps = UI_PS / (1.0 + ppm * 1.0e-6);
        sj_uipp = real_plusarg("sj_uipp", 0.0);
        sj_mhz = real_plusarg("sj_mhz", 1.0);
        sj_from_bit = int_plusarg("sj_from_ui", sj_from_bit);
        sj_step_uipp = real_plusarg("sj_step_uipp", 0.0);
        sj_step_bits = int_plusarg("sj_step_ui", 0);
        jump_ps = real_plusarg("tx_jump_ps", 0.0);
        jump_from_bit = int_plusarg("tx_jump_ui", jump_from_bit);
        jump_half_bits = int_plusarg("tx_jump_half_ui", 0);
        victim_stop_bit = int_plusarg("victim_stop_ui", victim_stop_bit);
        assert (sj_uipp >= 0.0 && sj_mhz > 0.0 && sj_step_bits >= 0)
        else $fatal(1, "channel: sinusoidal jitter needs a positive frequency and amplitude");
        sent = 0;
    end

    for (genvar m = 0; m < CLOCKS; m++) begin : sampling
        always @(posedge ck[m]) begin
            automatic real t = $realtime + aperture_ps;
            real slope, ignored;
            real victim, crosstalk;
            send_until(t + UI_PS);
            victim = stream_at(VICTIM, t, slope);
            crosstalk = stream_at(1, t, ignored) + stream_at(2, t, ignored);
            assert (victim == victim && crosstalk == crosstalk)
            else $fatal(1, "channel: sample at %.1f ps is not a number", t);
            line_mv[m] = victim + crosstalk;

            if (recording($realtime) && record_samples && (m % 2 == 0 || record_edges)) begin
                automatic real instant = ideal_ps[m] + aperture_ps;
                automatic longint index = bit_at(instant);
                records[m].ideal_ps = ideal_ps[m];
                records[m].bit_index = index;
                records[m].phase_ps = index >= 0 ? instant - times[index % HISTORY] - peak_ps : 0.0;
                records[m].sent = index >= 0 ? bits[index % HISTORY] : 1'b0;
                records[m].victim_mv = stream_at(VICTIM, instant, records[m].slope_mv_per_ps);
                records[m].crosstalk_mv = stream_at(1, instant, ignored) + stream_at(2, instant, ignored);
                records[m].scan_count = 0;
                if (scan_step_ps > 0.0)
                    for (real offset = -scan_span_ps; offset <= scan_span_ps + 1.0e-6; offset += scan_step_ps) begin
                        assert (records[m].scan_count < SCAN_POINTS)
                        else $fatal(1, "channel: a scan takes at most %0d points", SCAN_POINTS);
                        records[m].scan_mv[records[m].scan_count] = stream_at(VICTIM, instant + offset, ignored);
                        records[m].scan_count++;
                    end
            end
            line_strobe[m] = ~line_strobe[m];
        end
    end

endmodule
