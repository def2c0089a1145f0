module cdr_stage (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              decode_rst_n,
    input  logic              run,
    input  logic              slow,
    input  logic [5:0]        proportional,
    input  logic [6:0]        slew_step,
    input  logic [3:0]        slew_run,
    input  logic [15:0]       next_data,
    input  logic [15:0]       next_edges,
    output logic [5:0]        code,
    output logic signed [9:0] integral,
    output logic              locked,
    output logic [31:0]       inj
);

    logic [5:0] code_hold;
    logic [5:0] code_up;
    logic [5:0] code_down;
    logic       vote_up;
    logic       vote_down;

    cdr_filter filter (
        .clk(clk), .rst_n(rst_n), .run(run), .slow(slow),
        .proportional(proportional), .slew_step(slew_step), .slew_run(slew_run),
        .next_data(next_data), .next_edges(next_edges), .shift(16'd0),
        .code_hold(code_hold), .code_up(code_up), .code_down(code_down), .vote_up(vote_up), .vote_down(vote_down),
        .code(code), .integral(integral), .locked(locked)
    );

    rotator_decode decoder (
        .clk(clk), .rst_n(decode_rst_n),
        .code(code_hold), .code_up(code_up), .code_down(code_down), .up(vote_up), .down(vote_down),
        .inj(inj)
    );

endmodule
