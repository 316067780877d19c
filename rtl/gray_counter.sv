// Free-running Gray-coded counter of fb edges, in the fb domain
module gray_counter #(
    parameter int WIDTH = 12
) (
    input  logic             fb,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;

    assign count_next = count + 1'b1;

    // The reset is released without a synchroniser because div_rst holds fb still
    // from reset until SEARCH, so no fb edge can fall near the release.
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count_next;
            gray  <= count_next ^ (count_next >> 1);
        end
    end

endmodule
