`timescale 1ps / 1fs

module lane_model
    import lane_model_pkg::*;
(
    input  logic [1:0]  band,
    input  logic [3:0]  fine,
    input  logic [31:0] inj,
    input  logic [47:0] trim,
    input  logic        cal,
    input  real         temperature_c,
    output logic [7:0]  data_word,
    output logic [7:0]  edge_word,
    output logic        clk250,
    output logic        clk125,
    output logic        ref125,
    output logic        clktrack
);

    logic [7:0] ck;
    real        ideal_ps [CLOCKS];
    real        line_mv [CLOCKS];
    logic [7:0] line_strobe;
    real        slicer_mv [CLOCKS];
    logic [7:0] slicer_strobe;
    logic [7:0] q;
    logic [7:0] q_strobe;
    logic       reference;

    // records of samples and code changes
    initial begin
        string path;
        if ($value$plusargs("record=%s", path)) begin
            record_handle = $fopen(path, "w");
            if (record_handle == 0) $fatal(1, "cannot write %s", path);
            // a closed-loop bench opens the window itself once the logic reports lock
            record_from_ps = TX_START_PS + UI_PS * real_plusarg("record_from_ui", 0.0);
            if (int_plusarg("record_after_lock_ui", -1) >= 0) record_from_ps = 1.0e300;
            record_to_ps = record_from_ps + UI_PS * real_plusarg("record_ui", 1.0e12);
            record_samples = int_plusarg("record_samples", 1) != 0;
            record_edges = int_plusarg("record_edges", 1) != 0;
            scan_span_ps = real_plusarg("scan_span_ps", 0.0);
            scan_step_ps = real_plusarg("scan_step_ps", 0.0);
            $fwrite(record_handle, "# S clock ideal_ps phase_ps bit sent victim_mv slope_mv_per_ps crosstalk_mv threshold_mv input_mv decision scan_mv...\n");
            $fwrite(record_handle, "# C time_ps rotator_code\n");
            $fwrite(record_handle, "# scan %.3f %.3f\n", scan_span_ps, scan_step_ps);
        end
    end

    final if (record_handle != 0) $fclose(record_handle);

    // reference: the source's differential voltage rises through zero at REF_START + k x 2 ns
    initial begin
        reference = 1'b0;
        #(REF_START_PS);
        forever begin
            reference = 1'b1;
            #(REF_PERIOD_PS / 2);
            reference = 1'b0;
            #(REF_PERIOD_PS / 2);
        end
    end

    ring clocks (.band(band), .fine(fine), .inj(inj), .temperature_c(temperature_c), .ck(ck), .ideal_ps(ideal_ps));

    track_ring tracking (.band(band), .fine(fine), .temperature_c(temperature_c), .clktrack(clktrack));

    channel line (.ck(ck), .ideal_ps(ideal_ps), .line_mv(line_mv), .line_strobe(line_strobe));

    ctle equaliser (
        .cal(cal), .line_mv(line_mv), .line_strobe(line_strobe), .slicer_mv(slicer_mv), .strobe(slicer_strobe)
    );

    for (genvar m = 0; m < CLOCKS; m++) begin : slicers
        localparam int FIELD = m % 2 == 0 ? m / 2 : 4 + m / 2;
        slicer #(.CLOCK(m)) decision (
            .in_mv(slicer_mv[m]), .strobe(slicer_strobe[m]), .trim(trim[6 * FIELD +: 6]),
            .q(q[m]), .q_strobe(q_strobe[m])
        );
    end

    demux words (.q(q), .q_strobe(q_strobe), .clk250(clk250), .data_word(data_word), .edge_word(edge_word));

    dividers division (.ck5(ck[5]), .reference(reference), .clk250(clk250), .clk125(clk125), .ref125(ref125));

endmodule
