// Feedback divider (tspc2 and div345): fb is high for the first N/2 ring periods of every N, with
// N = 12, 16 or 20 for sel 0, 1 or 2. div_rst holds the count at zero and fb low.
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
        if (div_rst) begin
            count = 0;
            fb    = 1'b0;
        end else begin
            if (sel == 2'd3) model_assert_pkg::fail("divider select 3 is no ratio");
            count = (count + 1) % ratio;
            fb    = count < ratio / 2;
        end
    end
endmodule
