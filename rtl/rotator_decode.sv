module rotator_decode (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  code,
    input  logic [5:0]  code_up,
    input  logic [5:0]  code_down,
    input  logic        up,
    input  logic        down,
    output logic [31:0] inj
);

    logic [31:0] units_hold;
    logic [31:0] units_up;
    logic [31:0] units_down;

    // node s takes 8 - n units and node (s + 1) mod 8 takes n, the 3-bit index wrapping by itself
    function automatic logic [31:0] units(input logic [5:0] value);
        logic [2:0] first_node;
        logic [2:0] second_node;
        logic [3:0] moved;
        first_node = value[5:3];
        second_node = value[5:3] + 3'd1;
        moved = {1'b0, value[2:0]};
        units = '0;
        units[4*first_node +: 4] = 4'd8 - moved;
        units[4*second_node +: 4] = moved;
    endfunction

    // the code of each outcome of the vote is decoded before the vote arrives, which then only selects
    always_comb begin
        units_hold = units(code);
        units_up = units(code_up);
        units_down = units(code_down);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            inj <= '0;
        else if (up)
            inj <= units_up;
        else if (down)
            inj <= units_down;
        else
            inj <= units_hold;
    end

endmodule
