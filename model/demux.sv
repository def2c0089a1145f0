`timescale 1ps / 1fs

module demux
    import lane_model_pkg::*;
(
    input  logic [7:0] q,
    input  logic [7:0] q_strobe,
    input  logic       clk250,
    output logic [7:0] data_word,
    output logic [7:0] edge_word
);

    localparam longint WORDS = 8;

    // 2 ns words in decision order D0 E0 D1 E1 D2 E2 D3 E3, stamped with the time of D0
    real latency_ps;
    real output_delay_ps;
    logic [7:0] words [WORDS];
    logic [7:0] filled [WORDS];
    real stamps [WORDS];
    longint newest = -1;

    initial begin
        latency_ps = number_of("word_latency_ps");
        output_delay_ps = number_of("word_delay_ps");
        assert (latency_ps > 2.0 * REF_PERIOD_PS && output_delay_ps >= 0.0 && output_delay_ps < 2000.0)
        else $fatal(1, "demux: word latency must exceed two words and the output delay one");
        data_word = '0;
        edge_word = '0;
        if (int_plusarg("edge_from_data", 0) != 0) edge_from_data = 1'b1;
    end

    for (genvar m = 0; m < CLOCKS; m++) begin : collect
        always @(posedge q_strobe[m] or negedge q_strobe[m]) begin
            if (m == 0) begin
                if (newest >= 0)
                    assert (filled[newest % WORDS] == 8'hFF)
                    else $error("demux: word at %.1f ps closed with decisions %b", stamps[newest % WORDS],
                                filled[newest % WORDS]);
                newest++;
                filled[newest % WORDS] = '0;
                stamps[newest % WORDS] = $realtime;
            end
            if (newest >= 0) begin
                words[newest % WORDS][m] = q[m];
                filled[newest % WORDS][m] = 1'b1;
            end
        end
    end

    // the lower half is the word whose D0 was decided one latency before this edge
    always @(posedge clk250) begin
        automatic longint lower = -1;
        logic [7:0] data_next, edge_next;
        for (longint index = newest; index >= 0 && index > newest - WORDS + 1; index--) begin
            automatic real age = $realtime - stamps[index % WORDS];
            if (age > latency_ps - 1000.0 && age <= latency_ps + 1000.0) begin
                lower = index;
                break;
            end
        end
        if (lower >= 0 && lower + 1 <= newest && filled[(lower + 1) % WORDS] == 8'hFF) begin
            automatic logic [7:0] first = words[lower % WORDS];
            automatic logic [7:0] second = words[(lower + 1) % WORDS];
            data_next = {second[6], second[4], second[2], second[0], first[6], first[4], first[2], first[0]};
            edge_next = {second[7], second[5], second[3], second[1], first[7], first[5], first[3], first[1]};
            if (edge_from_data) edge_next = data_next;
            #(output_delay_ps);
            data_word = data_next;
            edge_word = edge_next;
        end
    end

endmodule
