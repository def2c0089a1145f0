module rotator_decode_reference (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  code,
    output logic [31:0] inj
);

    logic [2:0]  first_node;
    logic [2:0]  second_node;
    logic [3:0]  moved;
    logic [31:0] units;

    // node s takes 8 - n units and node (s + 1) mod 8 takes n, the 3-bit index wrapping by itself
    always_comb begin
        first_node = code[5:3];
        second_node = code[5:3] + 3'd1;
        moved = {1'b0, code[2:0]};
        units = '0;
        units[4*first_node +: 4] = 4'd8 - moved;
        units[4*second_node +: 4] = moved;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            inj <= '0;
        else
            inj <= units;
    end

endmodule
