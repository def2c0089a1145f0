module lane_ctrl (
    input  logic        rst_n,
    input  logic        clk250,
    input  logic        clk125,
    input  logic        ref125,
    input  logic        clktrack,
    input  logic [7:0]  data_word,
    input  logic [7:0]  edge_word,

    output logic [1:0]  band,
    output logic [3:0]  fine,
    output logic [31:0] inj,
    output logic [47:0] trim,
    output logic        cal,

    output logic [15:0] rx_data,
    output logic [15:0] rx_edge,
    output logic        rx_valid,

    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr
);

    logic              ref_rst_n;
    logic              pclk_rst_n;
    logic              clk125_rst_n;
    logic              data_rst_n;
    logic              gear_rst_n;
    logic              track_rst_n;
    logic              decode_rst_n;

    logic              restart;
    logic              override_enable;
    logic [5:0]        override_code;
    logic              prbs31;
    logic              cdr_slow;
    logic              pattern;
    logic [5:0]        cdr_proportional;
    logic [6:0]        cdr_slew_step;
    logic [3:0]        cdr_slew_run;

    logic              pick_start;
    logic              check_start;
    logic              pick_done;
    logic [5:0]        freq_code;
    logic [11:0]       count;
    logic [11:0]       pick_count;

    logic              track_start;
    logic              track_done;
    logic              track_enable;
    logic [5:0]        track_limit;
    logic              tracking;
    logic [5:0]        track_code;
    logic [9:0]        track_steps;
    logic [11:0]       track_estimate;
    logic [11:0]       train_main;
    logic [11:0]       train_track;
    logic [13:0]       shift_step;
    logic [15:0]       shift;
    logic [5:0]        ring_code;

    logic              offset_start;
    logic              offset_start_seen;
    logic              offset_done;
    logic [7:0]        cal_fail;
    logic              cal_fail_any;
    logic              cdr_run;
    logic              cdr_run_seen;
    logic              cdr_locked;
    logic [5:0]        code_hold;
    logic [5:0]        code_up;
    logic [5:0]        code_down;
    logic              vote_up;
    logic              vote_down;
    logic [5:0]        rotator_code;
    logic signed [9:0] integral;
    logic              data_run;
    logic              inj_enable;
    logic [31:0]       decoded_inj;

    logic [3:0]        state;
    logic [2:0]        cause;
    logic              locked;
    logic              failed;
    logic [11:0]       count_zero;
    logic [11:0]       count_four;
    logic [11:0]       count_turn;
    logic [15:0]       train_time;

    logic [15:0]       data;
    logic [15:0]       edges;
    logic [15:0]       data_pair;
    logic [15:0]       edge_pair;
    logic [15:0]       pattern_data;
    logic              prbs_lock;
    logic [31:0]       errors;
    logic              valid_seen;

    // reset synchronisers
    // the data side stays in reset until the ring is locked, and the cdr decoder until injection is on
    reset_sync ref_reset (.clk(ref125), .arst_n(rst_n), .rst_n(ref_rst_n));
    reset_sync pclk_reset (.clk(pclk), .arst_n(presetn), .rst_n(pclk_rst_n));
    reset_sync clk125_reset (.clk(clk125), .arst_n(rst_n), .rst_n(clk125_rst_n));
    reset_sync track_reset (.clk(clktrack), .arst_n(rst_n), .rst_n(track_rst_n));
    reset_sync data_reset (.clk(clk125), .arst_n(rst_n && data_run), .rst_n(data_rst_n));
    reset_sync gear_reset (.clk(clk250), .arst_n(rst_n && data_run), .rst_n(gear_rst_n));
    reset_sync decode_reset (.clk(clk125), .arst_n(rst_n && inj_enable), .rst_n(decode_rst_n));

    apb_regs registers (
        .pclk(pclk), .presetn(pclk_rst_n), .psel(psel), .penable(penable), .pwrite(pwrite),
        .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .ref125(ref125), .ref_rst_n(ref_rst_n), .restart(restart),
        .override_enable(override_enable), .override_code(override_code),
        .ref_status({count_turn, train_time, count_four, count_zero, pick_count, freq_code, failed, locked, cause, state}),
        .track_enable(track_enable), .track_limit(track_limit),
        .track_status({train_track, train_main, track_estimate, track_steps, tracking, track_code}),
        .clk125(clk125), .clk125_rst_n(clk125_rst_n),
        .prbs31(prbs31), .cdr_slow(cdr_slow), .pattern(pattern),
        .cdr_proportional(cdr_proportional), .cdr_slew_step(cdr_slew_step), .cdr_slew_run(cdr_slew_run),
        .shift_step(shift_step),
        .data_status({errors, trim, integral, rotator_code, cal_fail, cdr_locked, prbs_lock})
    );

    // ref125 side
    train_seq sequencer (
        .clk(ref125), .rst_n(ref_rst_n), .restart(restart),
        .pick_start(pick_start), .check_start(check_start), .track_start(track_start), .track_done(track_done),
        .pick_done(pick_done),
        .count(count), .pick_count(pick_count),
        .apb_override(override_enable), .apb_code(override_code),
        .offset_done(offset_done), .cal_fail_any(cal_fail_any), .cdr_locked(cdr_locked), .prbs_lock(prbs_lock),
        .cal(cal), .offset_start(offset_start), .cdr_run(cdr_run), .data_run(data_run),
        .inj_enable(inj_enable), .decoded_inj(decoded_inj), .inj(inj),
        .state(state), .cause(cause), .locked(locked), .failed(failed),
        .count_zero(count_zero), .count_four(count_four), .count_turn(count_turn), .train_time(train_time)
    );

    freq_pick pick (
        .ref125(ref125), .ref_rst_n(ref_rst_n), .clk125(clk125), .count_rst_n(clk125_rst_n),
        .clear(restart), .pick_start(pick_start), .check_start(check_start), .done(pick_done),
        .code(freq_code), .count(count), .pick_count(pick_count)
    );

    // the rings take the pick's code until the tracker starts, then the tracker's clk125 register, which
    // holds the same code by then
    freq_track tracker (
        .ref125(ref125), .ref_rst_n(ref_rst_n), .clear(restart), .enable(track_enable), .locked(locked),
        .limit(track_limit), .pick_code(freq_code), .train_start(track_start), .train_done(track_done),
        .main_count(count), .tracking(tracking), .code(track_code), .steps(track_steps), .estimate(track_estimate),
        .train_main(train_main), .train_track(train_track),
        .clktrack(clktrack), .track_rst_n(track_rst_n),
        .clk125(clk125), .data_rst_n(data_rst_n), .shift_step(shift_step), .shift(shift), .ring_code(ring_code)
    );

    assign {band, fine} = tracking ? ring_code : freq_code;

    // data side, with the sequencer's levels taken through two clk125 flops
    sync_bit offset_start_sync (.clk(clk125), .rst_n(data_rst_n), .d(offset_start), .q(offset_start_seen));
    sync_bit cdr_run_sync (.clk(clk125), .rst_n(data_rst_n), .d(cdr_run), .q(cdr_run_seen));

    gearbox words (
        .clk250(clk250), .rst250_n(gear_rst_n), .data_word(data_word), .edge_word(edge_word),
        .clk125(clk125), .rst125_n(data_rst_n), .data(data), .edges(edges), .data_pair(data_pair), .edge_pair(edge_pair)
    );

    offset_cal calibration (
        .clk(clk125), .rst_n(data_rst_n), .start(offset_start_seen), .data(data), .edges(edges),
        .trim(trim), .cal_fail(cal_fail), .done(offset_done)
    );

    cdr_filter loop_filter (
        .clk(clk125), .rst_n(data_rst_n), .run(cdr_run_seen), .slow(cdr_slow),
        .proportional(cdr_proportional), .slew_step(cdr_slew_step), .slew_run(cdr_slew_run),
        .next_data(data_pair), .next_edges(edge_pair), .shift(shift),
        .code_hold(code_hold), .code_up(code_up), .code_down(code_down), .vote_up(vote_up), .vote_down(vote_down),
        .code(rotator_code), .integral(integral), .locked(cdr_locked)
    );

    rotator_decode decoder (
        .clk(clk125), .rst_n(decode_rst_n),
        .code(code_hold), .code_up(code_up), .code_down(code_down), .up(vote_up), .down(vote_down),
        .inj(decoded_inj)
    );

    prbs_check error_check (
        .clk(clk125), .rst_n(data_rst_n), .order31(prbs31), .next_data(data_pair), .data(data), .lock(prbs_lock), .errors(errors)
    );

    prbs_gen generator (
        .clk(clk125), .rst_n(data_rst_n), .order31(prbs31), .data(pattern_data)
    );

    sync_bit valid_sync (.clk(clk125), .rst_n(data_rst_n), .d(locked), .q(valid_seen));

    always_ff @(posedge clk125 or negedge data_rst_n) begin
        if (!data_rst_n) begin
            rx_data <= '0;
            rx_edge <= '0;
            rx_valid <= 1'b0;
            cal_fail_any <= 1'b0;
        end else begin
            rx_data <= pattern ? pattern_data : data;
            rx_edge <= edges;
            rx_valid <= valid_seen;
            cal_fail_any <= |cal_fail;
        end
    end

endmodule
