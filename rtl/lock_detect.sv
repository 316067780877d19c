// Lock detector on D, the fb count minus the reference count, taken from samples on the falling edge of
// ref_clk. In lock every fb edge sits near a rising edge, so every sample interval holds exactly one fb
// edge and D holds still. Lock is declared once D has not moved for LOCKCFG windows of 64 cycles, and in
// LOCKED any move of D, of either sign, is a loss of lock.
module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [9:0] fb_count,
    input  logic       clear,
    input  logic       tracking,
    input  logic       locked,
    input  logic [3:0] lock_windows,
    output logic       lock_found,
    output logic       lock_lost
);

    logic [9:0] fb_last;
    logic [9:0] fb_step;
    logic       moved;
    logic [5:0] cycle;
    logic [3:0] windows;
    logic [3:0] windows_needed;
    logic       window_end;

    // D gains the fb step and loses one every cycle, so it moves exactly when the step is not one and
    // the detector needs the step alone.
    assign fb_step = fb_count - fb_last;
    assign moved   = (fb_step != 10'd1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            fb_last <= '0;
        else
            fb_last <= fb_count;
    end

    assign windows_needed = (lock_windows == 4'd0) ? 4'd1 : lock_windows;
    assign window_end     = (cycle == 6'd63);

    assign lock_found = tracking && !locked && !moved && window_end && (windows + 1'b1 == windows_needed);
    assign lock_lost  = locked && moved;

    // windows since D last moved
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle   <= '0;
            windows <= '0;
        end else if (clear || !tracking || locked || moved || lock_found) begin
            cycle   <= '0;
            windows <= '0;
        end else begin
            cycle <= cycle + 1'b1;
            if (window_end)
                windows <= windows + 1'b1;
        end
    end

endmodule
