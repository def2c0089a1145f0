module sync_bundle #(
    parameter int WIDTH = 8
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic [WIDTH-1:0] src_data,
    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic [WIDTH-1:0] dst_data
);

    logic             request;
    logic             request_seen;
    logic             acknowledge;
    logic             acknowledge_seen;
    logic [WIDTH-1:0] hold;

    // source side reloads only once the last word was taken, so hold never moves while sampled
    always_ff @(posedge src_clk or negedge src_rst_n) begin
        if (!src_rst_n) begin
            request <= 1'b0;
            hold <= '0;
        end else if (request == acknowledge_seen) begin
            request <= ~request;
            hold <= src_data;
        end
    end

    sync_bit request_sync (
        .clk(dst_clk), .rst_n(dst_rst_n), .d(request), .q(request_seen)
    );

    always_ff @(posedge dst_clk or negedge dst_rst_n) begin
        if (!dst_rst_n) begin
            acknowledge <= 1'b0;
            dst_data <= '0;
        end else if (request_seen != acknowledge) begin
            acknowledge <= request_seen;
            dst_data <= hold;
        end
    end

    sync_bit acknowledge_sync (
        .clk(src_clk), .rst_n(src_rst_n), .d(acknowledge), .q(acknowledge_seen)
    );

endmodule
