// Two-flop synchroniser of the fb Gray count, clocked on the falling edge of ref_clk
module gray_sync #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray_in,
    output logic [WIDTH-1:0] gray_out
);

    // Both flops take the falling edge so that the sample sits half a reference period from the fb edges,
    // which the loop aligns with the rising edge. sync_q1 and sync_q2 are named in the timing constraints:
    // the path into sync_q1 is false, and the skew across its bits must stay under one fb period.
    logic [WIDTH-1:0] sync_q1;
    logic [WIDTH-1:0] sync_q2;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_q1 <= '0;
            sync_q2 <= '0;
        end else begin
            sync_q1 <= gray_in;
            sync_q2 <= sync_q1;
        end
    end

    assign gray_out = sync_q2;

endmodule
