module freq_track (
    input  logic               ref125,
    input  logic               ref_rst_n,
    input  logic               clear,
    input  logic               enable,
    input  logic               locked,
    input  logic [5:0]         limit,
    input  logic [5:0]         pick_code,
    input  logic               train_start,
    input  logic               train_done,
    input  logic [11:0]        main_count,
    output logic               tracking,
    output logic [5:0]         code,
    output logic [9:0]         steps,
    output logic signed [11:0] estimate,
    output logic [11:0]        train_main,
    output logic [11:0]        train_track,

    input  logic               clktrack,
    input  logic               track_rst_n,

    input  logic               clk125,
    input  logic               data_rst_n,
    input  logic [13:0]        shift_step,
    output logic [15:0]        shift,
    output logic [5:0]         ring_code
);

    // windows as freq_pick's lock check times them, so the training count matches its clk125 count
    localparam logic [11:0] WINDOW_CYCLES = 12'd1024;
    localparam logic [11:0] SETTLE_CYCLES = 12'd16;
    localparam logic [11:0] FLUSH_CYCLES = 12'd32;
    localparam logic [9:0]  STEPS_FULL = 10'd1023;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        OPEN,
        FLUSH,
        READ,
        DECIDE,
        WAIT
    } track_state_t;

    track_state_t       state;
    logic               window;
    logic               window_seen;
    logic               training;
    logic               train_begin;
    logic               locked_last;
    logic [11:0]        cycles;
    logic [11:0]        track_count;
    logic [11:0]        start_count;
    logic [11:0]        result;
    logic [11:0]        reference;
    logic signed [12:0] residual;
    logic               too_fast;
    logic               too_slow;
    logic               request;
    logic               direction;
    logic               acknowledge;
    logic               acknowledge_seen;
    logic               request_seen;
    logic               pending;
    logic               step_now;
    logic               step_up;
    logic               tracking_seen;
    logic [5:0]         pick_seen;
    logic signed [15:0] shift_wide;

    // tracking ring counter, the only clktrack logic
    sync_bit window_sync (.clk(clktrack), .rst_n(track_rst_n), .d(window), .q(window_seen));

    always_ff @(posedge clktrack or negedge track_rst_n) begin
        if (!track_rst_n)
            track_count <= '0;
        else if (window_seen)
            track_count <= track_count + 12'd1;
    end

    // the main ring's residual now, in counts of a window: the tracking ring's change since training
    // plus the main ring's residual at training, both rings drifting alike
    assign residual = $signed({1'b0, result}) - $signed({1'b0, reference});
    assign too_fast = residual > $signed({7'd0, limit});
    assign too_slow = residual < -$signed({7'd0, limit});

    sync_bit acknowledge_sync (.clk(ref125), .rst_n(ref_rst_n), .d(acknowledge), .q(acknowledge_seen));

    always_ff @(posedge ref125 or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state <= IDLE;
            window <= 1'b0;
            training <= 1'b0;
            train_begin <= 1'b0;
            locked_last <= 1'b0;
            cycles <= '0;
            start_count <= '0;
            result <= '0;
            reference <= '0;
            tracking <= 1'b0;
            code <= '0;
            steps <= '0;
            estimate <= '0;
            train_main <= '0;
            train_track <= '0;
            request <= 1'b0;
            direction <= 1'b0;
        end else if (clear) begin
            state <= IDLE;
            window <= 1'b0;
            training <= 1'b0;
            train_begin <= 1'b0;
            locked_last <= 1'b0;
            cycles <= '0;
            start_count <= '0;
            result <= '0;
            reference <= '0;
            tracking <= 1'b0;
            code <= '0;
            steps <= '0;
            estimate <= '0;
            train_main <= '0;
            train_track <= '0;
            request <= 1'b0;
            direction <= 1'b0;
        end else begin
            // freq_pick opens its window a cycle after its start, and this one opens with it
            train_begin <= train_start;
            locked_last <= locked;

            // the main ring's count arrives two cycles after this window's reading
            if (train_done) begin
                train_main <= main_count;
                reference <= train_track - main_count + WINDOW_CYCLES;
            end

            case (state)
                IDLE: begin
                    cycles <= '0;
                    if (train_begin) begin
                        training <= 1'b1;
                        state <= SETTLE;
                    // locked falls a cycle after a restart, so tracking waits for two cycles of it
                    end else if (enable && locked && locked_last) begin
                        training <= 1'b0;
                        if (!tracking) begin
                            tracking <= 1'b1;
                            code <= pick_code;
                        end
                        state <= SETTLE;
                    end
                end

                SETTLE: begin
                    cycles <= cycles + 12'd1;
                    if (cycles == SETTLE_CYCLES - 12'd1) begin
                        start_count <= track_count;
                        window <= 1'b1;
                        cycles <= '0;
                        state <= OPEN;
                    end
                end

                OPEN: begin
                    cycles <= cycles + 12'd1;
                    if (cycles == WINDOW_CYCLES - 12'd1) begin
                        window <= 1'b0;
                        cycles <= '0;
                        state <= FLUSH;
                    end
                end

                FLUSH: begin
                    cycles <= cycles + 12'd1;
                    if (cycles == FLUSH_CYCLES - 12'd1)
                        state <= READ;
                end

                READ: begin
                    result <= track_count - start_count;
                    if (training) begin
                        train_track <= track_count - start_count;
                        state <= IDLE;
                    end else begin
                        state <= DECIDE;
                    end
                end

                // one step at most a window, and none past either end of the code
                DECIDE: begin
                    estimate <= 12'(residual);
                    if ((too_fast && code != 6'd0) || (too_slow && code != 6'd63)) begin
                        request <= ~request;
                        direction <= too_slow;
                        code <= too_slow ? code + 6'd1 : code - 6'd1;
                        if (steps != STEPS_FULL)
                            steps <= steps + 10'd1;
                        state <= WAIT;
                    end else begin
                        state <= IDLE;
                    end
                end

                // a new window opens only once the step has landed
                WAIT: begin
                    if (acknowledge_seen == request)
                        state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

    // clk125 side: the pick's code until tracking starts, then one step per request
    sync_bundle #(.WIDTH(6)) pick_crossing (
        .src_clk(ref125), .src_rst_n(ref_rst_n), .src_data(pick_code),
        .dst_clk(clk125), .dst_rst_n(data_rst_n), .dst_data(pick_seen)
    );

    sync_bit tracking_sync (.clk(clk125), .rst_n(data_rst_n), .d(tracking), .q(tracking_seen));
    sync_bit request_sync (.clk(clk125), .rst_n(data_rst_n), .d(request), .q(request_seen));

    // direction was set with the request toggle and has stood still since, so it is read directly
    assign pending = request_seen != acknowledge;
    assign shift_wide = direction ? 16'(signed'(shift_step)) : -16'(signed'(shift_step));
    assign shift = pending ? shift_wide : '0;

    // the cdr takes the shift into its next update on the same edge that moves ring_code
    always_ff @(posedge clk125 or negedge data_rst_n) begin
        if (!data_rst_n) begin
            acknowledge <= 1'b0;
            step_now <= 1'b0;
            step_up <= 1'b0;
            ring_code <= '0;
        end else begin
            step_now <= pending;
            if (pending) begin
                acknowledge <= request_seen;
                step_up <= direction;
            end
            if (!tracking_seen)
                ring_code <= pick_seen;
            else if (step_now)
                ring_code <= step_up ? ring_code + 6'd1 : ring_code - 6'd1;
        end
    end

endmodule
