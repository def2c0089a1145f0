`timescale 1ps / 1fs

module slicer
    import lane_model_pkg::*;
#(
    parameter int CLOCK = 0
) (
    input  real        in_mv,
    input  logic       strobe,
    input  logic [5:0] trim,
    output logic       q,
    output logic       q_strobe
);

    // trim field of the slicer on this clock: data slicers D0..D3 on even clocks, edges E0..E3 on odd
    localparam int FIELD = CLOCK % 2 == 0 ? CLOCK / 2 : 4 + CLOCK / 2;

    real offset_mv;
    real step_mv;
    real noise_mv;
    real frontend_mv;
    random_stream noise;

    function automatic int trim_value(logic [5:0] field);
        return field[5] ? -int'(field[4:0]) : int'(field[4:0]);
    endfunction

    longint stream_seed;

    initial begin
        automatic real_list offsets = list_of("slicer_offset_mv", 8);
        offset_mv = real_plusarg($sformatf("slicer_offset%0d", FIELD), offsets[FIELD]);
        step_mv = number_of("slicer_trim_step_mv");
        noise_mv = $sqrt(number_of("slicer_noise_mv_rms") ** 2 + number_of("frontend_noise_mv_rms") ** 2);
        if (real_plusarg("noise", 1.0) == 0.0) noise_mv = 0.0;
        frontend_mv = number_of("frontend_offset_mv");
        // the seed goes through a variable: Verilator 5.046 passed a constant to new() for the expression
        stream_seed = int_plusarg("seed", 1) * 131 + FIELD;
        noise = new(stream_seed);
        assert (step_mv > 0.0 && noise_mv >= 0.0)
        else $fatal(1, "slicer: trim step must be positive and noise not negative");
    end

    always @(posedge strobe or negedge strobe) begin
        automatic real threshold = offset_mv + trim_value(trim) * step_mv;
        automatic real noisy = in_mv + noise_mv * noise.gaussian();
        q = noisy > threshold;

        // without noise the decision is exactly the sign of the input against the threshold
        if (noise_mv == 0.0)
            assert (q == (in_mv > threshold))
            else $error("slicer %0d: decided %b at %.3f mV against %.3f mV", FIELD, q, in_mv, threshold);

        if (recording($realtime) && record_samples && (CLOCK % 2 == 0 || record_edges))
            $fwrite(record_handle, "S %0d %.3f %.3f %0d %0d %.4f %.6f %.4f %.4f %.4f %0d%s\n", CLOCK,
                    records[CLOCK].ideal_ps, records[CLOCK].phase_ps, records[CLOCK].bit_index,
                    records[CLOCK].sent, records[CLOCK].victim_mv, records[CLOCK].slope_mv_per_ps,
                    records[CLOCK].crosstalk_mv, threshold - frontend_mv, in_mv, q, scan_text(CLOCK));
        q_strobe = ~q_strobe;
    end

    function automatic string scan_text(int clock);
        string text = "";
        for (int i = 0; i < records[clock].scan_count; i++)
            text = {text, $sformatf(" %.4f", records[clock].scan_mv[i])};
        return text;
    endfunction

endmodule
