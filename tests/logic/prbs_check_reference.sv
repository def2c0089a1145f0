module prbs_check_reference (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        order31,
    input  logic [15:0] data,
    output logic        lock,
    output logic [31:0] errors
);

    localparam int LOCK_WORDS = 64;

    logic [30:0] history;
    logic [46:0] stream;
    logic [15:0] wrong;
    logic [4:0]  wrong_count;
    logic [4:0]  error_bits;
    logic        silent;
    logic [6:0]  clean_words;
    logic        counting;
    logic [31:0] errors_next;

    // each bit is checked against the two received bits at its taps, so the checker needs no seed
    always_comb begin
        stream = {data, history};
        for (int j = 0; j < 16; j++) begin
            if (order31)
                wrong[j] = stream[31+j] ^ stream[j] ^ stream[j+3];
            else
                wrong[j] = stream[31+j] ^ stream[j+24] ^ stream[j+25];
        end

        wrong_count = '0;
        for (int j = 0; j < 16; j++)
            wrong_count = wrong_count + {4'd0, wrong[j]};

        // a run of n zeros never occurs in PRBSn, and an all-zero stream passes the tap check
        if (order31)
            silent = (stream[46:16] == '0);
        else
            silent = (stream[46:40] == '0);

        // a dead input reads as zeros, which the taps accept, so every bit of a silent word is an error
        error_bits = silent ? 5'd16 : wrong_count;
        errors_next = errors + {27'd0, error_bits};
        if (errors_next < errors)
            errors_next = '1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            clean_words <= '0;
            lock <= 1'b0;
            counting <= 1'b0;
            errors <= '0;
        end else begin
            history <= stream[46:16];

            if (wrong_count != 0 || silent)
                clean_words <= '0;
            else if (clean_words != LOCK_WORDS[6:0])
                clean_words <= clean_words + 7'd1;

            lock <= (clean_words == LOCK_WORDS[6:0]) && wrong_count == 0 && !silent;

            if (lock)
                counting <= 1'b1;
            if (counting)
                errors <= errors_next;
        end
    end

endmodule
