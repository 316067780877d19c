// Start-up and calibration sequencer of pll_ctrl. It powers the bias and regulator,
// searches the band with 64-cycle fb counts, measures the oscillator gain with 1024-cycle
// counts at three taps, sets the pump trim from it and closes the loop. A failed check
// sets cal_fail and holds the state with the loop open until a restart. Every output is
// a flop loaded with the decode of the next state, so none glitches.
module sequencer #(
    parameter int DC_NOMINAL  = 164,
    parameter int COUNT_WIDTH = 12
) (
    input  logic                   clk,
    input  logic                   rst_n,

    // controls
    input  logic                   enable,
    input  logic                   restart,
    input  logic                   close,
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

    // The search keeps the slowest band whose count is above SEARCH_SPLIT. A split at the target of 64
    // kept a band up to one band step fast, and a step is 1.3 at ss_cold, past the 25% of cal_fail while
    // the next band was 1% slow. 57 is 64 over the root of a 1.26 step, so the band kept is the nearer one.
    localparam logic [COUNT_WIDTH-1:0] SEARCH_SPLIT  = COUNT_WIDTH'(57);
    localparam logic [COUNT_WIDTH-1:0] SEARCH_LOW    = COUNT_WIDTH'(48);
    localparam logic [COUNT_WIDTH-1:0] SEARCH_HIGH   = COUNT_WIDTH'(80);

    logic [2:0]             state_next;
    logic [TIMER_WIDTH-1:0] timer;
    logic [TIMER_WIDTH-1:0] timer_next;
    logic [1:0]             step;
    logic [1:0]             step_next;
    logic [COUNT_WIDTH-1:0] mark;
    logic [COUNT_WIDTH-1:0] measured;
    logic                   count_start;
    logic                   count_end;
    logic                   faster;
    logic [2:0]             search_band;
    logic [2:0]             search_band_next;
    logic [2:0]             search_second;
    logic [2:0]             search_third;
    logic [COUNT_WIDTH-1:0] count_high;
    logic [COUNT_WIDTH-1:0] count_low;
    logic [COUNT_WIDTH-1:0] count_mid;
    logic [5:0]             trim_found;
    logic [5:0]             trim_result;
    logic                   trim_bad;
    logic                   calibrating;
    logic                   lost_next;
    logic                   cal_done_next;
    logic                   cal_fail_next;
    logic                   search_end;
    logic                   gain_end;

    assign measured    = fb_count - mark;
    assign faster      = (measured > SEARCH_SPLIT);
    assign calibrating = (state == SEARCH) || (state == GAIN) || (state == TRIM) ||
                         (state == TRACK) || (state == LOCKED);

    always_comb begin
        count_start = 1'b0;
        count_end   = 1'b0;
        if (state == SEARCH && !cal_fail) begin
            count_start = (timer == SEARCH_START);
            count_end   = (timer == SEARCH_END);
        end else if (state == GAIN) begin
            count_start = (timer == GAIN_START);
            count_end   = (timer == GAIN_END);
        end
    end

    assign search_second = {search_band[2], faster, 1'b1};
    assign search_third  = {search_band[2:1], faster};

    assign search_end = count_end && (state == SEARCH) && (step == 2'd3);
    assign gain_end   = count_end && (state == GAIN);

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

    // next state
    always_comb begin
        state_next       = state;
        timer_next       = timer;
        step_next        = step;
        search_band_next = search_band;
        lost_next        = lost && !restart && !close;
        cal_done_next    = cal_done;
        cal_fail_next    = cal_fail;

        if (!enable) begin
            state_next    = IDLE;
            timer_next    = '0;
            step_next     = '0;
            cal_done_next = 1'b0;
            cal_fail_next = 1'b0;
        end else if (close) begin
            // bring-up: the loop closes at once on the registered band and trim, with no calibration
            state_next    = TRACK;
            timer_next    = '0;
            step_next     = '0;
            cal_done_next = 1'b0;
            cal_fail_next = 1'b0;
        end else if (restart && calibrating) begin
            state_next       = SEARCH;
            timer_next       = '0;
            step_next        = '0;
            search_band_next = 3'b100;
            cal_done_next    = 1'b0;
            cal_fail_next    = 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state_next = BIAS;
                    timer_next = '0;
                end

                BIAS: begin
                    timer_next = timer + 1'b1;
                    if (timer == POWER_END) begin
                        state_next = LDO;
                        timer_next = '0;
                    end
                end

                LDO: begin
                    timer_next = timer + 1'b1;
                    if (timer == POWER_END) begin
                        state_next       = SEARCH;
                        timer_next       = '0;
                        step_next        = '0;
                        search_band_next = 3'b100;
                    end
                end

                SEARCH: if (!cal_fail) begin
                    timer_next = timer + 1'b1;
                    if (count_end) begin
                        timer_next = '0;
                        step_next  = step + 1'b1;
                        // a count above the target means the band is too fast, so its bit stays set
                        case (step)
                            2'd0: search_band_next = {faster, 2'b10};
                            2'd1: search_band_next = search_second;
                            2'd2: search_band_next = search_third;
                            default: begin
                                step_next = '0;
                                if (measured < SEARCH_LOW || measured > SEARCH_HIGH)
                                    cal_fail_next = 1'b1;
                                else
                                    state_next = GAIN;
                            end
                        endcase
                    end
                end

                GAIN: begin
                    timer_next = timer + 1'b1;
                    if (count_end) begin
                        timer_next = '0;
                        step_next  = step + 1'b1;
                        if (step == 2'd2) begin
                            state_next = TRIM;
                            step_next  = '0;
                        end
                    end
                end

                TRIM: if (!cal_fail) begin
                    if (trim_bad) begin
                        cal_fail_next = 1'b1;
                    end else begin
                        cal_done_next = 1'b1;
                        state_next    = TRACK;
                    end
                end

                TRACK: begin
                    if (lock_found)
                        state_next = LOCKED;
                end

                default: begin
                    if (lock_lost) begin
                        lost_next = 1'b1;
                        if (auto_relock) begin
                            state_next       = SEARCH;
                            timer_next       = '0;
                            step_next        = '0;
                            search_band_next = 3'b100;
                            cal_done_next    = 1'b0;
                        end else begin
                            state_next = TRACK;
                        end
                    end
                end
            endcase
        end
    end

    assign track_start = (state_next == TRACK) && ((state == TRIM) || close);

    // state and results
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            timer        <= '0;
            step         <= '0;
            search_band  <= '0;
            lost         <= 1'b0;
            cal_done     <= 1'b0;
            cal_fail     <= 1'b0;
            mark         <= '0;
            count_high   <= '0;
            count_low    <= '0;
            count_mid    <= '0;
            trim_found   <= '0;
            search_count <= '0;
        end else begin
            state       <= state_next;
            timer       <= timer_next;
            step        <= step_next;
            search_band <= search_band_next;
            lost        <= lost_next;
            cal_done    <= cal_done_next;
            cal_fail    <= cal_fail_next;

            if (count_start)
                mark <= fb_count;
            if (search_end)
                search_count <= (measured > COUNT_WIDTH'(255)) ? 8'd255 : measured[7:0];
            if (gain_end && step == 2'd0)
                count_high <= measured;
            if (gain_end && step == 2'd1)
                count_low <= measured;
            if (gain_end && step == 2'd2)
                count_mid <= measured;
            if (track_start)
                trim_found <= trim_result;
        end
    end

    // outputs, decoded from the next state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_en <= 1'b0;
            ldo_en  <= 1'b0;
            div_rst <= 1'b1;
            pre     <= 1'b0;
            lock    <= 1'b0;
            tap     <= TAP_MID;
            band    <= '0;
            trim    <= '0;
        end else begin
            bias_en <= (state_next != IDLE);
            ldo_en  <= (state_next != IDLE) && (state_next != BIAS);
            div_rst <= (state_next == IDLE) || (state_next == BIAS) || (state_next == LDO);
            pre     <= (state_next == LDO) || (state_next == SEARCH) || (state_next == GAIN) ||
                       (state_next == TRIM);
            lock    <= (state_next == LOCKED);

            tap <= TAP_MID;
            if (state_next == GAIN) begin
                case (step_next)
                    2'd0:    tap <= TAP_HIGH;
                    2'd1:    tap <= TAP_LOW;
                    default: tap <= TAP_MID;
                endcase
            end

            band <= manual_band ? band_value : search_band_next;

            // In IDLE the pump has no bias, so a manual trim can sit on the pins there, and a close from
            // IDLE then finds the DAC already at its code.
            trim <= '0;
            if (state_next == TRACK || state_next == LOCKED)
                trim <= manual_trim ? trim_value : (track_start ? trim_result : trim_found);
            else if (state_next == IDLE && manual_trim)
                trim <= trim_value;
        end
    end

endmodule
