`timescale 1ps / 1fs

module ctle
    import lane_model_pkg::*;
(
    input  logic       cal,
    input  real        line_mv [CLOCKS],
    input  logic [7:0] line_strobe,
    output real        slicer_mv [CLOCKS],
    output logic [7:0] strobe
);

    // the pulse responses already hold both stages, so only the output offset and cal act here
    real offset_mv;
    real cal_gain;
    real largest_mv;

    initial begin
        offset_mv = number_of("frontend_offset_mv");
        cal_gain = number_of("cal_gain");
        largest_mv = number_of("frontend_limit_mv");
        assert (cal_gain >= 0.0 && cal_gain < 0.1)
        else $fatal(1, "ctle: cal_gain %f leaves more than a tenth of the data with cal asserted", cal_gain);
        assert (largest_mv > 0.0) else $fatal(1, "ctle: frontend_limit_mv must be positive");
    end

    for (genvar m = 0; m < CLOCKS; m++) begin : stage
        always @(posedge line_strobe[m] or negedge line_strobe[m]) begin
            slicer_mv[m] = offset_mv + (cal ? cal_gain : 1.0) * line_mv[m];
            assert (slicer_mv[m] < largest_mv && slicer_mv[m] > -largest_mv)
            else $error("ctle: %.1f mV at the slicers is beyond the front end's %.1f mV", slicer_mv[m], largest_mv);
            strobe[m] = ~strobe[m];
        end
    end

endmodule
