// Pump trim from the three gain counts. The tap pair that brackets the target count
// of 1024 gives the count step dC (vlow to vmid when the vmid count is above 1024,
// else vmid to vhigh), and the trim is the nominal code times DC_NOMINAL / dC, rounded
// to nearest and clamped to 1..63. A dC below DC_NOMINAL/2 or above 2 x DC_NOMINAL is bad.
module trim_calc #(
    parameter int DC_NOMINAL  = 164,
    parameter int COUNT_WIDTH = 12
) (
    input  logic [COUNT_WIDTH-1:0] count_low,
    input  logic [COUNT_WIDTH-1:0] count_mid,
    input  logic [COUNT_WIDTH-1:0] count_high,
    input  logic [5:0]             code,
    output logic [5:0]             trim,
    output logic                   bad
);

    localparam int STEP_WIDTH = COUNT_WIDTH + 1;
    localparam int NUM_WIDTH  = 18;
    localparam int DEN_WIDTH  = 12;
    localparam int QUOTIENT_WIDTH = 8;

    localparam logic [COUNT_WIDTH-1:0] TARGET   = COUNT_WIDTH'(1024);
    localparam logic signed [STEP_WIDTH-1:0] STEP_LOW  = STEP_WIDTH'(DC_NOMINAL / 2);
    localparam logic signed [STEP_WIDTH-1:0] STEP_HIGH = STEP_WIDTH'(2 * DC_NOMINAL);
    localparam logic [NUM_WIDTH-1:0] NOMINAL = NUM_WIDTH'(DC_NOMINAL);

    logic signed [STEP_WIDTH-1:0] gain_step;
    logic [DEN_WIDTH-1:0]         denominator;
    logic [NUM_WIDTH-1:0]         numerator;
    logic [QUOTIENT_WIDTH-1:0]    quotient;

    // bracketing pair
    always_comb begin
        if (count_mid > TARGET)
            gain_step = $signed({1'b0, count_mid}) - $signed({1'b0, count_low});
        else
            gain_step = $signed({1'b0, count_high}) - $signed({1'b0, count_mid});
    end

    assign bad = (gain_step < STEP_LOW) || (gain_step > STEP_HIGH);

    // round(code x DC_NOMINAL / dC) = floor((2 code DC_NOMINAL + dC) / (2 dC))
    assign denominator = bad ? DEN_WIDTH'(2 * DC_NOMINAL) : {gain_step[DEN_WIDTH-2:0], 1'b0};
    assign numerator   = ((NUM_WIDTH'(code) * NOMINAL) << 1) + NUM_WIDTH'(denominator >> 1);

    // restoring division, saturated at 255
    always_comb begin
        logic [NUM_WIDTH+QUOTIENT_WIDTH-1:0] remainder;
        logic [NUM_WIDTH+QUOTIENT_WIDTH-1:0] shifted;

        remainder = {{QUOTIENT_WIDTH{1'b0}}, numerator};
        shifted   = {{(NUM_WIDTH + QUOTIENT_WIDTH - DEN_WIDTH){1'b0}}, denominator} << QUOTIENT_WIDTH;
        if (remainder >= shifted) begin
            quotient = '1;
        end else begin
            quotient = '0;
            for (int position = QUOTIENT_WIDTH - 1; position >= 0; position--) begin
                shifted = {{(NUM_WIDTH + QUOTIENT_WIDTH - DEN_WIDTH){1'b0}}, denominator} << position;
                if (remainder >= shifted) begin
                    remainder = remainder - shifted;
                    quotient[position] = 1'b1;
                end
            end
        end
    end

    // clamp
    assign trim = (quotient == '0)     ? 6'd1  :
                  (quotient > 8'd63)   ? 6'd63 :
                  quotient[5:0];

endmodule
