module train_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,

    output logic        pick_start,
    output logic        check_start,
    output logic        track_start,
    output logic        track_done,
    input  logic        pick_done,
    input  logic [11:0] count,
    input  logic [11:0] pick_count,

    input  logic        apb_override,
    input  logic [5:0]  apb_code,

    input  logic        offset_done,
    input  logic        cal_fail_any,
    input  logic        cdr_locked,
    input  logic        prbs_lock,

    output logic        cal,
    output logic        offset_start,
    output logic        cdr_run,
    output logic        data_run,
    output logic        inj_enable,
    input  logic [31:0] decoded_inj,
    output logic [31:0] inj,

    output logic [3:0]  state,
    output logic [2:0]  cause,
    output logic        locked,
    output logic        failed,
    output logic [11:0] count_zero,
    output logic [11:0] count_four,
    output logic [11:0] count_turn,
    output logic [15:0] train_time
);

    localparam logic [3:0] IDLE = 4'd0;
    localparam logic [3:0] PICK = 4'd1;
    localparam logic [3:0] INJECT = 4'd2;
    localparam logic [3:0] CHECK_ZERO = 4'd3;
    localparam logic [3:0] SETTLE_FOUR = 4'd4;
    localparam logic [3:0] CHECK_FOUR = 4'd5;
    localparam logic [3:0] CAL_SETTLE = 4'd6;
    localparam logic [3:0] CAL = 4'd7;
    localparam logic [3:0] CAL_RESULT = 4'd8;
    localparam logic [3:0] CDR = 4'd9;
    localparam logic [3:0] PRBS = 4'd10;
    localparam logic [3:0] LOCKED = 4'd11;
    localparam logic [3:0] FAIL = 4'd12;
    // added after the first version, so the codes that software reads before it keep their meaning
    localparam logic [3:0] CHECK_TURN = 4'd13;
    localparam logic [3:0] TRACK_COUNT = 4'd14;

    localparam logic [2:0] CAUSE_NONE = 3'd0;
    localparam logic [2:0] CAUSE_BAND = 3'd1;
    localparam logic [2:0] CAUSE_LOCK = 3'd2;
    localparam logic [2:0] CAUSE_OFFSET = 3'd3;
    localparam logic [2:0] CAUSE_CDR = 3'd4;
    localparam logic [2:0] CAUSE_PRBS = 3'd5;

    // time-outs and waits in ref125 cycles (8 ns)
    localparam logic [12:0] PICK_TIMEOUT = 13'd5000;
    localparam logic [12:0] TRACK_TIMEOUT = 13'd1500;
    localparam logic [12:0] INJECT_WAIT = 13'd250;
    localparam logic [12:0] CHECK_TIMEOUT = 13'd1500;
    localparam logic [12:0] CODE_WAIT = 13'd64;
    localparam logic [12:0] CAL_WAIT = 13'd64;
    localparam logic [12:0] CAL_TIMEOUT = 13'd1250;
    localparam logic [12:0] RESULT_WAIT = 13'd2;
    localparam logic [12:0] CDR_TIMEOUT = 13'd7500;
    localparam logic [12:0] PRBS_TIMEOUT = 13'd2500;

    localparam logic [11:0] LOCK_COUNT = 12'd1024;
    localparam logic [11:0] LOCK_TOLERANCE = 12'd2;
    // a locked ring gains 16 ring periods while the code turns 16 times, 4 clk125 edges
    localparam logic [11:0] TURN_GAIN_LOW = 12'd3;
    localparam logic [11:0] TURN_GAIN_HIGH = 12'd5;

    logic [12:0] timer;
    logic        seq_inj_enable;
    logic        seq_override;
    logic [5:0]  seq_code;
    logic        override_active;
    logic [5:0]  override_next;
    logic [31:0] override_inj;
    logic        apb_wins;
    logic        count_good;
    logic [11:0] turn_gain;
    logic        turn_good;
    logic        offset_done_seen;
    logic        cal_fail_seen;
    logic        cdr_locked_seen;
    logic        prbs_lock_seen;

    // status from clk125
    sync_bit offset_done_sync (.clk(clk), .rst_n(rst_n), .d(offset_done), .q(offset_done_seen));
    sync_bit cal_fail_sync (.clk(clk), .rst_n(rst_n), .d(cal_fail_any), .q(cal_fail_seen));
    sync_bit cdr_locked_sync (.clk(clk), .rst_n(rst_n), .d(cdr_locked), .q(cdr_locked_seen));
    sync_bit prbs_lock_sync (.clk(clk), .rst_n(rst_n), .d(prbs_lock), .q(prbs_lock_seen));

    assign count_good = (count >= LOCK_COUNT - LOCK_TOLERANCE) && (count <= LOCK_COUNT + LOCK_TOLERANCE);
    assign turn_gain = count - count_zero;
    assign turn_good = (turn_gain >= TURN_GAIN_LOW) && (turn_gain <= TURN_GAIN_HIGH);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            cause <= CAUSE_NONE;
            timer <= '0;
            pick_start <= 1'b0;
            check_start <= 1'b0;
            track_start <= 1'b0;
            track_done <= 1'b0;
            cal <= 1'b0;
            offset_start <= 1'b0;
            cdr_run <= 1'b0;
            data_run <= 1'b0;
            seq_inj_enable <= 1'b0;
            seq_override <= 1'b0;
            seq_code <= '0;
            count_zero <= '0;
            count_four <= '0;
            count_turn <= '0;
            train_time <= '0;
        end else if (restart) begin
            state <= IDLE;
            cause <= CAUSE_NONE;
            timer <= '0;
            pick_start <= 1'b0;
            check_start <= 1'b0;
            track_start <= 1'b0;
            track_done <= 1'b0;
            cal <= 1'b0;
            offset_start <= 1'b0;
            cdr_run <= 1'b0;
            data_run <= 1'b0;
            seq_inj_enable <= 1'b0;
            seq_override <= 1'b0;
            seq_code <= '0;
            count_zero <= '0;
            count_four <= '0;
            count_turn <= '0;
            train_time <= '0;
        end else begin
            timer <= timer + 13'd1;
            pick_start <= 1'b0;
            check_start <= 1'b0;
            track_start <= 1'b0;
            track_done <= 1'b0;
            if (state != LOCKED && state != FAIL && train_time != 16'hFFFF)
                train_time <= train_time + 16'd1;

            case (state)
                IDLE: begin
                    state <= PICK;
                    timer <= '0;
                    pick_start <= 1'b1;
                end

                // every count of the pick runs with injection off
                PICK: begin
                    if (pick_done) begin
                        timer <= '0;
                        if (pick_count == '0) begin
                            state <= FAIL;
                            cause <= CAUSE_BAND;
                        end else begin
                            state <= TRACK_COUNT;
                            check_start <= 1'b1;
                            track_start <= 1'b1;
                        end
                    end else if (timer == PICK_TIMEOUT) begin
                        state <= FAIL;
                        cause <= CAUSE_BAND;
                    end
                end

                // both rings on the picked code, counted free over one window for the tracker
                TRACK_COUNT: begin
                    if (pick_done) begin
                        timer <= '0;
                        track_done <= 1'b1;
                        state <= INJECT;
                        seq_inj_enable <= 1'b1;
                        seq_override <= 1'b1;
                        seq_code <= 6'd0;
                    end else if (timer == TRACK_TIMEOUT) begin
                        state <= FAIL;
                        cause <= CAUSE_BAND;
                    end
                end

                INJECT: begin
                    if (timer == INJECT_WAIT) begin
                        state <= CHECK_ZERO;
                        timer <= '0;
                        check_start <= 1'b1;
                    end
                end

                // lock check at n = 0 and n = 4
                CHECK_ZERO: begin
                    if (pick_done) begin
                        count_zero <= count;
                        timer <= '0;
                        if (count_good) begin
                            state <= SETTLE_FOUR;
                            seq_code <= 6'd4;
                        end else begin
                            state <= FAIL;
                            cause <= CAUSE_LOCK;
                        end
                    end else if (timer == CHECK_TIMEOUT) begin
                        state <= FAIL;
                        cause <= CAUSE_LOCK;
                    end
                end

                SETTLE_FOUR: begin
                    if (timer == CODE_WAIT) begin
                        state <= CHECK_FOUR;
                        timer <= '0;
                        check_start <= 1'b1;
                    end
                end

                CHECK_FOUR: begin
                    if (pick_done) begin
                        count_four <= count;
                        timer <= '0;
                        if (count_good) begin
                            state <= CHECK_TURN;
                            seq_code <= seq_code + 6'd1;
                            check_start <= 1'b1;
                        end else begin
                            state <= FAIL;
                            cause <= CAUSE_LOCK;
                        end
                    end else if (timer == CHECK_TIMEOUT) begin
                        state <= FAIL;
                        cause <= CAUSE_LOCK;
                    end
                end

                // a locked ring follows the turning code and counts 4 more than at code 0, a free ring the same
                CHECK_TURN: begin
                    seq_code <= seq_code + 6'd1;
                    if (pick_done) begin
                        count_turn <= count;
                        timer <= '0;
                        if (turn_good) begin
                            state <= CAL_SETTLE;
                            seq_code <= 6'd0;
                            data_run <= 1'b1;
                            cal <= 1'b1;
                        end else begin
                            state <= FAIL;
                            cause <= CAUSE_LOCK;
                        end
                    end else if (timer == CHECK_TIMEOUT) begin
                        state <= FAIL;
                        cause <= CAUSE_LOCK;
                    end
                end

                // offset calibration with cal asserted
                CAL_SETTLE: begin
                    if (timer == CAL_WAIT) begin
                        state <= CAL;
                        timer <= '0;
                        offset_start <= 1'b1;
                    end
                end

                CAL: begin
                    if (offset_done_seen) begin
                        state <= CAL_RESULT;
                        timer <= '0;
                    end else if (timer == CAL_TIMEOUT) begin
                        state <= FAIL;
                        cause <= CAUSE_OFFSET;
                    end
                end

                // cal_fail_any rises with done, and its own synchroniser may take a cycle longer
                CAL_RESULT: begin
                    if (timer == RESULT_WAIT) begin
                        timer <= '0;
                        offset_start <= 1'b0;
                        if (cal_fail_seen) begin
                            state <= FAIL;
                            cause <= CAUSE_OFFSET;
                        end else begin
                            state <= CDR;
                            cal <= 1'b0;
                            seq_override <= 1'b0;
                            cdr_run <= 1'b1;
                        end
                    end
                end

                CDR: begin
                    if (cdr_locked_seen) begin
                        state <= PRBS;
                        timer <= '0;
                    end else if (timer == CDR_TIMEOUT) begin
                        state <= FAIL;
                        cause <= CAUSE_CDR;
                    end
                end

                PRBS: begin
                    if (prbs_lock_seen) begin
                        state <= LOCKED;
                    end else if (timer == PRBS_TIMEOUT) begin
                        state <= FAIL;
                        cause <= CAUSE_PRBS;
                    end
                end

                LOCKED, FAIL: begin
                    timer <= '0;
                end

                default: begin
                    state <= IDLE;
                    timer <= '0;
                end
            endcase
        end
    end

    // once training has ended, the register override may take the rotator
    // the code is decoded ahead of the decoder's register, so the select and the new code land on one edge
    assign apb_wins = (state == LOCKED || state == FAIL) && apb_override;
    assign override_next = apb_wins ? apb_code : seq_code;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            inj_enable <= 1'b0;
            override_active <= 1'b0;
        end else begin
            inj_enable <= seq_inj_enable || apb_wins;
            override_active <= seq_override || apb_wins;
        end
    end

    rotator_decode override_decode (
        .clk(clk), .rst_n(rst_n), .code(override_next), .code_up(override_next), .code_down(override_next),
        .up(1'b0), .down(1'b0), .inj(override_inj)
    );

    // static gates after both decoder registers
    assign inj = inj_enable ? (override_active ? override_inj : decoded_inj) : '0;

    // status for other domains, registered so that a change of several state bits cannot pass through it
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked <= 1'b0;
            failed <= 1'b0;
        end else begin
            locked <= state == LOCKED;
            failed <= state == FAIL;
        end
    end

endmodule
