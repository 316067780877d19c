// Lock detector on the fb-minus-reference count D, a 10-bit signed modular number
// that gains each fb edge and loses each reference cycle, cleared on entering TRACK.
// In TRACK, lock is declared once D has stayed within 1 of its value at the start of
// LOCKCFG windows of 64 cycles, and that value is captured again at lock. In LOCKED,
// a move of 2 or more from it is a loss of lock.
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

    localparam int D_WIDTH = 10;

    logic [D_WIDTH-1:0] fb_last;
    logic [D_WIDTH-1:0] fb_step;
    logic [D_WIDTH-1:0] difference;
    logic [D_WIDTH-1:0] anchor;
    logic [D_WIDTH-1:0] drift;
    logic               near;
    logic [5:0]         cycle;
    logic [3:0]         windows;
    logic [3:0]         windows_needed;
    logic               window_end;

    // running difference D
    assign fb_step = fb_count - fb_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fb_last    <= '0;
            difference <= '0;
        end else begin
            fb_last <= fb_count;
            if (clear)
                difference <= '0;
            else
                difference <= difference + fb_step - 1'b1;
        end
    end

    // distance from the anchor, modulo 1024
    assign drift = difference - anchor;
    assign near  = (drift == '0) || (drift == 10'd1) || (drift == '1);

    assign windows_needed = (lock_windows == 4'd0) ? 4'd1 : lock_windows;
    assign window_end     = (cycle == 6'd63);

    assign lock_found = tracking && !locked && near && window_end && (windows + 1'b1 == windows_needed);
    assign lock_lost  = locked && !near;

    // window count and anchor
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            anchor  <= '0;
            cycle   <= '0;
            windows <= '0;
        end else if (clear) begin
            anchor  <= '0;
            cycle   <= '0;
            windows <= '0;
        end else if (locked) begin
            if (lock_lost) begin
                anchor  <= difference;
                cycle   <= '0;
                windows <= '0;
            end
        end else if (!tracking || !near || lock_found) begin
            anchor  <= difference;
            cycle   <= '0;
            windows <= '0;
        end else begin
            cycle <= cycle + 1'b1;
            if (window_end)
                windows <= windows + 1'b1;
        end
    end

endmodule
