module cdr_filter_reference (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              run,
    input  logic              slow,
    input  logic [5:0]        proportional,
    input  logic [6:0]        slew_step,
    input  logic [3:0]        slew_run,
    input  logic [15:0]       data,
    input  logic [15:0]       edges,
    output logic [5:0]        code_next,
    output logic [5:0]        code,
    output logic signed [9:0] integral,
    output logic              locked
);

    // phase in LSB with ten fraction bits: steps come in 1/32 LSB, the integral in 1/1024 LSB an update
    localparam int FRACTION = 10;
    localparam int STEP_SHIFT = FRACTION - 5;
    localparam logic signed [9:0] INTEGRAL_LIMIT = 10'sd511;
    localparam int LOCK_WINDOW = 256;
    localparam int LOCK_VOTES = 32;

    logic [16:0]       bits;
    logic [15:0]       edge_bits;
    logic              data_last;
    logic              edge_last;
    logic [15:0]       early;
    logic [15:0]       late;
    logic [5:0]        early_count;
    logic [5:0]        late_count;
    logic [5:0]        early_held;
    logic [5:0]        late_held;
    logic [5:0]        early_total;
    logic [5:0]        late_total;
    logic              update;
    logic              skip;
    logic              vote_up;
    logic              vote_down;
    logic              last_up;
    logic              last_down;
    logic [3:0]        streak;
    logic [3:0]        streak_next;
    logic              slewing;
    logic [15:0]       magnitude;
    logic [15:0]       phase;
    logic [15:0]       phase_next;
    logic [15:0]       step;
    logic signed [9:0] integral_next;
    logic [7:0]        window;
    logic [8:0]        ups;
    logic [8:0]        downs;

    // alexander detector, pair j taking data bit j - 1, edge j - 1 and data bit j (bit -1 from the previous word)
    always_comb begin
        bits = {data, data_last};
        edge_bits = {edges[14:0], edge_last};
        for (int j = 0; j < 16; j++) begin
            early[j] = (bits[j] ^ bits[j+1]) & (edge_bits[j] == bits[j]);
            late[j] = (bits[j] ^ bits[j+1]) & (edge_bits[j] == bits[j+1]);
        end

        early_count = '0;
        late_count = '0;
        for (int j = 0; j < 16; j++) begin
            early_count = early_count + {5'd0, early[j]};
            late_count = late_count + {5'd0, late[j]};
        end
    end

    // majority vote over one word, or two when updating every second cycle
    always_comb begin
        update = run && (!slow || skip);
        early_total = early_count + early_held;
        late_total = late_count + late_held;
        vote_up = update && late_total > early_total;
        vote_down = update && early_total > late_total;
    end

    // the run of agreeing votes, this one included, saturating at 15
    always_comb begin
        if ((vote_up && last_up) || (vote_down && last_down))
            streak_next = streak == 4'd15 ? streak : streak + 4'd1;
        else if (vote_up || vote_down)
            streak_next = 4'd1;
        else
            streak_next = '0;
        slewing = slew_run != '0 && streak_next >= slew_run;
    end

    // a late clock moves the code up, which moves every phase earlier
    always_comb begin
        magnitude = slewing ? 16'(slew_step) << STEP_SHIFT : 16'(proportional) << STEP_SHIFT;
        if (vote_up)
            step = magnitude;
        else if (vote_down)
            step = -magnitude;
        else
            step = '0;

        integral_next = integral;
        if (vote_up && integral != INTEGRAL_LIMIT)
            integral_next = integral + 10'sd1;
        else if (vote_down && integral != -INTEGRAL_LIMIT)
            integral_next = integral - 10'sd1;

        phase_next = phase;
        if (update)
            phase_next = phase + step + 16'(integral);
        code_next = phase_next[FRACTION+5:FRACTION];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            data_last <= 1'b0;
            edge_last <= 1'b0;
            early_held <= '0;
            late_held <= '0;
            skip <= 1'b0;
            last_up <= 1'b0;
            last_down <= 1'b0;
            streak <= '0;
            phase <= '0;
            integral <= '0;
        end else begin
            data_last <= data[15];
            edge_last <= edges[15];
            skip <= run && slow && !skip;
            if (run && slow && !skip) begin
                early_held <= early_count;
                late_held <= late_count;
            end else begin
                early_held <= '0;
                late_held <= '0;
            end
            if (update) begin
                last_up <= vote_up;
                last_down <= vote_down;
                streak <= streak_next;
            end
            phase <= phase_next;
            integral <= integral_next;
        end
    end

    assign code = phase[FRACTION+5:FRACTION];

    // locked while both directions keep voting, as they do once the edge clock dithers about the crossing
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window <= '0;
            ups <= '0;
            downs <= '0;
            locked <= 1'b0;
        end else if (!run) begin
            window <= '0;
            ups <= '0;
            downs <= '0;
            locked <= 1'b0;
        end else if (update) begin
            window <= window + 8'd1;
            if (window == 8'(LOCK_WINDOW - 1)) begin
                locked <= ups >= 9'(LOCK_VOTES) && downs >= 9'(LOCK_VOTES);
                ups <= 9'(vote_up);
                downs <= 9'(vote_down);
            end else begin
                ups <= ups + 9'(vote_up);
                downs <= downs + 9'(vote_down);
            end
        end
    end

endmodule
