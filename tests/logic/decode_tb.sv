`timescale 1ns / 1ps

module decode_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [5:0]  code = '0;
    logic [5:0]  code_up = '0;
    logic [5:0]  code_down = '0;
    logic        up = 1'b0;
    logic        down = 1'b0;
    logic [31:0] inj;

    rotator_decode dut (
        .clk(clk), .rst_n(rst_n), .code(code), .code_up(code_up), .code_down(code_down), .up(up), .down(down),
        .inj(inj)
    );

    always #4 clk = ~clk;

    // the code under test on the selected input, and other codes on the two others
    task automatic decode(string name, bit up_vote, bit down_vote);
        for (int value = 0; value < 64; value++) begin
            code = up_vote || down_vote ? 6'(value + 21) : 6'(value);
            code_up = up_vote ? 6'(value) : 6'(value + 42);
            code_down = down_vote ? 6'(value) : 6'(value + 11);
            up = up_vote;
            down = down_vote;
            @(posedge clk);
            #1;
            $display("%s %0d %h", name, value, inj);
        end
    endtask

    initial begin
        #10;
        $display("reset %h", inj);
        rst_n = 1'b1;
        decode("hold", 1'b0, 1'b0);
        decode("up", 1'b1, 1'b0);
        decode("down", 1'b0, 1'b1);
        $finish;
    end

endmodule
