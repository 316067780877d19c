// Control logic of dogpll. It runs on ref_clk and counts fb in its own domain with a
// Gray-coded counter that is sampled on every falling reference edge, so every fb count of
// the calibration and the lock detector is a difference of two samples. The sequencer
// powers up the bias and regulator, calibrates band and pump trim, and closes the loop.
module pll_ctrl #(
    parameter int DC_NOMINAL = 164
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb,

    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    output logic       bias_en,
    output logic       ldo_en,
    output logic       pre,
    output logic [1:0] tap,
    output logic [2:0] band,
    output logic [5:0] trim,
    output logic [1:0] sel,
    output logic       div_rst,
    output logic       lock,
    output logic       cal_fail
);

    localparam int COUNT_WIDTH = 12;

    localparam logic [2:0] STATE_TRACK  = 3'd6;
    localparam logic [2:0] STATE_LOCKED = 3'd7;

    logic                   rst_sync_n;
    logic [COUNT_WIDTH-1:0] fb_gray;
    logic [COUNT_WIDTH-1:0] fb_gray_sampled;
    logic [COUNT_WIDTH-1:0] fb_count;

    logic       enable;
    logic [1:0] ratio;
    logic       auto_relock;
    logic       manual_band;
    logic       manual_trim;
    logic       restart;
    logic       close;
    logic [2:0] band_value;
    logic [5:0] trim_value;
    logic [3:0] lock_windows;
    logic [5:0] cal_code;

    logic [2:0] state;
    logic       lost;
    logic       cal_done;
    logic [7:0] search_count;
    logic       track_start;
    logic       lock_found;
    logic       lock_lost;

    reset_sync u_reset_sync (
        .clk      (ref_clk),
        .rst_in_n (rst_n),
        .rst_out_n(rst_sync_n)
    );

    // fb count
    gray_counter #(
        .WIDTH(COUNT_WIDTH)
    ) u_gray_counter (
        .fb   (fb),
        .hold (div_rst),
        .gray (fb_gray)
    );

    gray_sync #(
        .WIDTH(COUNT_WIDTH)
    ) u_gray_sync (
        .clk     (ref_clk),
        .rst_n   (rst_sync_n),
        .gray_in (fb_gray),
        .gray_out(fb_gray_sampled)
    );

    // Gray to binary. sync_q2 changes on the falling edge, so this path has half a reference period (2 ns).
    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            fb_count <= '0;
        end else begin
            for (int position = 0; position < COUNT_WIDTH; position++)
                fb_count[position] <= ^(fb_gray_sampled >> position);
        end
    end

    ctrl_regs u_ctrl_regs (
        .clk         (ref_clk),
        .rst_n       (rst_sync_n),
        .reg_addr    (reg_addr),
        .reg_wdata   (reg_wdata),
        .reg_we      (reg_we),
        .reg_rdata   (reg_rdata),
        .state       (state),
        .lock        (lock),
        .lost        (lost),
        .cal_done    (cal_done),
        .cal_fail    (cal_fail),
        .band_in_use (band),
        .trim_in_use (trim),
        .search_count(search_count),
        .enable      (enable),
        .ratio       (ratio),
        .auto_relock (auto_relock),
        .manual_band (manual_band),
        .manual_trim (manual_trim),
        .restart     (restart),
        .close       (close),
        .band_value  (band_value),
        .trim_value  (trim_value),
        .lock_windows(lock_windows),
        .cal_code    (cal_code)
    );

    sequencer #(
        .DC_NOMINAL (DC_NOMINAL),
        .COUNT_WIDTH(COUNT_WIDTH)
    ) u_sequencer (
        .clk         (ref_clk),
        .rst_n       (rst_sync_n),
        .enable      (enable),
        .restart     (restart),
        .close       (close),
        .auto_relock (auto_relock),
        .manual_band (manual_band),
        .manual_trim (manual_trim),
        .band_value  (band_value),
        .trim_value  (trim_value),
        .cal_code    (cal_code),
        .fb_count    (fb_count),
        .lock_found  (lock_found),
        .lock_lost   (lock_lost),
        .track_start (track_start),
        .bias_en     (bias_en),
        .ldo_en      (ldo_en),
        .pre         (pre),
        .tap         (tap),
        .band        (band),
        .trim        (trim),
        .div_rst     (div_rst),
        .state       (state),
        .lock        (lock),
        .lost        (lost),
        .cal_done    (cal_done),
        .cal_fail    (cal_fail),
        .search_count(search_count)
    );

    lock_detect u_lock_detect (
        .clk         (ref_clk),
        .rst_n       (rst_sync_n),
        .fb_count    (fb_count[9:0]),
        .clear       (track_start),
        .tracking    (state == STATE_TRACK || state == STATE_LOCKED),
        .locked      (state == STATE_LOCKED),
        .lock_windows(lock_windows),
        .lock_found  (lock_found),
        .lock_lost   (lock_lost)
    );

    assign sel = ratio;

endmodule
