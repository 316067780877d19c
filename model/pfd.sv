// Phase-frequency detector: ref sets up, fb sets dn, and once both are set they reset together after
// the reset pulse, so with aligned edges both pump switches are on for RESET_PULSE_S.
`timescale 1ps / 1fs
module pfd #(
    parameter real RESET_PULSE_S = 50e-12
) (
    input  logic ref_clk,
    input  logic fb,
    output logic up,
    output logic dn
);
    initial begin
        up = 1'b0;
        dn = 1'b0;
    end

    always @(posedge ref_clk) up = 1'b1;
    always @(posedge fb) dn = 1'b1;

    // the AND of the two flops resets both, RESET_PULSE_S after the later of the two edges
    always @(posedge (up && dn)) begin
        #(RESET_PULSE_S * 1e12);
        up = 1'b0;
        dn = 1'b0;
    end
endmodule
