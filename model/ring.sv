// Ring oscillator with its band capacitors: the frequency of the selected band follows its tuning curve,
// measured at the corner through the regulator at BAND_POINTS vctrl settings,
//   f = F_band(veff) * (1 + offset)
// with F_band the quadratic through the three measured points nearest veff, and the straight line of
// the two end points beyond them. The output toggles every half period 1 / (2 f), f taken at the toggle.
// offset is a relative frequency error that a bench adds (zero in normal use).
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
    function automatic real curve(int b, real v);
        int  first;
        real x0, x1, x2, y0, y1, y2;
        if (v <= VCTRL[b][0])
            return FREQ_HZ[b][0] + (v - VCTRL[b][0]) * (FREQ_HZ[b][1] - FREQ_HZ[b][0]) / (VCTRL[b][1] - VCTRL[b][0]);
        if (v >= VCTRL[b][POINTS-1])
            return FREQ_HZ[b][POINTS-1] + (v - VCTRL[b][POINTS-1]) * (FREQ_HZ[b][POINTS-1] - FREQ_HZ[b][POINTS-2])
                   / (VCTRL[b][POINTS-1] - VCTRL[b][POINTS-2]);
        // the three points nearest v: the segment that holds v and its nearer neighbour
        first = 0;
        for (int k = 0; k < POINTS - 1; k++)
            if (v >= VCTRL[b][k]) first = k;
        if (first > 0 && (first == POINTS - 2 || v - VCTRL[b][first] < VCTRL[b][first+1] - v)) first = first - 1;
        x0 = VCTRL[b][first];   y0 = FREQ_HZ[b][first];
        x1 = VCTRL[b][first+1]; y1 = FREQ_HZ[b][first+1];
        x2 = VCTRL[b][first+2]; y2 = FREQ_HZ[b][first+2];
        return y0 * (v - x1) * (v - x2) / ((x0 - x1) * (x0 - x2))
             + y1 * (v - x0) * (v - x2) / ((x1 - x0) * (x1 - x2))
             + y2 * (v - x0) * (v - x1) / ((x2 - x0) * (x2 - x1));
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
