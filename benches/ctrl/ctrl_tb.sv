// Self-checking logic bench: pll_ctrl inside the real-number model fitted at the corner.
// Every case starts from reset with vctrl at 0 unless it says otherwise, waits by counts of reference
// cycles, never by time, and prints one line for each check:
//   check <case>.<what> = PASS|FAIL : <what was seen>
// then the figures failures, ratios_locked and cal_fail_flagged. A failing check stays in and counts.
`timescale 1ps / 1fs
module ctrl_tb;
    import model_params_pkg::*;

    localparam int  CALIBRATION_CYCLES = 4354;  // IDLE to TRACK in the logic's state table
    localparam int  LOCK_TIMEOUT = 12000;       // reference cycles from enable to lock
    localparam int  RELOCK_TIMEOUT = 6000;
    localparam int  HOLD_CYCLES = 10000;
    localparam int  SEARCH_CHECK = 200;         // inside the 4 x 96 cycles of SEARCH
    localparam int  LOSS_TIMEOUT = 1000;        // a 1% error moves D by 2 in about 200 cycles
    localparam real FREQ_TOLERANCE = 1e-3;      // locked ring frequency against N fref

    localparam logic [3:0] CTRL = 4'h0, STATUS = 4'h1, BAND = 4'h2, TRIM = 4'h3, LOCKCFG = 4'h4;
    localparam logic [7:0] ENABLE = 8'h01, MANUAL_BAND = 8'h10, MANUAL_TRIM = 8'h20, RESTART = 8'h40,
                           CLOSE = 8'h80;
    localparam int  CLOSE_LOCK_LIMIT = 200;     // one window of 64 cycles, with the loop settled from vmid

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [3:0] reg_addr = 4'h0;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_we = 1'b0;
    logic [7:0] reg_rdata;
    logic       lock, cal_fail, fb, pre;
    logic       hold = 1'b0, coincide = 1'b0, load = 1'b0;
    real        offset = 0.0, load_v = 0.0;
    real        vctrl, freq_hz;
    logic [2:0] band;
    logic [5:0] trim;

    real half_ps = 0.5e12 / FREF;       // half the reference period, changed by the cal_fail cases
    real fref = FREF;
    always #(half_ps) ref_clk = ~ref_clk;

    pll_model dut (
        .ref_clk(ref_clk), .ref_pfd(ref_clk), .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
        .reg_rdata(reg_rdata), .lock(lock), .cal_fail(cal_fail), .hold(hold), .offset(offset),
        .coincide(coincide), .load(load), .load_v(load_v), .bench_enables(1'b0), .vctrl(vctrl), .freq_hz(freq_hz), .fb(fb),
        .band(band), .trim(trim), .pre(pre)
    );

    int failures = 0;
    int checks = 0;
    int ratios_locked = 0;
    int cal_fail_flagged = 0;

    function automatic void check(string name, bit good, string seen);
        checks++;
        if (!good) failures++;
        $display("check %s = %s : %s", name, good ? "PASS" : "FAIL", seen);
    endfunction

    task automatic cycles(int count);
        repeat (count) @(posedge ref_clk);
    endtask

    task automatic write(logic [3:0] addr, logic [7:0] data);
        @(negedge ref_clk);
        reg_addr = addr;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge ref_clk);
        reg_we = 1'b0;
    endtask

    task automatic read_reg(logic [3:0] addr, output logic [7:0] value);
        @(negedge ref_clk);
        reg_addr = addr;
        #1;
        value = reg_rdata;
    endtask

    // wait for lock for at most limit cycles; returns the cycles taken, or -1
    task automatic wait_lock(int limit, output int taken);
        taken = -1;
        for (int n = 0; n < limit; n++) begin
            @(posedge ref_clk);
            if (lock) begin
                taken = n + 1;
                return;
            end
        end
    endtask

    task automatic set_vctrl(real value);
        @(negedge ref_clk);
        load_v = value;
        load = 1'b1;
        @(negedge ref_clk);
        load = 1'b0;
    endtask

    task automatic set_reference(real frequency);
        fref = frequency;
        half_ps = 0.5e12 / frequency;
    endtask

    // reset with vctrl at 0, then CTRL written with the ratio select and the given bits
    task automatic start(logic [1:0] ratio_sel, logic [7:0] bits);
        rst_n = 1'b0;
        hold = 1'b0;
        coincide = 1'b0;
        offset = 0.0;
        cycles(4);
        set_vctrl(0.0);
        rst_n = 1'b1;
        cycles(2);
        write(CTRL, ENABLE | bits | {5'b0, ratio_sel, 1'b0});
    endtask

    function automatic real frequency_error(logic [1:0] ratio_sel);
        return freq_hz / ((12.0 + 4.0 * ratio_sel) * fref) - 1.0;
    endfunction

    // reset, calibrate and lock at one ratio; true when locked
    task automatic lock_at(string name, logic [1:0] ratio_sel, output bit locked);
        logic [7:0] status;
        int taken;
        start(ratio_sel, 8'h00);
        wait_lock(LOCK_TIMEOUT, taken);
        cycles(64);
        read_reg(STATUS, status);
        locked = taken > 0 && lock;
        check({name, ".locked"}, locked,
              $sformatf("lock after %0d reference cycles (limit %0d), band %0d, trim %0d, vctrl %.4f V",
                        taken, LOCK_TIMEOUT, band, trim, vctrl));
        check({name, ".status"}, status[2] && !status[3] && status[0] && status[7:5] == 3'd7,
              $sformatf("STATUS 0x%02h: cal_done %0d, cal_fail %0d, lock %0d, state %0d", status, status[2],
                        status[3], status[0], status[7:5]));
        check({name, ".frequency"}, locked && frequency_error(ratio_sel) < FREQ_TOLERANCE
                                    && frequency_error(ratio_sel) > -FREQ_TOLERANCE,
              $sformatf("ring %.4f GHz against N fref %.4f GHz (%.4f%%)", freq_hz / 1e9,
                        (12.0 + 4.0 * ratio_sel) * fref / 1e9, 100.0 * frequency_error(ratio_sel)));
    endtask

    task automatic ratios;
        bit locked;
        for (int r = 0; r < 3; r++) begin
            string name = $sformatf("ratio%0d", 12 + 4 * r);
            int failed_before = failures;
            lock_at(name, r[1:0], locked);
            if (locked && failures == failed_before) ratios_locked++;
        end
    endtask

    // a reference that no band can calibrate: every band too slow (above) or too fast (below)
    task automatic unreachable(string name, real fb_over_ref, int fastest_or_slowest);
        logic [7:0] status;
        real frequency = BAND_FREQ_HZ[fastest_or_slowest][BAND_POINTS / 2] / (16.0 * fb_over_ref);
        bit flagged;
        set_reference(frequency);
        start(2'd1, 8'h00);
        cycles(CALIBRATION_CYCLES);
        read_reg(STATUS, status);
        flagged = status[3] && !status[2] && !lock;
        check({name, ".flagged"}, flagged,
              $sformatf("fref %.2f MHz (band %0d at vc_mid gives fb/fref %.2f): STATUS 0x%02h, cal_fail %0d, cal_done %0d",
                        frequency / 1e6, fastest_or_slowest, fb_over_ref, status, status[3], status[2]));
        cycles(2000);
        read_reg(STATUS, status);
        check({name, ".open"}, status[3] && !lock && trim == 6'd0 && pre,
              $sformatf("2000 cycles later: cal_fail %0d, lock %0d, trim %0d, pre %0d", status[3], lock, trim, pre));
        if (flagged) cal_fail_flagged++;
        set_reference(FREF);
    endtask

    task automatic hold_lock;
        bit locked, held;
        int dropped;
        logic [7:0] status;
        lock_at("hold.start", 2'd1, locked);
        coincide = 1'b1;
        dropped = -1;
        for (int n = 0; n < HOLD_CYCLES; n++) begin
            @(posedge ref_clk);
            if (!lock && dropped < 0) dropped = n;
        end
        read_reg(STATUS, status);
        held = locked && dropped < 0 && !status[1];
        check("hold.coincide", held,
              $sformatf("%0d cycles with every fb edge into the logic on a reference edge: lock %s, lost %0d",
                        HOLD_CYCLES, dropped < 0 ? "held" : $sformatf("dropped at cycle %0d", dropped), status[1]));
        coincide = 1'b0;
    endtask

    // open the loop, put the ring off by error, and count the cycles to the loss of lock; then close it again
    task automatic lose_and_relock(string name, real error);
        int dropped, taken;
        logic [7:0] status;
        hold = 1'b1;
        offset = error;
        dropped = -1;
        for (int n = 0; n < LOSS_TIMEOUT; n++) begin
            @(posedge ref_clk);
            if (!lock) begin
                dropped = n + 1;
                break;
            end
        end
        read_reg(STATUS, status);
        check({name, ".lost"}, dropped > 0 && status[1],
              $sformatf("ring %.1f%% off with the loop open: lock lost after %0d cycles (limit %0d), lost bit %0d",
                        100.0 * error, dropped, LOSS_TIMEOUT, status[1]));
        hold = 1'b0;
        offset = 0.0;
        wait_lock(RELOCK_TIMEOUT, taken);
        check({name, ".relock"}, taken > 0,
              $sformatf("loop closed at the right frequency: lock again after %0d cycles (limit %0d)", taken,
                        RELOCK_TIMEOUT));
    endtask

    task automatic loss;
        bit locked;
        lock_at("loss.start", 2'd1, locked);
        lose_and_relock("loss.fast", 0.01);
        lose_and_relock("loss.slow", -0.01);
    endtask

    task automatic invalid_ratio;
        bit locked;
        logic [7:0] status, control;
        lock_at("invalid.start", 2'd1, locked);
        write(CTRL, ENABLE | 8'h06);
        cycles(500);
        read_reg(STATUS, status);
        read_reg(CTRL, control);
        check("invalid.refused", status[4] && control[2:1] == 2'd1 && dut.sel == 2'd1,
              $sformatf("CTRL write of ratio 3: refused bit %0d, CTRL ratio %0d, sel %0d", status[4], control[2:1],
                        dut.sel));
        check("invalid.kept", lock && status[7:5] == 3'd7 && !status[1],
              $sformatf("500 cycles later: lock %0d, state %0d, lost %0d", lock, status[7:5], status[1]));
        write(CTRL, ENABLE | 8'h02);
        read_reg(STATUS, status);
        check("invalid.cleared", !status[4] && lock, $sformatf("valid CTRL write: refused bit %0d, lock %0d",
                                                              status[4], lock));
    endtask

    task automatic restart_high;
        bit locked;
        int taken;
        logic [2:0] band_before;
        logic [5:0] trim_before;
        lock_at("restart.start", 2'd1, locked);
        band_before = band;
        trim_before = trim;
        set_vctrl(0.60);
        write(CTRL, ENABLE | 8'h02 | RESTART);
        cycles(2);
        check("restart.calibrating", !lock && pre, $sformatf("after the restart write: lock %0d, pre %0d", lock, pre));
        wait_lock(LOCK_TIMEOUT, taken);
        check("restart.locked", taken > 0 && band == band_before
                                && (trim == trim_before || trim == trim_before + 1 || trim + 1 == trim_before),
              $sformatf("from vctrl 0.60 V: lock after %0d cycles, band %0d (before %0d), trim %0d (before %0d)",
                        taken, band, band_before, trim, trim_before));
    endtask

    task automatic manual;
        bit locked;
        int taken;
        logic [2:0] band_auto;
        logic [5:0] trim_manual;
        logic [7:0] band_read, trim_read;
        lock_at("manual.start", 2'd1, locked);
        band_auto = band;
        trim_manual = trim - 6'd6;
        write(BAND, {5'b0, band_auto});
        write(TRIM, {2'b0, trim_manual});
        write(CTRL, ENABLE | 8'h02 | MANUAL_BAND | MANUAL_TRIM | RESTART);
        cycles(SEARCH_CHECK);
        check("manual.band_in_search", band == band_auto && dut.u_ctrl.state == 3'd3,
              $sformatf("band %0d in state %0d, %0d cycles after the restart, register %0d", band,
                        dut.u_ctrl.state, SEARCH_CHECK, band_auto));
        wait_lock(LOCK_TIMEOUT, taken);
        read_reg(BAND, band_read);
        read_reg(TRIM, trim_read);
        check("manual.locked", taken > 0 && band == band_auto && trim == trim_manual
                               && band_read[2:0] == band_auto && trim_read[5:0] == trim_manual,
              $sformatf("lock after %0d cycles with band %0d and trim %0d (registers %0d and %0d, reads %0d and %0d)",
                        taken, band, trim, band_auto, trim_manual, band_read[2:0], trim_read[5:0]));
    endtask

    // bring-up: band and trim by register and the loop closed at once from vmid, with one lock window
    task automatic close_loop;
        bit locked;
        int taken;
        logic [2:0] band_auto;
        logic [5:0] trim_auto;
        logic [7:0] status;
        lock_at("close.start", 2'd1, locked);
        band_auto = band;
        trim_auto = trim;
        rst_n = 1'b0;
        cycles(4);
        set_vctrl(TAPS_VMID);
        rst_n = 1'b1;
        cycles(2);
        write(BAND, {5'b0, band_auto});
        write(TRIM, {2'b0, trim_auto});
        write(LOCKCFG, 8'h01);
        write(CTRL, ENABLE | 8'h02 | MANUAL_BAND | MANUAL_TRIM | CLOSE);
        cycles(1);
        read_reg(STATUS, status);
        check("close.track", status[7:5] == 3'd6 && trim == trim_auto && band == band_auto && !dut.div_rst && !pre,
              $sformatf("state %0d, band %0d, trim %0d, div_rst %0d, pre %0d after the close write", status[7:5],
                        band, trim, dut.div_rst, pre));
        wait_lock(CLOSE_LOCK_LIMIT, taken);
        read_reg(STATUS, status);
        check("close.locked", taken > 0 && !status[2],
              $sformatf("lock after %0d cycles (limit %0d), cal_done %0d", taken, CLOSE_LOCK_LIMIT, status[2]));
    endtask

    initial begin
        $display("model corner %s, fref %.1f MHz, DT %.1f ps", CORNER, FREF / 1e6, dut.DT_PS);
        ratios();
        unreachable("cal_fail_above", 0.70, 0);
        unreachable("cal_fail_below", 1.40, 7);
        hold_lock();
        loss();
        invalid_ratio();
        restart_high();
        manual();
        close_loop();
        check("assertions.none", model_assert_pkg::failures == 0,
              $sformatf("%0d failed model assertions over the run", model_assert_pkg::failures));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("ratios_locked = %0d", ratios_locked);
        $display("cal_fail_flagged = %0d", cal_fail_flagged);
        $display("sim_us = %.1f", $realtime * 1e-6);
        $finish;
    end
endmodule
