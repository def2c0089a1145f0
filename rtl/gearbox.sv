module gearbox (
    input  logic        clk250,
    input  logic        rst250_n,
    input  logic [7:0]  data_word,
    input  logic [7:0]  edge_word,
    input  logic        clk125,
    input  logic        rst125_n,
    output logic [15:0] data,
    output logic [15:0] edges,
    output logic [15:0] data_pair,
    output logic [15:0] edge_pair
);

    logic        toggle;
    logic        toggle_seen;
    logic        load;
    logic [7:0]  data_first;
    logic [7:0]  edge_first;

    // clk125 rises shortly after every second clk250 edge, and the toggle tells clk250 which edges those are,
    // so a pair is loaded on the others and has a whole clk250 cycle to reach clk125
    always_ff @(posedge clk125 or negedge rst125_n) begin
        if (!rst125_n)
            toggle <= 1'b0;
        else
            toggle <= ~toggle;
    end

    // load compares the toggle with its last sample one edge ahead, so that the 48 enables hang on a register
    always_ff @(posedge clk250 or negedge rst250_n) begin
        if (!rst250_n) begin
            toggle_seen <= 1'b0;
            load <= 1'b1;
            data_first <= '0;
            edge_first <= '0;
            data_pair <= '0;
            edge_pair <= '0;
        end else begin
            toggle_seen <= toggle;
            load <= toggle == toggle_seen;
            if (load) begin
                data_pair <= {data_word, data_first};
                edge_pair <= {edge_word, edge_first};
            end else begin
                data_first <= data_word;
                edge_first <= edge_word;
            end
        end
    end

    always_ff @(posedge clk125 or negedge rst125_n) begin
        if (!rst125_n) begin
            data <= '0;
            edges <= '0;
        end else begin
            data <= data_pair;
            edges <= edge_pair;
        end
    end

endmodule
