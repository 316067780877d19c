// Start-up and calibration sequencer of pll_ctrl. It powers the bias and regulator,
// searches the band at vmid with 64-cycle fb counts, measures the oscillator gain with
// 1024-cycle counts at the three taps, sets the pump trim from it and then closes the
// loop. A failed check sets cal_fail and holds the state, with the loop open, until a
// restart; with auto relock a loss of lock restarts calibration from SEARCH.
module sequencer #(
    parameter int DC_NOMINAL  = 164,
    parameter int COUNT_WIDTH = 12
) (
    input  logic                   clk,
    input  logic                   rst_n,

    // controls
    input  logic                   enable,
    input  logic                   restart,
    input  logic                   auto_relock,
    input  logic                   manual_band,
    input  logic                   manual_trim,
    input  logic [2:0]             band_value,
    input  logic [5:0]             trim_value,
    input  logic [5:0]             cal_code,

    // measurement
    input  logic [COUNT_WIDTH-1:0] fb_count,
    input  logic                   lock_found,
    input  logic                   lock_lost,
    output logic                   track_start,

    // analog controls
    output logic                   bias_en,
    output logic                   ldo_en,
    output logic                   pre,
    output logic [1:0]             tap,
    output logic [2:0]             band,
    output logic [5:0]             trim,
    output logic                   div_rst,

    // status
    output logic [2:0]             state,
    output logic                   lock,
    output logic                   lost,
    output logic                   cal_done,
    output logic                   cal_fail,
    output logic [7:0]             search_count
);

    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] BIAS   = 3'd1;
    localparam logic [2:0] LDO    = 3'd2;
    localparam logic [2:0] SEARCH = 3'd3;
    localparam logic [2:0] GAIN   = 3'd4;
    localparam logic [2:0] TRIM   = 3'd5;
    localparam logic [2:0] TRACK  = 3'd6;
    localparam logic [2:0] LOCKED = 3'd7;

    localparam logic [1:0] TAP_MID  = 2'b00;
    localparam logic [1:0] TAP_LOW  = 2'b01;
    localparam logic [1:0] TAP_HIGH = 2'b10;

    localparam int TIMER_WIDTH = 11;
    localparam logic [TIMER_WIDTH-1:0] POWER_END     = TIMER_WIDTH'(256 - 1);
    localparam logic [TIMER_WIDTH-1:0] SEARCH_START  = TIMER_WIDTH'(32 - 1);
    localparam logic [TIMER_WIDTH-1:0] SEARCH_END    = TIMER_WIDTH'(32 + 64 - 1);
    localparam logic [TIMER_WIDTH-1:0] GAIN_START    = TIMER_WIDTH'(128 - 1);
    localparam logic [TIMER_WIDTH-1:0] GAIN_END      = TIMER_WIDTH'(128 + 1024 - 1);

    localparam logic [COUNT_WIDTH-1:0] SEARCH_TARGET = COUNT_WIDTH'(64);
    localparam logic [COUNT_WIDTH-1:0] SEARCH_LOW    = COUNT_WIDTH'(48);
    localparam logic [COUNT_WIDTH-1:0] SEARCH_HIGH   = COUNT_WIDTH'(80);

    logic [TIMER_WIDTH-1:0] timer;
    logic [1:0]             step;
    logic [COUNT_WIDTH-1:0] mark;
    logic [COUNT_WIDTH-1:0] measured;
    logic                   count_start;
    logic                   count_end;
    logic [2:0]             search_band;
    logic [COUNT_WIDTH-1:0] count_high;
    logic [COUNT_WIDTH-1:0] count_low;
    logic [COUNT_WIDTH-1:0] count_mid;
    logic [5:0]             trim_found;
    logic [5:0]             trim_result;
    logic                   trim_bad;
    logic                   calibrating;

    assign measured    = fb_count - mark;
    assign calibrating = (state == SEARCH) || (state == GAIN) || (state == TRIM) ||
                         (state == TRACK) || (state == LOCKED);

    always_comb begin
        count_start = 1'b0;
        count_end   = 1'b0;
        if (state == SEARCH) begin
            count_start = (timer == SEARCH_START);
            count_end   = (timer == SEARCH_END);
        end else if (state == GAIN) begin
            count_start = (timer == GAIN_START);
            count_end   = (timer == GAIN_END);
        end
    end

    trim_calc #(
        .DC_NOMINAL (DC_NOMINAL),
        .COUNT_WIDTH(COUNT_WIDTH)
    ) u_trim_calc (
        .count_low (count_low),
        .count_mid (count_mid),
        .count_high(count_high),
        .code      (cal_code),
        .trim      (trim_result),
        .bad       (trim_bad)
    );

    assign track_start = enable && !restart && (state == TRIM) && !cal_fail && !trim_bad;

    // state, timer and results
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            timer        <= '0;
            step         <= '0;
            mark         <= '0;
            search_band  <= '0;
            count_high   <= '0;
            count_low    <= '0;
            count_mid    <= '0;
            trim_found   <= '0;
            lost         <= 1'b0;
            cal_done     <= 1'b0;
            cal_fail     <= 1'b0;
            search_count <= '0;
        end else if (!enable) begin
            state    <= IDLE;
            timer    <= '0;
            step     <= '0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            if (restart)
                lost <= 1'b0;
        end else if (restart && calibrating) begin
            state       <= SEARCH;
            timer       <= '0;
            step        <= '0;
            search_band <= 3'b100;
            lost        <= 1'b0;
            cal_done    <= 1'b0;
            cal_fail    <= 1'b0;
        end else begin
            if (restart)
                lost <= 1'b0;

            if (count_start)
                mark <= fb_count;

            case (state)
                IDLE: begin
                    state <= BIAS;
                    timer <= '0;
                end

                BIAS: begin
                    timer <= timer + 1'b1;
                    if (timer == POWER_END) begin
                        state <= LDO;
                        timer <= '0;
                    end
                end

                LDO: begin
                    timer <= timer + 1'b1;
                    if (timer == POWER_END) begin
                        state       <= SEARCH;
                        timer       <= '0;
                        step        <= '0;
                        search_band <= 3'b100;
                    end
                end

                SEARCH: if (!cal_fail) begin
                    timer <= timer + 1'b1;
                    if (count_end) begin
                        timer <= '0;
                        step  <= step + 1'b1;
                        case (step)
                            // a count above the target means the band is too fast, so its bit stays set
                            2'd0: search_band <= {measured > SEARCH_TARGET, 2'b10};
                            2'd1: search_band <= {search_band[2], measured > SEARCH_TARGET, 1'b1};
                            2'd2: search_band <= {search_band[2:1], measured > SEARCH_TARGET};
                            default: begin
                                search_count <= (measured > COUNT_WIDTH'(255)) ? 8'd255 : measured[7:0];
                                if (measured < SEARCH_LOW || measured > SEARCH_HIGH) begin
                                    cal_fail <= 1'b1;
                                end else begin
                                    state <= GAIN;
                                    step  <= '0;
                                end
                            end
                        endcase
                    end
                end

                GAIN: begin
                    timer <= timer + 1'b1;
                    if (count_end) begin
                        timer <= '0;
                        step  <= step + 1'b1;
                        case (step)
                            2'd0: count_high <= measured;
                            2'd1: count_low  <= measured;
                            default: begin
                                count_mid <= measured;
                                state     <= TRIM;
                                step      <= '0;
                            end
                        endcase
                    end
                end

                TRIM: if (!cal_fail) begin
                    if (trim_bad) begin
                        cal_fail <= 1'b1;
                    end else begin
                        trim_found <= trim_result;
                        cal_done   <= 1'b1;
                        state      <= TRACK;
                    end
                end

                TRACK: begin
                    if (lock_found)
                        state <= LOCKED;
                end

                default: begin
                    if (lock_lost) begin
                        lost <= 1'b1;
                        if (auto_relock) begin
                            state       <= SEARCH;
                            timer       <= '0;
                            step        <= '0;
                            search_band <= 3'b100;
                            cal_done    <= 1'b0;
                        end else begin
                            state <= TRACK;
                        end
                    end
                end
            endcase
        end
    end

    // outputs of the state
    always_comb begin
        bias_en = (state != IDLE);
        ldo_en  = (state != IDLE) && (state != BIAS);
        div_rst = (state == IDLE) || (state == BIAS) || (state == LDO);
        pre     = (state == LDO) || (state == SEARCH) || (state == GAIN) || (state == TRIM);
        lock    = (state == LOCKED);

        tap = TAP_MID;
        if (state == GAIN) begin
            case (step)
                2'd0:    tap = TAP_HIGH;
                2'd1:    tap = TAP_LOW;
                default: tap = TAP_MID;
            endcase
        end

        band = manual_band ? band_value : search_band;

        trim = '0;
        if (state == TRACK || state == LOCKED)
            trim = manual_trim ? trim_value : trim_found;
    end

endmodule
