`timescale 1ns / 1ps

module decode_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [5:0]  code = '0;
    logic [31:0] inj;

    rotator_decode dut (.clk(clk), .rst_n(rst_n), .code(code), .inj(inj));

    always #4 clk = ~clk;

    initial begin
        #10;
        $display("reset %h", inj);
        rst_n = 1'b1;
        for (int value = 0; value < 64; value++) begin
            code = 6'(value);
            @(posedge clk);
            #1;
            $display("code %0d %h", value, inj);
        end
        $finish;
    end

endmodule
