`timescale 1ns / 1ps

module prbs_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        order31 = 1'b0;
    logic        flip = 1'b0;
    logic        silent = 1'b0;
    logic [15:0] pattern;
    logic [15:0] received;
    logic [15:0] word;
    logic        lock;
    logic [31:0] errors;

    prbs_gen generator (.clk(clk), .rst_n(rst_n), .order31(order31), .data(pattern));
    prbs_check checker_under_test (
        .clk(clk), .rst_n(rst_n), .order31(order31), .next_data(received), .data(word), .lock(lock), .errors(errors)
    );

    assign received = silent ? 16'h0000 : pattern ^ {15'd0, flip};

    // the gearbox's word register, whose input the checker also takes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            word <= '0;
        else
            word <= received;
    end

    always #4 clk = ~clk;

    task automatic run(input logic order, input int words);
        order31 = order;
        rst_n = 1'b0;
        #10;
        rst_n = 1'b1;
        for (int word = 0; word < words; word++) begin
            @(posedge clk);
            #1;
            if (word < 8)
                $display("word %0d %0d %h", order ? 31 : 7, word, pattern);
        end
        $display("lock %0d %0d errors %0d", order ? 31 : 7, lock, errors);
    endtask

    // one flipped bit after lock shows as three errors, one where it lands and one at each tap
    task automatic flip_once();
        @(negedge clk);
        flip = 1'b1;
        @(negedge clk);
        flip = 1'b0;
        repeat (4) @(posedge clk);
        #1;
        $display("flipped %0d errors %0d", order31 ? 31 : 7, errors);
    endtask

    // a dead input after lock: every bit of a silent word is an error
    task automatic dead_after_lock(input logic order, input int words);
        silent = 1'b0;
        run(order, 100);
        silent = 1'b1;
        repeat (words) @(posedge clk);
        #1;
        $display("dead %0d words %0d lock %0d errors %0d", order ? 31 : 7, words, lock, errors);
        silent = 1'b0;
    endtask

    initial begin
        run(1'b0, 100);
        flip_once();
        run(1'b1, 100);
        flip_once();
        silent = 1'b1;
        run(1'b0, 200);
        run(1'b1, 200);
        dead_after_lock(1'b0, 100);
        dead_after_lock(1'b1, 100);
        $finish;
    end

endmodule
