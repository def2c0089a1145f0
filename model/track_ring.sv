`timescale 1ps / 1fs

module track_ring
    import lane_model_pkg::*;
(
    input  logic [1:0] band,
    input  logic [3:0] fine,
    input  real        temperature_c,
    output logic       clktrack
);

    real free_mhz [CODES];
    real offset;
    real drift;
    real table_c;

    function automatic real track_mhz();
        return free_mhz[int'({band, fine})] * (1.0 + offset) * (1.0 + drift * (temperature_c - table_c));
    endfunction

    // a free copy of the ring on the same code, divided by four; a new code or temperature takes effect
    // at the next edge
    initial begin
        real_list list;
        list = list_of("ring_free_mhz", CODES);
        for (int code = 0; code < CODES; code++) free_mhz[code] = list[code];
        offset = number_of("track_offset_pct") / 100.0;
        drift = number_of("ring_drift_pct_per_c") / 100.0;
        table_c = number_of("ring_table_c");
        assert (offset > -0.5 && offset < 0.5 && drift > -0.01 && drift < 0.01)
        else $fatal(1, "track_ring: offset %f or drift %f per degree is no ring's", offset, drift);
        clktrack = 1'b0;
        #1;
        forever begin
            automatic real half_ps = 2.0e6 / track_mhz();
            assert (half_ps > 500.0 && half_ps < 20000.0)
            else $fatal(1, "track_ring: half period %.1f ps at code %0d", half_ps, int'({band, fine}));
            #(half_ps) clktrack = ~clktrack;
        end
    end

endmodule
