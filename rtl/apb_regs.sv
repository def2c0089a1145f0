module apb_regs (
    input  logic         pclk,
    input  logic         presetn,
    input  logic         psel,
    input  logic         penable,
    input  logic         pwrite,
    input  logic [7:0]   paddr,
    input  logic [31:0]  pwdata,
    output logic [31:0]  prdata,
    output logic         pready,
    output logic         pslverr,

    input  logic         ref125,
    input  logic         ref_rst_n,
    output logic         restart,
    output logic         override_enable,
    output logic [5:0]   override_code,
    input  logic [78:0]  ref_status,
    output logic         track_enable,
    output logic [5:0]   track_limit,
    input  logic [52:0]  track_status,

    input  logic         clk125,
    input  logic         clk125_rst_n,
    output logic         prbs31,
    output logic         cdr_slow,
    output logic         pattern,
    output logic [5:0]   cdr_proportional,
    output logic [6:0]   cdr_slew_step,
    output logic [3:0]   cdr_slew_run,
    output logic [13:0]  shift_step,
    input  logic [105:0] data_status
);

    localparam logic [7:0] CTRL = 8'h00;
    localparam logic [7:0] OVERRIDE = 8'h04;
    localparam logic [7:0] STATUS = 8'h08;
    localparam logic [7:0] FREQ = 8'h0C;
    localparam logic [7:0] LOCK_COUNT = 8'h10;
    localparam logic [7:0] CDR = 8'h14;
    localparam logic [7:0] TRIM_DATA = 8'h18;
    localparam logic [7:0] TRIM_EDGE = 8'h1C;
    localparam logic [7:0] ERRORS = 8'h20;
    localparam logic [7:0] TRAIN_TIME = 8'h24;
    localparam logic [7:0] CDR_GAIN = 8'h28;
    localparam logic [7:0] TURN_COUNT = 8'h2C;
    localparam logic [7:0] TRACK = 8'h30;
    localparam logic [7:0] TRACK_STATUS = 8'h34;
    localparam logic [7:0] TRACK_TRAIN = 8'h38;

    logic         restart_toggle;
    logic         restart_seen;
    logic         restart_last;
    // cdr gains: slew run, slew step, proportional step (9/32 LSB, no slew)
    localparam logic [16:0] GAIN_RESET = {4'd0, 7'd32, 6'd9};
    // tracker: no shift, limit of half a 1.07 % step in a 1024-cycle window, disabled
    localparam logic [20:0] TRACK_RESET = {14'd0, 6'd6, 1'b0};

    logic [2:0]   control;
    logic [16:0]  gain;
    logic [6:0]   override_field;
    logic [20:0]  track_field;
    logic [52:0]  track_view;
    logic [78:0]  ref_view;
    logic [105:0] data_view;
    logic         write;
    logic         known;

    // ref_status: count_turn, train_time, count_four, count_zero, pick_count, code, failed, locked, cause, state
    logic [3:0]   state;
    logic [2:0]   cause;
    logic         locked;
    logic         failed;
    logic [5:0]   freq_code;
    logic [11:0]  pick_count;
    logic [11:0]  count_zero;
    logic [11:0]  count_four;
    logic [15:0]  train_time;
    logic [11:0]  count_turn;
    assign {count_turn, train_time, count_four, count_zero, pick_count, freq_code, failed, locked, cause, state} = ref_view;

    // data_status: errors, trim, integral, rotator code, cal_fail, cdr_locked, prbs_lock
    logic         prbs_lock;
    logic         cdr_locked;
    logic [7:0]   cal_fail;
    logic [5:0]   rotator_code;
    logic [9:0]   integral;
    logic [47:0]  trim;
    logic [31:0]  errors;
    assign {errors, trim, integral, rotator_code, cal_fail, cdr_locked, prbs_lock} = data_view;

    // track_status: training's tracking and main counts, estimate, steps, tracking, code
    logic [5:0]   track_code;
    logic         tracking;
    logic [9:0]   track_steps;
    logic [11:0]  track_estimate;
    logic [11:0]  train_main;
    logic [11:0]  train_track;
    assign {train_track, train_main, track_estimate, track_steps, tracking, track_code} = track_view;

    // register writes
    assign write = psel && penable && pwrite;

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            restart_toggle <= 1'b0;
            control <= '0;
            gain <= GAIN_RESET;
            override_field <= '0;
            track_field <= TRACK_RESET;
        end else if (write) begin
            if (paddr == CTRL) begin
                control <= pwdata[3:1];
                if (pwdata[0])
                    restart_toggle <= ~restart_toggle;
            end
            if (paddr == OVERRIDE)
                override_field <= {pwdata[13:8], pwdata[0]};
            if (paddr == CDR_GAIN)
                gain <= {pwdata[19:16], pwdata[14:8], pwdata[5:0]};
            if (paddr == TRACK)
                track_field <= {pwdata[29:16], pwdata[13:8], pwdata[0]};
        end
    end

    // reads
    always_comb begin
        known = 1'b1;
        case (paddr)
            CTRL: prdata = {28'd0, control, 1'b0};
            OVERRIDE: prdata = {18'd0, override_field[6:1], 7'd0, override_field[0]};
            STATUS: prdata = {8'd0, cal_fail, 4'd0, prbs_lock, cdr_locked, failed, locked, 1'b0, cause, state};
            FREQ: prdata = {4'd0, pick_count, 10'd0, freq_code};
            LOCK_COUNT: prdata = {4'd0, count_four, 4'd0, count_zero};
            CDR: prdata = {6'd0, integral, 10'd0, rotator_code};
            TRIM_DATA: prdata = {8'd0, trim[23:0]};
            TRIM_EDGE: prdata = {8'd0, trim[47:24]};
            ERRORS: prdata = errors;
            TRAIN_TIME: prdata = {16'd0, train_time};
            CDR_GAIN: prdata = {12'd0, gain[16:13], 1'b0, gain[12:6], 2'd0, gain[5:0]};
            TURN_COUNT: prdata = {20'd0, count_turn};
            TRACK: prdata = {2'd0, track_field[20:7], 2'd0, track_field[6:1], 7'd0, track_field[0]};
            TRACK_STATUS: prdata = {track_estimate, 2'd0, track_steps, tracking, 1'b0, track_code};
            TRACK_TRAIN: prdata = {4'd0, train_track, 4'd0, train_main};
            default: begin
                prdata = '0;
                known = 1'b0;
            end
        endcase
        if (!psel || pwrite)
            prdata = '0;
    end

    assign pready = 1'b1;
    assign pslverr = psel && penable && !known;

    // restart crosses as a toggle, the override as one bundle
    sync_bit restart_sync (.clk(ref125), .rst_n(ref_rst_n), .d(restart_toggle), .q(restart_seen));

    always_ff @(posedge ref125 or negedge ref_rst_n) begin
        if (!ref_rst_n)
            restart_last <= 1'b0;
        else
            restart_last <= restart_seen;
    end

    assign restart = restart_seen != restart_last;

    sync_bundle #(.WIDTH(7)) override_crossing (
        .src_clk(pclk), .src_rst_n(presetn), .src_data(override_field),
        .dst_clk(ref125), .dst_rst_n(ref_rst_n), .dst_data({override_code, override_enable})
    );

    sync_bundle #(.WIDTH(7)) track_crossing (
        .src_clk(pclk), .src_rst_n(presetn), .src_data(track_field[6:0]),
        .dst_clk(ref125), .dst_rst_n(ref_rst_n), .dst_data({track_limit, track_enable})
    );

    // quasi-static data-side controls
    sync_bit prbs31_sync (.clk(clk125), .rst_n(clk125_rst_n), .d(control[0]), .q(prbs31));
    sync_bit cdr_slow_sync (.clk(clk125), .rst_n(clk125_rst_n), .d(control[1]), .q(cdr_slow));
    sync_bit pattern_sync (.clk(clk125), .rst_n(clk125_rst_n), .d(control[2]), .q(pattern));

    sync_bundle #(.WIDTH(17)) gain_crossing (
        .src_clk(pclk), .src_rst_n(presetn), .src_data(gain),
        .dst_clk(clk125), .dst_rst_n(clk125_rst_n), .dst_data({cdr_slew_run, cdr_slew_step, cdr_proportional})
    );

    sync_bundle #(.WIDTH(14)) shift_crossing (
        .src_clk(pclk), .src_rst_n(presetn), .src_data(track_field[20:7]),
        .dst_clk(clk125), .dst_rst_n(clk125_rst_n), .dst_data(shift_step)
    );

    // status back to pclk
    sync_bundle #(.WIDTH(79)) ref_crossing (
        .src_clk(ref125), .src_rst_n(ref_rst_n), .src_data(ref_status),
        .dst_clk(pclk), .dst_rst_n(presetn), .dst_data(ref_view)
    );

    sync_bundle #(.WIDTH(53)) track_status_crossing (
        .src_clk(ref125), .src_rst_n(ref_rst_n), .src_data(track_status),
        .dst_clk(pclk), .dst_rst_n(presetn), .dst_data(track_view)
    );

    sync_bundle #(.WIDTH(106)) data_crossing (
        .src_clk(clk125), .src_rst_n(clk125_rst_n), .src_data(data_status),
        .dst_clk(pclk), .dst_rst_n(presetn), .dst_data(data_view)
    );

endmodule
