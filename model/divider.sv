// Feedback divider (tspc2 and div345): fb is high for the first N/2 ring periods of every N, with
// N = 12, 16 or 20 for sel 0, 1 or 2.
`timescale 1ps / 1fs
module divider (
    input  logic       clk,
    input  logic [1:0] sel,
    input  logic       div_rst,
    output logic       fb
);
    int unsigned count;
    int unsigned ratio;

    always_comb ratio = 12 + 4 * int'(sel);

    initial begin
        count = 0;
        fb    = 1'b0;
    end

    always @(posedge clk or posedge div_rst) begin
        // Reset holds the count half way, so the first fb edge comes N/2 ring edges after the release and the
        // first period is a whole N, as in the transistor divider. A count held at 0 gave a first period of N - 1.
        if (div_rst) begin
            count = ratio / 2;
            fb    = 1'b0;
        end else begin
            if (sel == 2'd3) model_assert_pkg::fail("divider select 3 is no ratio");
            count = (count + 1) % ratio;
            fb    = count < ratio / 2;
        end
    end
endmodule
