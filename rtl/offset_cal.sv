module offset_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] data,
    input  logic [15:0] edges,
    output logic [47:0] trim,
    output logic [7:0]  cal_fail,
    output logic        done
);

    // a new trim reaches the gearbox output about four words later
    localparam int SETTLE_WORDS = 8;
    localparam int VOTE_WORDS = 8;
    localparam logic [5:0] HALF_VOTES = 6'd16;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        VOTE,
        FINISHED
    } state_t;

    state_t      state;
    logic [2:0]  step;
    logic [3:0]  words;
    logic [7:0]  sign;
    logic [7:0]  first_majority;
    logic [4:0]  magnitude [8];
    logic [5:0]  ones [8];
    logic [2:0]  word_ones [8];
    logic [7:0]  majority;
    logic [4:0]  trial_bit;
    logic [4:0]  kept [8];

    // slicer k < 4 gives data bits k, k + 4, k + 8 and k + 12, and each edge slicer the same bits of the edge word
    always_comb begin
        for (int k = 0; k < 8; k++) begin
            word_ones[k] = '0;
            for (int slot = 0; slot < 4; slot++) begin
                if (k < 4)
                    word_ones[k] = word_ones[k] + {2'd0, data[4*slot+k]};
                else
                    word_ones[k] = word_ones[k] + {2'd0, edges[4*slot+k-4]};
            end
            majority[k] = ones[k] > HALF_VOTES;
        end

        // a trial bit that moved the majority off its first value overshot, so it is cleared
        trial_bit = 5'(1 << (3'd5 - step));
        for (int k = 0; k < 8; k++)
            kept[k] = (majority[k] != first_majority[k]) ? magnitude[k] & ~trial_bit : magnitude[k];
    end

    // step 0 finds the sign at zero trim, steps 1 to 5 try magnitude bits 4 down to 0
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            step <= '0;
            words <= '0;
            sign <= '0;
            first_majority <= '0;
            cal_fail <= '0;
            done <= 1'b0;
            for (int k = 0; k < 8; k++) begin
                magnitude[k] <= '0;
                ones[k] <= '0;
            end
        end else begin
            case (state)
                IDLE: begin
                    done <= 1'b0;
                    if (start) begin
                        state <= SETTLE;
                        step <= '0;
                        words <= '0;
                        sign <= '0;
                        cal_fail <= '0;
                        for (int k = 0; k < 8; k++)
                            magnitude[k] <= '0;
                    end
                end

                SETTLE: begin
                    words <= words + 4'd1;
                    if (words == 4'(SETTLE_WORDS - 1)) begin
                        state <= VOTE;
                        words <= '0;
                        for (int k = 0; k < 8; k++)
                            ones[k] <= '0;
                    end
                end

                VOTE: begin
                    if (words != 4'(VOTE_WORDS)) begin
                        words <= words + 4'd1;
                        for (int k = 0; k < 8; k++)
                            ones[k] <= ones[k] + {3'd0, word_ones[k]};
                    end else begin
                        words <= '0;
                        step <= step + 3'd1;
                        if (step == 3'd5)
                            state <= FINISHED;
                        else
                            state <= SETTLE;
                        if (step == 3'd0) begin
                            first_majority <= majority;
                            sign <= ~majority;
                            for (int k = 0; k < 8; k++)
                                magnitude[k] <= 5'd16;
                        end else begin
                            for (int k = 0; k < 8; k++)
                                magnitude[k] <= kept[k] | (trial_bit >> 1);
                        end
                        // a search that ends at magnitude 31 never saw its slicer change
                        if (step == 3'd5) begin
                            for (int k = 0; k < 8; k++)
                                cal_fail[k] <= kept[k] == 5'd31;
                        end
                    end
                end

                FINISHED: begin
                    done <= 1'b1;
                    if (!start)
                        state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

    always_comb begin
        for (int k = 0; k < 8; k++)
            trim[6*k +: 6] = {sign[k], magnitude[k]};
    end

endmodule
