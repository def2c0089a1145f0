module cdr_stage_reference (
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

    logic [15:0] data;
    logic [15:0] edges;
    logic [5:0]  code_next;

    // the gearbox's word register, which the reference filter reads
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            data <= '0;
            edges <= '0;
        end else begin
            data <= next_data;
            edges <= next_edges;
        end
    end

    cdr_filter_reference filter (
        .clk(clk), .rst_n(rst_n), .run(run), .slow(slow),
        .proportional(proportional), .slew_step(slew_step), .slew_run(slew_run),
        .data(data), .edges(edges),
        .code_next(code_next), .code(code), .integral(integral), .locked(locked)
    );

    rotator_decode_reference decoder (.clk(clk), .rst_n(decode_rst_n), .code(code_next), .inj(inj));

endmodule
