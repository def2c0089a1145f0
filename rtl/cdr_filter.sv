module cdr_filter (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              run,
    input  logic              slow,
    input  logic [5:0]        proportional,
    input  logic [6:0]        slew_step,
    input  logic [3:0]        slew_run,
    input  logic [15:0]       next_data,
    input  logic [15:0]       next_edges,
    input  logic [15:0]       shift,
    output logic [5:0]        code_hold,
    output logic [5:0]        code_up,
    output logic [5:0]        code_down,
    output logic              vote_up,
    output logic              vote_down,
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
    logic signed [2:0] votes_next [8];
    logic signed [2:0] votes [8];
    logic signed [5:0] word_balance;
    logic signed [5:0] held;
    logic signed [6:0] balance;
    logic              update;
    logic              skip;
    logic              last_up;
    logic              last_down;
    logic [3:0]        streak;
    logic [3:0]        streak_up;
    logic [3:0]        streak_down;
    logic [3:0]        streak_next;
    logic              slewing_up;
    logic              slewing_down;
    logic [15:0]       proportional_step;
    logic [15:0]       slew;
    logic [15:0]       proportional_up;
    logic [15:0]       proportional_down;
    logic [15:0]       slew_up;
    logic [15:0]       slew_down;
    logic [15:0]       phase;
    logic [15:0]       phase_up;
    logic [15:0]       phase_down;
    logic [15:0]       phase_hold;
    logic [15:0]       phase_next;
    logic signed [9:0] integral_up;
    logic signed [9:0] integral_down;
    logic signed [9:0] integral_next;
    logic [15:0]       integral_term;
    logic [15:0]       term_up;
    logic [15:0]       term_down;
    logic [15:0]       term_hold;
    logic [15:0]       term_next;
    logic [15:0]       shift_term;
    logic [7:0]        window;
    logic [8:0]        ups;
    logic [8:0]        downs;
    logic [8:0]        ups_kept;
    logic [8:0]        downs_kept;
    logic [8:0]        ups_counted;
    logic [8:0]        downs_counted;

    // a + b + c + carry_in, one carry-save stage and one adder
    // every sum gets an adder of its own, because synthesis moves a multiplexer ahead of adders that share
    // an operand, which would put the streak's pick in front of the adder
    function automatic logic [15:0] add_three(input logic [15:0] a, input logic [15:0] b, input logic [15:0] c,
                                              input logic carry_in);
        logic [15:0] sum;
        logic [15:0] carry;
        sum = a ^ b ^ c;
        carry = {(a[14:0] & b[14:0]) | (a[14:0] & c[14:0]) | (b[14:0] & c[14:0]), carry_in};
        return sum + carry;
    endfunction

    // alexander detector, pair j taking data bit j - 1, edge j - 1 and data bit j (bit -1 from the previous word)
    // it works on the gearbox's pair before the word register, a path of a whole clk250 cycle, and its votes
    // are registered with the word, so they cost no update of latency
    always_comb begin
        bits = {next_data, data_last};
        edge_bits = {next_edges[14:0], edge_last};
        for (int j = 0; j < 16; j++) begin
            early[j] = (bits[j] ^ bits[j+1]) & (edge_bits[j] == bits[j]);
            late[j] = (bits[j] ^ bits[j+1]) & (edge_bits[j] == bits[j+1]);
        end

        // late minus early of pairs 2k and 2k + 1
        for (int k = 0; k < 8; k++)
            votes_next[k] = 3'(late[2*k]) + 3'(late[2*k+1]) - 3'(early[2*k]) - 3'(early[2*k+1]);
    end

    // majority vote over one word, or two when updating every second cycle
    // late minus early is one signed sum, and the vote is its sign
    always_comb begin
        word_balance = '0;
        for (int k = 0; k < 8; k++)
            word_balance = word_balance + 6'(votes[k]);

        balance = 7'(held);
        for (int k = 0; k < 8; k++)
            balance = balance + 7'(votes[k]);

        update = run && (!slow || skip);
        vote_up = update && balance > 7'sd0;
        vote_down = update && balance < 7'sd0;
    end

    // each outcome of the vote from the registers alone, so that the vote only selects
    always_comb begin
        // the run of agreeing votes, this one included, saturating at 15
        streak_up = !last_up ? 4'd1 : streak == 4'd15 ? streak : streak + 4'd1;
        streak_down = !last_down ? 4'd1 : streak == 4'd15 ? streak : streak + 4'd1;
        slewing_up = slew_run != '0 && streak_up >= slew_run;
        slewing_down = slew_run != '0 && streak_down >= slew_run;

        // a late clock moves the code up, which moves every phase earlier
        // both step sizes are added, and the streak picks one after the adders
        proportional_step = 16'(proportional) << STEP_SHIFT;
        slew = 16'(slew_step) << STEP_SHIFT;
        proportional_up = add_three(phase, integral_term, proportional_step, 1'b0);
        proportional_down = add_three(phase, integral_term, ~proportional_step, 1'b1);
        slew_up = add_three(phase, integral_term, slew, 1'b0);
        slew_down = add_three(phase, integral_term, ~slew, 1'b1);
        phase_up = slewing_up ? slew_up : proportional_up;
        phase_down = slewing_down ? slew_down : proportional_down;
        phase_hold = phase + (update ? integral_term : shift_term);

        code_hold = phase_hold[FRACTION+5:FRACTION];
        code_up = phase_up[FRACTION+5:FRACTION];
        code_down = phase_down[FRACTION+5:FRACTION];

        integral_up = integral == INTEGRAL_LIMIT ? integral : integral + 10'sd1;
        integral_down = integral == -INTEGRAL_LIMIT ? integral : integral - 10'sd1;

        // the next update's integral with a frequency step's shift added once, each sum ahead of the vote and
        // from registers alone, the step of the integral as a third operand
        term_up = add_three(16'(integral), shift, integral == INTEGRAL_LIMIT ? 16'd0 : 16'd1, 1'b0);
        term_down = add_three(16'(integral), shift, integral == -INTEGRAL_LIMIT ? 16'd0 : 16'hFFFF, 1'b0);
        term_hold = add_three(16'(integral), shift, 16'd0, 1'b0);
    end

    always_comb begin
        if (vote_up) begin
            streak_next = streak_up;
            phase_next = phase_up;
            integral_next = integral_up;
            term_next = term_up;
        end else if (vote_down) begin
            streak_next = streak_down;
            phase_next = phase_down;
            integral_next = integral_down;
            term_next = term_down;
        end else begin
            streak_next = '0;
            phase_next = phase_hold;
            integral_next = integral;
            term_next = term_hold;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            data_last <= 1'b0;
            edge_last <= 1'b0;
            for (int k = 0; k < 8; k++)
                votes[k] <= '0;
            held <= '0;
            skip <= 1'b0;
            last_up <= 1'b0;
            last_down <= 1'b0;
            streak <= '0;
            phase <= '0;
            integral <= '0;
            integral_term <= '0;
            shift_term <= '0;
        end else begin
            data_last <= next_data[15];
            edge_last <= next_edges[15];
            for (int k = 0; k < 8; k++)
                votes[k] <= votes_next[k];
            skip <= run && slow && !skip;
            held <= run && slow && !skip ? word_balance : '0;
            if (update) begin
                last_up <= vote_up;
                last_down <= vote_down;
                streak <= streak_next;
            end
            phase <= phase_next;
            integral <= integral_next;
            integral_term <= term_next;
            shift_term <= shift;
        end
    end

    assign code = phase[FRACTION+5:FRACTION];

    // vote counts of a window, the next window starting with this update's vote
    always_comb begin
        ups_kept = window == 8'(LOCK_WINDOW - 1) ? '0 : ups;
        downs_kept = window == 8'(LOCK_WINDOW - 1) ? '0 : downs;
        ups_counted = ups_kept + 9'd1;
        downs_counted = downs_kept + 9'd1;
    end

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
            if (window == 8'(LOCK_WINDOW - 1))
                locked <= ups >= 9'(LOCK_VOTES) && downs >= 9'(LOCK_VOTES);
            ups <= vote_up ? ups_counted : ups_kept;
            downs <= vote_down ? downs_counted : downs_kept;
        end
    end

endmodule
