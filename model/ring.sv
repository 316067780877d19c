// Ring oscillator with its band capacitors: the frequency of the selected band follows its tuning curve,
// measured at the corner through the regulator at BAND_POINTS vctrl settings,
//   f = F_band(veff) * (1 + offset)
// Inside a segment F_band blends the quadratics through the segment and either neighbour, weighted by the
// distance from each end, so the curve and its slope are continuous from the first point to the last.
// Beyond the end points it is the straight line of the last two. The output toggles every half period
// 1 / (2 f), f taken at the toggle, and offset is a relative frequency error that a bench adds.
`timescale 1ps / 1fs
module ring #(
    parameter int  BANDS  = 8,
    parameter int  POINTS = 5,
    parameter real VCTRL [BANDS][POINTS] = '{BANDS{'{POINTS{0.0}}}},
    parameter real FREQ_HZ [BANDS][POINTS] = '{BANDS{'{POINTS{1.0}}}},
    // below this frequency the ring is taken as stopped
    parameter real F_STOP_HZ = 100e6
) (
    input  logic       en,
    input  logic [2:0] band,
    input  real        veff,
    input  real        offset,
    output logic       clk,
    output real        freq_hz
);
    // Lagrange quadratic through points first, first + 1 and first + 2
    function automatic real quadratic(int b, int first, real v);
        real x0, x1, x2;
        x0 = VCTRL[b][first];
        x1 = VCTRL[b][first+1];
        x2 = VCTRL[b][first+2];
        return FREQ_HZ[b][first]   * (v - x1) * (v - x2) / ((x0 - x1) * (x0 - x2))
             + FREQ_HZ[b][first+1] * (v - x0) * (v - x2) / ((x1 - x0) * (x1 - x2))
             + FREQ_HZ[b][first+2] * (v - x0) * (v - x1) / ((x2 - x0) * (x2 - x1));
    endfunction

    function automatic real curve(int b, real v);
        int  segment;
        real weight;
        if (v <= VCTRL[b][0])
            return FREQ_HZ[b][0] + (v - VCTRL[b][0]) * (FREQ_HZ[b][1] - FREQ_HZ[b][0]) / (VCTRL[b][1] - VCTRL[b][0]);
        if (v >= VCTRL[b][POINTS-1])
            return FREQ_HZ[b][POINTS-1] + (v - VCTRL[b][POINTS-1]) * (FREQ_HZ[b][POINTS-1] - FREQ_HZ[b][POINTS-2])
                   / (VCTRL[b][POINTS-1] - VCTRL[b][POINTS-2]);
        segment = 0;
        for (int k = 0; k < POINTS - 1; k++)
            if (v >= VCTRL[b][k]) segment = k;

        // the end segments have one neighbour only
        if (segment == 0)
            return quadratic(b, 0, v);
        if (segment == POINTS - 2)
            return quadratic(b, POINTS - 3, v);
        weight = (v - VCTRL[b][segment]) / (VCTRL[b][segment+1] - VCTRL[b][segment]);
        return (1.0 - weight) * quadratic(b, segment - 1, v) + weight * quadratic(b, segment, v);
    endfunction

    initial begin
        clk     = 1'b0;
        freq_hz = 0.0;
    end

    always begin
        freq_hz = en ? curve(int'(band), veff) * (1.0 + offset) : 0.0;
        if (freq_hz < F_STOP_HZ) begin
            // stopped: look again after a nanosecond
            #1000;
        end else begin
            #(0.5e12 / freq_hz);
            clk = ~clk;
        end
    end
endmodule
