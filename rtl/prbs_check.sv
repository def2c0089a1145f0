module prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        order31,
    input  logic [15:0] next_data,
    input  logic [15:0] data,
    output logic        lock,
    output logic [31:0] errors
);

    localparam int LOCK_WORDS = 64;

    logic [14:0] earlier;
    logic [30:0] recent;
    logic [46:0] next_stream;
    logic [15:0] wrong7_next;
    logic [15:0] wrong31_next;
    logic [15:0] wrong7;
    logic [15:0] wrong31;
    logic [15:0] wrong;
    logic        any_wrong;
    logic        silent;
    logic [5:0]  errors_low;
    logic [26:0] errors_high;
    logic        errors_full;
    logic [6:0]  clean_words;
    logic        counting;
    logic [31:0] errors_next;

    // each bit is checked against the two received bits at its taps, so the checker needs no seed
    // both orders are checked on the gearbox's pair before the word register, as the CDR's detector does,
    // and the order in force picks one in the word's own cycle
    always_comb begin
        recent = {data, earlier};
        next_stream = {next_data, recent};
        for (int j = 0; j < 16; j++) begin
            wrong31_next[j] = next_stream[31+j] ^ next_stream[j] ^ next_stream[j+3];
            wrong7_next[j] = next_stream[31+j] ^ next_stream[j+24] ^ next_stream[j+25];
        end
        wrong = order31 ? wrong31 : wrong7;

        any_wrong = wrong != '0;

        // a run of n zeros never occurs in PRBSn, and an all-zero stream passes the tap check
        if (order31)
            silent = recent == '0;
        else
            silent = recent[30:24] == '0;

        // a dead input reads as zeros, which the taps accept, so every bit of a silent word is an error
        // the word's errors go into the low five bits, and their carry selects the upper bits plus one,
        // which are formed from the register in two halves side by side
        errors_low = {1'b0, errors[4:0]};
        if (silent)
            errors_low = errors_low + 6'd16;
        else
            for (int j = 0; j < 16; j++)
                errors_low = errors_low + 6'(wrong[j]);
        errors_high[12:0] = errors[17:5] + 13'd1;
        errors_high[26:13] = errors[17:5] == '1 ? errors[31:18] + 14'd1 : errors[31:18];
        errors_full = errors[31:5] == '1;
        if (!errors_low[5])
            errors_next = {errors[31:5], errors_low[4:0]};
        else if (errors_full)
            errors_next = '1;
        else
            errors_next = {errors_high, errors_low[4:0]};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            earlier <= '0;
            wrong7 <= '0;
            wrong31 <= '0;
            clean_words <= '0;
            lock <= 1'b0;
            counting <= 1'b0;
            errors <= '0;
        end else begin
            earlier <= data[15:1];
            wrong7 <= wrong7_next;
            wrong31 <= wrong31_next;

            if (any_wrong || silent)
                clean_words <= '0;
            else if (clean_words != LOCK_WORDS[6:0])
                clean_words <= clean_words + 7'd1;

            lock <= (clean_words == LOCK_WORDS[6:0]) && !any_wrong && !silent;

            if (lock)
                counting <= 1'b1;
            if (counting)
                errors <= errors_next;
        end
    end

endmodule
