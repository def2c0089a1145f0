module freq_pick (
    input  logic        ref125,
    input  logic        ref_rst_n,
    input  logic        clk125,
    input  logic        count_rst_n,
    input  logic        clear,
    input  logic        pick_start,
    input  logic        check_start,
    output logic        done,
    output logic [5:0]  code,
    output logic [11:0] count,
    output logic [11:0] pick_count
);

    localparam logic [11:0] PICK_CYCLES = 12'd512;
    localparam logic [11:0] CHECK_CYCLES = 12'd1024;
    localparam logic [11:0] SETTLE_CYCLES = 12'd16;
    // covers three clk125 cycles of a ring down to 0.4 times the reference
    localparam logic [11:0] FLUSH_CYCLES = 12'd32;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        OPEN,
        FLUSH,
        READ
    } window_state_t;

    typedef enum logic [2:0] {
        REST,
        TRIAL,
        BASE,
        DECIDE,
        CHECK
    } pick_state_t;

    window_state_t window_state;
    pick_state_t   pick_state;
    logic          window;
    logic [11:0]   cycles;
    logic [11:0]   length;
    logic          measure;
    logic          measured;
    logic [11:0]   start_count;
    logic [11:0]   clock_count;
    logic          window_seen;
    logic [11:0]   result;
    logic [2:0]    bit_index;
    logic          accepted;
    logic [5:0]    best_code;
    logic [11:0]   best_count;
    logic [11:0]   upper_count;
    logic [12:0]   count_sum;
    logic          upper_nearer;

    // clk125 counter, the only clk125 logic that runs before lock
    sync_bit window_sync (
        .clk(clk125), .rst_n(count_rst_n), .d(window), .q(window_seen)
    );

    always_ff @(posedge clk125 or negedge count_rst_n) begin
        if (!count_rst_n)
            clock_count <= '0;
        else if (window_seen)
            clock_count <= clock_count + 12'd1;
    end

    // count window on ref125, with the counter read before and after it while the counter stands still
    // the counter itself is read as a difference and needs no clear, and a closed window stops it
    // within three clk125 cycles, long before the next window's first reading
    always_ff @(posedge ref125 or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            window_state <= IDLE;
            cycles <= '0;
            window <= 1'b0;
            start_count <= '0;
            result <= '0;
            measured <= 1'b0;
        end else if (clear) begin
            window_state <= IDLE;
            cycles <= '0;
            window <= 1'b0;
            start_count <= '0;
            result <= '0;
            measured <= 1'b0;
        end else begin
            measured <= 1'b0;
            case (window_state)
                IDLE: begin
                    cycles <= '0;
                    if (measure)
                        window_state <= SETTLE;
                end

                SETTLE: begin
                    cycles <= cycles + 12'd1;
                    if (cycles == SETTLE_CYCLES - 12'd1) begin
                        start_count <= clock_count;
                        window <= 1'b1;
                        cycles <= '0;
                        window_state <= OPEN;
                    end
                end

                OPEN: begin
                    cycles <= cycles + 12'd1;
                    if (cycles == length - 12'd1) begin
                        window <= 1'b0;
                        cycles <= '0;
                        window_state <= FLUSH;
                    end
                end

                FLUSH: begin
                    cycles <= cycles + 12'd1;
                    if (cycles == FLUSH_CYCLES - 12'd1)
                        window_state <= READ;
                end

                READ: begin
                    result <= clock_count - start_count;
                    measured <= 1'b1;
                    window_state <= IDLE;
                end

                default: window_state <= IDLE;
            endcase
        end
    end

    always_comb begin
        accepted = result <= PICK_CYCLES;

        // the code above is nearer 512 when (upper - 512)^2 < (best - 512)^2, that is when upper - best and
        // upper + best - 1024 have opposite signs, which takes two adders side by side and no magnitudes
        count_sum = 13'(upper_count) + 13'(best_count);
        upper_nearer = (upper_count > best_count && count_sum < 13'(2 * PICK_CYCLES))
                    || (upper_count < best_count && count_sum > 13'(2 * PICK_CYCLES));
    end

    // binary search from the slowest code, then the code above if its count is strictly nearer 512
    // the code above is always the last rejected trial, so its count is kept from then, and only code 0,
    // when no bit was accepted, needs a count of its own
    always_ff @(posedge ref125 or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            pick_state <= REST;
            code <= '0;
            length <= PICK_CYCLES;
            measure <= 1'b0;
            bit_index <= '0;
            best_code <= '0;
            best_count <= '0;
            upper_count <= '0;
            count <= '0;
            pick_count <= '0;
            done <= 1'b0;
        end else if (clear) begin
            pick_state <= REST;
            code <= '0;
            length <= PICK_CYCLES;
            measure <= 1'b0;
            bit_index <= '0;
            best_code <= '0;
            best_count <= '0;
            upper_count <= '0;
            count <= '0;
            pick_count <= '0;
            done <= 1'b0;
        end else begin
            measure <= 1'b0;
            done <= 1'b0;
            case (pick_state)
                REST: begin
                    if (pick_start) begin
                        pick_state <= TRIAL;
                        bit_index <= 3'd5;
                        best_code <= '0;
                        best_count <= '0;
                        upper_count <= '0;
                        pick_count <= '0;
                        code <= 6'd32;
                        length <= PICK_CYCLES;
                        measure <= 1'b1;
                    end else if (check_start) begin
                        pick_state <= CHECK;
                        length <= CHECK_CYCLES;
                        measure <= 1'b1;
                    end
                end

                TRIAL: begin
                    if (measured) begin
                        if (accepted) begin
                            best_code <= code;
                            best_count <= result;
                        end else begin
                            upper_count <= result;
                        end
                        if (bit_index != 3'd0) begin
                            bit_index <= bit_index - 3'd1;
                            code <= (accepted ? code : best_code) | 6'(1 << (bit_index - 3'd1));
                            measure <= 1'b1;
                        end else if (accepted && code == 6'd63) begin
                            pick_count <= result;
                            done <= 1'b1;
                            pick_state <= REST;
                        end else if (accepted) begin
                            pick_state <= DECIDE;
                        end else if (best_code == '0) begin
                            code <= '0;
                            measure <= 1'b1;
                            pick_state <= BASE;
                        end else begin
                            pick_state <= DECIDE;
                        end
                    end
                end

                BASE: begin
                    if (measured) begin
                        best_count <= result;
                        pick_state <= DECIDE;
                    end
                end

                DECIDE: begin
                    if (upper_nearer) begin
                        code <= best_code + 6'd1;
                        pick_count <= upper_count;
                    end else begin
                        code <= best_code;
                        pick_count <= best_count;
                    end
                    done <= 1'b1;
                    pick_state <= REST;
                end

                CHECK: begin
                    if (measured) begin
                        count <= result;
                        done <= 1'b1;
                        pick_state <= REST;
                    end
                end

                default: pick_state <= REST;
            endcase
        end
    end

endmodule
