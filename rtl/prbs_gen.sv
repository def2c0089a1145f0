module prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        order31,
    output logic [15:0] data
);

    localparam logic [30:0] SEED7 = 31'h7F;
    localparam logic [30:0] SEED31 = 31'h7FFF_FFFF;

    logic [30:0] state;
    logic [30:0] state_next;
    logic [15:0] bits_next;
    logic        order_last;

    // bit 0 of the state is the latest bit, and b[k] = b[k - m] xor b[k - n]
    always_comb begin
        state_next = state;
        for (int j = 0; j < 16; j++) begin
            if (order31)
                bits_next[j] = state_next[30] ^ state_next[27];
            else
                bits_next[j] = state_next[6] ^ state_next[5];
            state_next = {state_next[29:0], bits_next[j]};
        end
    end

    // a change of order reseeds, because a PRBS7 state can leave the lower seven bits at zero
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= SEED7;
            order_last <= 1'b0;
            data <= '0;
        end else if (order31 != order_last) begin
            state <= order31 ? SEED31 : SEED7;
            order_last <= order31;
            data <= '0;
        end else begin
            state <= state_next;
            data <= bits_next;
        end
    end

endmodule
