// Directed test of pll_ctrl: registers, calibration against a behavioural oscillator, lock and loss of lock
`timescale 1ns / 1ps

module pll_ctrl_tb;

    localparam real PERIOD = 4.0;

    localparam logic [3:0] CTRL    = 4'h0;
    localparam logic [3:0] STATUS  = 4'h1;
    localparam logic [3:0] BAND    = 4'h2;
    localparam logic [3:0] TRIM    = 4'h3;
    localparam logic [3:0] LOCKCFG = 4'h4;
    localparam logic [3:0] CALCFG  = 4'h5;
    localparam logic [3:0] COUNT   = 4'h6;
    localparam logic [3:0] ID      = 4'h7;

    localparam logic [2:0] SEARCH = 3'd3;
    localparam logic [2:0] TRACK  = 3'd6;
    localparam logic [2:0] LOCKED = 3'd7;

    logic       ref_clk = 1'b0;
    logic       rst_n   = 1'b0;
    logic       fb;
    logic [3:0] reg_addr  = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we    = 1'b0;
    logic [7:0] reg_rdata;
    logic       bias_en;
    logic       ldo_en;
    logic       pre;
    logic [1:0] tap;
    logic [2:0] band;
    logic [5:0] trim;
    logic [1:0] sel;
    logic       div_rst;
    logic       lock;
    logic       cal_fail;

    int  checks   = 0;
    int  failures = 0;

    // Oscillator: fb over fref at vmid for each band with the loop open, 16% of it per tap
    // step, and the closed-loop ratio when precharge is off.
    real band_ratio [8] = '{1.60, 1.38, 1.19, 1.03, 0.89, 0.77, 0.66, 0.57};
    real speed      = 1.0;
    real tap_step   = 0.16;
    real track_ratio = 1.0;

    // With aligned set, fb follows the reference instead: each edge skew after its reference edge, moved
    // by PERIOD / 20 either way on alternate cycles with dither, and one edge added or removed on request.
    logic fb_free    = 1'b0;
    logic fb_aligned = 1'b0;
    logic aligned    = 1'b0;
    logic dither     = 1'b0;
    logic odd        = 1'b0;
    logic extra      = 1'b0;
    logic dropping   = 1'b0;
    real  skew       = 0.0;

    pll_ctrl dut (.*);

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    function automatic real fb_ratio();
        real ratio;
        if (!pre)
            return track_ratio;
        ratio = band_ratio[band] * speed;
        case (tap)
            2'b01:   return ratio * (1.0 - tap_step);
            2'b10:   return ratio * (1.0 + tap_step);
            default: return ratio;
        endcase
    endfunction

    // The first pass waits for reset to reach the outputs, which are unknown at time 0.
    always begin
        #(0.1);
        if (div_rst !== 1'b0) begin
            fb_free = 1'b0;
            wait (div_rst === 1'b0);
            #(0.2);
        end else begin
            #(PERIOD / (2.0 * fb_ratio()) - 0.1);
            fb_free = ~fb_free;
        end
    end

    // each reference edge schedules the fb edge of the next cycle, so skew can be negative
    always @(posedge ref_clk) begin
        real delay;
        odd   = !odd;
        delay = PERIOD + skew + (dither ? (odd ? PERIOD / 20 : -PERIOD / 20) : 0.0);
        fb_aligned <= #(delay) 1'b1;
        fb_aligned <= #(delay + PERIOD / 2) 1'b0;
    end

    assign fb = aligned ? ((fb_aligned && !dropping) || extra) : fb_free;

    // one extra fb pulse in the middle of a low phase, or one rising edge taken away
    task automatic add_edge();
        @(negedge fb_aligned);
        #(PERIOD / 8);
        extra = 1'b1;
        #(PERIOD / 8);
        extra = 1'b0;
    endtask

    task automatic drop_edge();
        @(negedge fb_aligned);
        dropping = 1'b1;
        @(negedge fb_aligned);
        dropping = 1'b0;
    endtask

    // bus
    task automatic write_reg(input logic [3:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge ref_clk);
        reg_we    = 1'b0;
    endtask

    task automatic read_reg(input logic [3:0] address, output logic [7:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        #(PERIOD / 8);
        data = reg_rdata;
    endtask

    task automatic expect_value(input string name, input int value, input int expected);
        checks++;
        if (value !== expected) begin
            failures++;
            $display("fail %s: %0d, expected %0d", name, value, expected);
        end
    endtask

    task automatic expect_between(input string name, input int value, input int low, input int high);
        checks++;
        if (value < low || value > high) begin
            failures++;
            $display("fail %s: %0d, expected %0d to %0d", name, value, low, high);
        end
    endtask

    task automatic expect_reg(input string name, input logic [3:0] address, input logic [7:0] expected);
        logic [7:0] value;
        read_reg(address, value);
        expect_value(name, value, expected);
    endtask

    task automatic wait_state(input logic [2:0] state, input int cycles);
        logic [7:0] status;
        for (int cycle = 0; cycle < cycles; cycle += 16) begin
            read_reg(STATUS, status);
            if (status[7:5] == state)
                return;
            repeat (15) @(negedge ref_clk);
        end
        read_reg(STATUS, status);
        expect_value($sformatf("state after %0d cycles", cycles), status[7:5], state);
    endtask

    logic [7:0] value;
    int         taken;

    // rising edges from now until the lock pin is low after one, or limit + 1 when it stays high
    task automatic cycles_to_loss(input int limit, output int cycles);
        for (cycles = 1; cycles <= limit; cycles++) begin
            @(posedge ref_clk);
            #(PERIOD / 8);
            if (!lock)
                return;
        end
    endtask

    initial begin
        repeat (4) @(negedge ref_clk);
        rst_n = 1'b1;

        // registers
        expect_reg("ID", ID, 8'hD1);
        expect_reg("CTRL at reset", CTRL, 8'h03);
        write_reg(CTRL, 8'h07);
        expect_reg("CTRL after ratio 3", CTRL, 8'h03);
        read_reg(STATUS, value);
        expect_value("ratio refused flag", value[4], 1);
        expect_value("sel after ratio 3", sel, 1);
        write_reg(CTRL, 8'h05);
        expect_reg("CTRL after ratio 2", CTRL, 8'h05);
        read_reg(STATUS, value);
        expect_value("ratio refused flag cleared", value[4], 0);
        expect_value("sel for ratio 20", sel, 2);
        write_reg(CTRL, 8'h03);

        write_reg(STATUS, 8'hFF);
        write_reg(COUNT, 8'hFF);
        write_reg(ID, 8'h00);
        write_reg(4'h9, 8'hFF);
        read_reg(STATUS, value);
        expect_value("STATUS flags after a write", value[4:0], 0);
        expect_reg("COUNT after a write", COUNT, 8'h00);
        expect_reg("ID after a write", ID, 8'hD1);
        expect_reg("unused address", 4'h9, 8'h00);

        write_reg(LOCKCFG, 8'hF2);
        expect_reg("LOCKCFG", LOCKCFG, 8'h02);
        write_reg(LOCKCFG, 8'h04);
        write_reg(CALCFG, 8'hDE);
        expect_reg("CALCFG", CALCFG, 8'h1E);

        // calibration: the search ends on band 3 (count 66), then dC = 1055 - 886
        // gives round(30 x 164 / 169) = 29
        wait_state(TRACK, 6000);
        expect_reg("search count", COUNT, 8'd66);
        expect_value("band", band, 3);
        expect_value("trim", trim, 29);
        expect_value("precharge off in TRACK", pre, 0);
        read_reg(STATUS, value);
        expect_value("cal_done", value[3:0], 4'b0100);

        wait_state(LOCKED, 600);
        expect_value("lock pin", lock, 1);

        // lock held, then lost at 1% off, and found again
        repeat (3000) @(negedge ref_clk);
        expect_value("lock held", lock, 1);
        track_ratio = 1.01;
        wait_state(TRACK, 600);
        read_reg(STATUS, value);
        expect_value("lost and unlocked", value[1:0], 2'b10);
        track_ratio = 1.0;
        wait_state(LOCKED, 1000);
        read_reg(STATUS, value);
        expect_value("lost stays set", value[1:0], 2'b11);

        // manual band and trim
        write_reg(BAND, 8'h05);
        write_reg(TRIM, 8'h2A);
        expect_reg("band in use before manual", BAND, 8'h03);
        write_reg(CTRL, 8'h33);
        repeat (2) @(negedge ref_clk);
        expect_value("manual band", band, 5);
        expect_value("manual trim", trim, 42);
        expect_reg("BAND reads band in use", BAND, 8'h05);
        expect_reg("TRIM reads trim in use", TRIM, 8'h2A);
        write_reg(CTRL, 8'h03);
        repeat (2) @(negedge ref_clk);
        expect_value("searched trim back", trim, 29);

        // restart clears the flags and searches again
        write_reg(CTRL, 8'h43);
        expect_reg("CTRL restart reads 0", CTRL, 8'h03);
        read_reg(STATUS, value);
        expect_value("restart state and flags", value, {SEARCH, 5'd0});
        expect_value("precharge on after restart", pre, 1);
        expect_value("tap vmid after restart", tap, 0);
        expect_value("trim 0 after restart", trim, 0);
        wait_state(LOCKED, 5000);

        // auto relock: a loss of lock starts the search again
        write_reg(CTRL, 8'h0B);
        track_ratio = 0.99;
        wait_state(SEARCH, 600);
        track_ratio = 1.0;
        wait_state(LOCKED, 5000);
        expect_value("relocked trim", trim, 29);

        // a reference that no band reaches: every count too high, band 7 counts 64 x 1.71 = 109.4
        speed = 3.0;
        write_reg(CTRL, 8'h43);
        repeat (400) @(negedge ref_clk);
        read_reg(STATUS, value);
        expect_value("cal_fail too fast", value, {SEARCH, 5'b01000});
        expect_value("cal_fail pin", cal_fail, 1);
        expect_value("band 7 chosen", band, 7);
        read_reg(COUNT, value);
        expect_between("fourth count", value, 109, 110);
        repeat (2000) @(negedge ref_clk);
        read_reg(STATUS, value);
        expect_value("cal_fail holds", value, {SEARCH, 5'b01000});
        expect_value("loop open", {pre, trim}, {1'b1, 6'd0});

        // and one that no band reaches from below: band 0 counts 46
        speed = 0.45;
        write_reg(CTRL, 8'h43);
        repeat (400) @(negedge ref_clk);
        read_reg(STATUS, value);
        expect_value("cal_fail too slow", value, {SEARCH, 5'b01000});
        expect_value("band 0 chosen", band, 0);

        // gain outside half to twice nominal
        speed = 1.0;
        tap_step = 0.06;
        write_reg(CTRL, 8'h43);
        repeat (4000) @(negedge ref_clk);
        read_reg(STATUS, value);
        expect_value("cal_fail on gain", value, {3'd5, 5'b01000});
        expect_value("loop open on gain", {pre, trim}, {1'b1, 6'd0});

        // enable low powers down
        write_reg(CTRL, 8'h02);
        repeat (2) @(negedge ref_clk);
        expect_value("off", {bias_en, ldo_en, div_rst, cal_fail}, 4'b0010);

        // manual trim in IDLE: the pump code is on the pins with everything else off
        write_reg(BAND, 8'h03);
        write_reg(TRIM, 8'h1D);
        write_reg(CTRL, 8'h22);
        repeat (2) @(negedge ref_clk);
        read_reg(STATUS, value);
        expect_value("IDLE with manual trim", value[7:5], 0);
        expect_value("trim in IDLE", trim, 29);
        expect_value("off with manual trim", {bias_en, ldo_en, pre, div_rst, lock}, 5'b00010);
        write_reg(CTRL, 8'h02);
        repeat (2) @(negedge ref_clk);
        expect_value("trim 0 in IDLE without manual trim", trim, 0);

        // close from IDLE on the registered band and trim, locked to fb at the reference
        write_reg(CTRL, 8'h32);
        write_reg(LOCKCFG, 8'h01);
        aligned = 1'b1;
        skew = 0.0;
        write_reg(CTRL, 8'hB3);
        read_reg(STATUS, value);
        expect_value("close from IDLE", value, {TRACK, 5'd0});
        expect_value("closed outputs", {bias_en, ldo_en, pre, div_rst, band, trim}, {4'b1100, 3'd3, 6'd29});
        wait_state(LOCKED, 200);
        read_reg(STATUS, value);
        expect_value("locked without calibration", value, {LOCKED, 5'b00001});

        // fb at fixed offsets from the reference keeps lock, and the close write starts each one afresh
        for (int point = -9; point <= 9; point += 3) begin
            skew = PERIOD * point / 20.0;
            repeat (4) @(negedge ref_clk);
            write_reg(CTRL, 8'hB3);
            wait_state(LOCKED, 200);
            repeat (1000) @(negedge ref_clk);
            read_reg(STATUS, value);
            expect_value($sformatf("lock held at %0.2f Tref", point / 20.0), value[1:0], 2'b01);
        end

        // edges dithering by 0.1 Tref across the reference edge, where the fb edges of a loop in lock sit
        skew = 0.0;
        dither = 1'b1;
        repeat (4) @(negedge ref_clk);
        write_reg(CTRL, 8'hB3);
        wait_state(LOCKED, 200);
        repeat (1000) @(negedge ref_clk);
        read_reg(STATUS, value);
        expect_value("lock held with dither", value[1:0], 2'b01);
        dither = 1'b0;

        // One fb edge added and one taken away. The next falling-edge sample sees it within a cycle, and the
        // synchroniser, the conversion and the lock flop add 2.5, so lock must be low by the fourth rising edge.
        skew = 0.0;
        repeat (4) @(negedge ref_clk);
        write_reg(CTRL, 8'hB3);
        wait_state(LOCKED, 200);
        add_edge();
        cycles_to_loss(8, taken);
        expect_between("cycles to loss on an extra edge", taken, 1, 4);
        read_reg(STATUS, value);
        expect_value("lost on an extra edge", value[1:0], 2'b10);
        wait_state(LOCKED, 200);
        write_reg(CTRL, 8'hB3);
        wait_state(LOCKED, 200);
        read_reg(STATUS, value);
        expect_value("lost cleared by close", value[1:0], 2'b01);
        drop_edge();
        cycles_to_loss(8, taken);
        expect_between("cycles to loss on a missing edge", taken, 1, 4);
        read_reg(STATUS, value);
        expect_value("lost on a missing edge", value[1:0], 2'b10);

        $display("done %0d checks, %0d failures", checks, failures);
        $finish;
    end

    initial begin
        #(100000 * PERIOD);
        $display("fail time-out");
        $finish;
    end

endmodule
