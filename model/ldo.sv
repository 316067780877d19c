// Regulator as its closed-loop pole: the ring sees vctrl through one pole at POLE_HZ, measured with the
// ring as the load. veff is the vctrl of the tuning curve that gives the rail of the moment:
//   dveff/dt = (vctrl - veff) * 2 pi POLE_HZ
// solved exactly over each tick for the vctrl of the tick. Without en the rail is down and veff is 0.
`timescale 1ps / 1fs
module ldo #(
    parameter real POLE_HZ = 300e6,
    parameter real DT_S    = 10e-12
) (
    input  logic tick,
    input  logic en,
    input  real  vctrl,
    output real  veff
);
    localparam real PI = 3.14159265358979;

    initial veff = 0.0;

    always @(posedge tick) begin
        if (!en) veff = 0.0;
        else     veff = vctrl + (veff - vctrl) * $exp(-2.0 * PI * POLE_HZ * DT_S);
    end
endmodule
