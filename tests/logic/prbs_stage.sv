module prbs_stage (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        order31,
    input  logic [15:0] next_data,
    output logic        lock,
    output logic [31:0] errors
);

    logic [15:0] data;

    // the gearbox's word register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            data <= '0;
        else
            data <= next_data;
    end

    prbs_check error_check (
        .clk(clk), .rst_n(rst_n), .order31(order31), .next_data(next_data), .data(data), .lock(lock),
        .errors(errors)
    );

endmodule
