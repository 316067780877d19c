// Reset of the reference domain: asserted at once, released on the second ref_clk edge
module reset_sync (
    input  logic clk,
    input  logic rst_in_n,
    output logic rst_out_n
);

    logic rst_q1;
    logic rst_q2;

    always_ff @(posedge clk or negedge rst_in_n) begin
        if (!rst_in_n) begin
            rst_q1 <= 1'b0;
            rst_q2 <= 1'b0;
        end else begin
            rst_q1 <= 1'b1;
            rst_q2 <= rst_q1;
        end
    end

    assign rst_out_n = rst_q2;

endmodule
