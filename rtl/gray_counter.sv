// Free-running Gray-coded counter of fb edges, in the fb domain
module gray_counter #(
    parameter int WIDTH = 12
) (
    input  logic             fb,
    input  logic             hold,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;

    assign count_next = count + 1'b1;

    // hold is div_rst, a ref_clk flop that also holds the dividers, so fb is still while
    // it is released and the release needs no synchroniser. Taking it rather than rst_n
    // also clears the counter when rst_n is low from time zero and fb never rises.
    always_ff @(posedge fb or posedge hold) begin
        if (hold) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count_next;
            gray  <= count_next ^ (count_next >> 1);
        end
    end

endmodule
