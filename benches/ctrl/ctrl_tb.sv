// Self-checking logic bench: pll_ctrl inside the real-number model fitted at the corner.
// Each check prints one line, check <case>.<what> = PASS|FAIL : <what was seen>, and a failing check
// stays in and counts. Waits are counts of reference cycles, never times.
`timescale 1ps / 1fs
module ctrl_tb;
    import model_params_pkg::*;

    localparam int  DC_NOMINAL = 164;
    localparam int  CAL_CODE = 30;              // CALCFG after reset
    localparam int  CALIBRATION_CYCLES = 4354;  // IDLE to TRACK
    localparam int  LOCK_TIMEOUT = 12000;       // reference cycles from enable to lock
    localparam int  RELOCK_TIMEOUT = 6000;
    localparam int  CLOSE_LOCK_LIMIT = 600;     // four windows of 64 cycles after a close write, and settling
    localparam int  HOLD_CYCLES = 2000;
    localparam real FREQ_TOLERANCE = 1e-3;      // locked ring frequency against N fref

    // the search keeps the slowest band whose 64-cycle count at vmid is above 57, and a fourth count
    // outside 48 to 80 is a calibration failure
    localparam real SEARCH_SPLIT = 57.0;
    localparam real SEARCH_LOW = 48.0;
    localparam real SEARCH_HIGH = 80.0;
    localparam real GAIN_TARGET = 1024.0;

    // A move of D reaches the lock pin 2.5 cycles after the falling-edge sample that sees it (second
    // synchroniser flop, conversion, lock flop), and that sample comes within a cycle of the edge crossing it.
    localparam int  PIPELINE = 4;
    // A slip requested a quarter cycle after a rising edge lands in the next low phase of fb, which the
    // following sample takes, so lock must be low by the fifth falling edge after the request.
    localparam int  SLIP_FIRST = 3;
    localparam int  SLIP_LAST = 5;

    localparam logic [3:0] CTRL = 4'h0, STATUS = 4'h1, BAND = 4'h2, TRIM = 4'h3, LOCKCFG = 4'h4, CALCFG = 4'h5;
    localparam logic [7:0] ENABLE = 8'h01, RATIO16 = 8'h02, MANUAL_BAND = 8'h10, MANUAL_TRIM = 8'h20,
                           RESTART = 8'h40, CLOSE = 8'h80;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [3:0] reg_addr = 4'h0;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_we = 1'b0;
    logic [7:0] reg_rdata;
    logic       lock, cal_fail, fb, pre;
    logic       hold = 1'b0, coincide = 1'b0, load = 1'b0, fb_extra = 1'b0, fb_drop = 1'b0;
    real        offset = 0.0, load_v = 0.0, fb_delay = 0.0;
    real        vctrl, freq_hz;
    logic [2:0] band;
    logic [5:0] trim;

    real half_ps = 0.5e12 / FREF;       // half the reference period, changed by the cal_fail cases
    real fref = FREF;
    always #(half_ps) ref_clk = ~ref_clk;

    pll_model #(.DC_NOMINAL(DC_NOMINAL)) dut (
        .ref_clk(ref_clk), .ref_pfd(ref_clk), .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .reg_we(reg_we), .reg_rdata(reg_rdata), .lock(lock), .cal_fail(cal_fail), .hold(hold), .offset(offset),
        .coincide(coincide), .fb_delay(fb_delay), .fb_extra(fb_extra), .fb_drop(fb_drop), .load(load),
        .load_v(load_v), .bench_enables(1'b0), .vctrl(vctrl), .freq_hz(freq_hz), .fb(fb), .band(band),
        .trim(trim), .pre(pre)
    );

    int failures = 0;
    int checks = 0;
    int ratios_locked = 0;
    int cal_fail_flagged = 0;

    // last rising edges of the reference and of the divider's fb
    real last_ref_ps = 0.0, last_fb_ps = 0.0;
    always @(posedge ref_clk) last_ref_ps = $realtime;
    always @(posedge fb) last_fb_ps = $realtime;

    // dither: fb into the logic one period late, alternately 0.05 Tref early and late
    bit dithering = 1'b0;
    bit dither_late = 1'b0;
    always @(posedge ref_clk) begin
        if (dithering) begin
            #(half_ps / 2.0);
            dither_late = !dither_late;
            fb_delay = (dither_late ? 1.05 : 0.95) * 2.0 * half_ps;
        end
    end

    function automatic void check(string name, bit good, string seen);
        checks++;
        if (!good) failures++;
        $display("check %s = %s : %s", name, good ? "PASS" : "FAIL", seen);
    endfunction

    // text choices go through a function, since a ternary of two string literals comes out padded in Verilator
    function automatic string pick(bit condition, string yes, string no);
        return condition ? yes : no;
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
            @(negedge ref_clk);
            if (lock) begin
                taken = n + 1;
                return;
            end
        end
    endtask

    // falling edges from now until lock reads low on one, or limit + 1
    task automatic wait_loss(int limit, output int taken);
        for (taken = 1; taken <= limit; taken++) begin
            @(negedge ref_clk);
            if (!lock) return;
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

    // reset with vctrl at 0 and the ring at speed times its fitted curve, then CALCFG and CTRL written
    task automatic start(logic [1:0] ratio_sel, logic [7:0] bits, real speed = 1.0, int code = CAL_CODE);
        rst_n = 1'b0;
        hold = 1'b0;
        coincide = 1'b0;
        dithering = 1'b0;
        fb_delay = 0.0;
        fb_extra = 1'b0;
        fb_drop = 1'b0;
        offset = speed - 1.0;
        cycles(4);
        set_vctrl(0.0);
        rst_n = 1'b1;
        cycles(2);
        write(CALCFG, 8'(code));
        write(CTRL, ENABLE | bits | {5'b0, ratio_sel, 1'b0});
    endtask

    function automatic int ratio_of(logic [1:0] ratio_sel);
        return 12 + 4 * int'(ratio_sel);
    endfunction

    function automatic real frequency_error(logic [1:0] ratio_sel);
        return freq_hz / (ratio_of(ratio_sel) * fref) - 1.0;
    endfunction

    // Expected calibration, from the fitted curves and taps alone

    // quadratic through the three fitted points nearest v, straight beyond the end points
    function automatic real fitted_frequency(int b, real v);
        int  nearest [3];
        real value = 0.0;
        if (v <= BAND_VCTRL[b][0])
            return BAND_FREQ_HZ[b][0] + (v - BAND_VCTRL[b][0]) * (BAND_FREQ_HZ[b][1] - BAND_FREQ_HZ[b][0])
                   / (BAND_VCTRL[b][1] - BAND_VCTRL[b][0]);
        if (v >= BAND_VCTRL[b][BAND_POINTS-1])
            return BAND_FREQ_HZ[b][BAND_POINTS-1] + (v - BAND_VCTRL[b][BAND_POINTS-1])
                   * (BAND_FREQ_HZ[b][BAND_POINTS-1] - BAND_FREQ_HZ[b][BAND_POINTS-2])
                   / (BAND_VCTRL[b][BAND_POINTS-1] - BAND_VCTRL[b][BAND_POINTS-2]);
        for (int slot = 0; slot < 3; slot++) begin
            real best = 1e9;
            for (int k = 0; k < BAND_POINTS; k++) begin
                real distance = (v > BAND_VCTRL[b][k]) ? v - BAND_VCTRL[b][k] : BAND_VCTRL[b][k] - v;
                bit taken = 1'b0;
                for (int used = 0; used < slot; used++) if (nearest[used] == k) taken = 1'b1;
                if (!taken && distance < best) begin
                    best = distance;
                    nearest[slot] = k;
                end
            end
        end
        for (int i = 0; i < 3; i++) begin
            real term = BAND_FREQ_HZ[b][nearest[i]];
            for (int j = 0; j < 3; j++)
                if (j != i)
                    term = term * (v - BAND_VCTRL[b][nearest[j]]) / (BAND_VCTRL[b][nearest[i]] - BAND_VCTRL[b][nearest[j]]);
            value += term;
        end
        return value;
    endfunction

    function automatic real expected_count(int b, real v, int window, int ratio, real speed);
        return window * fitted_frequency(b, v) * speed / (ratio * fref);
    endfunction

    // A measured count is the real count rounded either way, so a band whose count lies between the split
    // and the split plus one may be kept or not, and either result is accepted.
    task automatic expected_band(int ratio, real speed, output int sure, output int maybe, output string counts);
        sure = 0;
        maybe = 0;
        counts = "";
        for (int b = 0; b < 8; b++) begin
            real count = expected_count(b, TAPS_VMID, 64, ratio, speed);
            counts = {counts, $sformatf(" %.1f", count)};
            if (count >= SEARCH_SPLIT + 1.0) sure = b;
            if (count > SEARCH_SPLIT) maybe = b;
        end
    endtask

    // trim = round(code x DC_NOMINAL / dC), clamped to 1..63, with dC from the tap pair that brackets 1024
    task automatic expected_trim(int b, int ratio, real speed, int code, output int trim_value, output string seen);
        real high = expected_count(b, TAPS_VHIGH, 1024, ratio, speed);
        real low = expected_count(b, TAPS_VLOW, 1024, ratio, speed);
        real mid = expected_count(b, TAPS_VMID, 1024, ratio, speed);
        real step = (mid > GAIN_TARGET) ? mid - low : high - mid;
        real value = code * DC_NOMINAL / step;
        trim_value = int'($floor(value + 0.5));
        if (trim_value < 1) trim_value = 1;
        if (trim_value > 63) trim_value = 63;
        seen = $sformatf("counts at vhigh, vlow, vmid %.1f, %.1f, %.1f, dC %.1f (%s), %0d x %0d / dC = %.2f",
                         high, low, mid, step, pick(mid > GAIN_TARGET, "vlow to vmid", "vmid to vhigh"), code,
                         DC_NOMINAL, value);
    endtask

    // reset, calibrate and lock at one ratio, and compare band and trim with the expected ones
    task automatic lock_at(string name, logic [1:0] ratio_sel, output bit locked, input real speed = 1.0,
                           input int code = CAL_CODE);
        logic [7:0] status;
        int taken, sure, maybe, chosen, trim_expected;
        string counts, trim_seen;
        start(ratio_sel, 8'h00, speed, code);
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
                        ratio_of(ratio_sel) * fref / 1e9, 100.0 * frequency_error(ratio_sel)));

        expected_band(ratio_of(ratio_sel), speed, sure, maybe, counts);
        check({name, ".band"}, band == 3'(sure) || band == 3'(maybe),
              $sformatf("band %0d, expected %0d%s (64-cycle counts at vmid, band 0 first, ring at %.2f:%s)",
                        band, maybe, pick(sure == maybe, "", $sformatf(" or %0d", sure)), speed, counts));
        // the trim is checked on the band in use, so that a wrong band fails the band check alone
        chosen = int'(band);
        expected_trim(chosen, ratio_of(ratio_sel), speed, code, trim_expected, trim_seen);
        check({name, ".trim"}, int'(trim) >= trim_expected - 1 && int'(trim) <= trim_expected + 1,
              $sformatf("trim %0d, expected %0d within 1 on band %0d (%s)", trim, trim_expected, chosen, trim_seen));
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

    // Ratio 20 with the ring at 0.92 of its speed: band 0 counts about 81 and band 1 about 64, so a split at
    // the target of 64 keeps band 0 and fails its fourth count, while band 1 locks.
    task automatic split;
        bit locked;
        lock_at("split", 2'd2, locked, 0.92);
    endtask

    // Ratio 20 with the ring at 0.70 of its speed and CALCFG 63: the search ends on band 0, the most curved
    // band, where the two tap pairs differ by about 4% in dC, which is 2 codes of trim at this code.
    task automatic curve;
        bit locked;
        lock_at("curve", 2'd2, locked, 0.70, 63);
    endtask

    // a reference that no band can calibrate at ratio 16: 10% beyond the fitted ends of band 0 or band 7
    task automatic unreachable(string name, bit above);
        logic [7:0] status;
        real edge_hz = above ? BAND_FREQ_HZ[0][0] : BAND_FREQ_HZ[7][0];
        real frequency;
        bit flagged;
        for (int k = 0; k < BAND_POINTS; k++) begin
            if (above && BAND_FREQ_HZ[0][k] > edge_hz) edge_hz = BAND_FREQ_HZ[0][k];
            if (!above && BAND_FREQ_HZ[7][k] < edge_hz) edge_hz = BAND_FREQ_HZ[7][k];
        end
        frequency = (above ? 1.1 : 0.9) * edge_hz / 16.0;
        set_reference(frequency);
        start(2'd1, 8'h00);
        cycles(CALIBRATION_CYCLES);
        read_reg(STATUS, status);
        flagged = status[3] && !status[2] && !lock;
        check({name, ".flagged"}, flagged,
              $sformatf("fref %.2f MHz = %.1f x %.4f GHz (band %0d %s) / 16: STATUS 0x%02h, cal_fail %0d, cal_done %0d",
                        frequency / 1e6, above ? 1.1 : 0.9, edge_hz / 1e9, above ? 0 : 7,
                        pick(above, "highest", "lowest"), status, status[3], status[2]));
        cycles(2000);
        read_reg(STATUS, status);
        check({name, ".open"}, status[3] && !lock && trim == 6'd0 && pre,
              $sformatf("2000 cycles later: cal_fail %0d, lock %0d, trim %0d, pre %0d", status[3], lock, trim, pre));
        if (flagged) cal_fail_flagged++;
        set_reference(FREF);
    endtask

    // close on the band and trim in use, which restarts the windows and clears the lost bit
    task automatic reclose(output int taken);
        write(BAND, {5'b0, band});
        write(TRIM, {2'b0, trim});
        write(CTRL, ENABLE | RATIO16 | MANUAL_BAND | MANUAL_TRIM | CLOSE);
        wait_lock(CLOSE_LOCK_LIMIT, taken);
    endtask

    // Lock held with fb into the logic at a fixed place in the reference cycle. 2000 cycles (8 us) are many
    // times the loop's settling time, and at 0.45 Tref, 0.05 Tref from the sample point, they would show a
    // residual frequency error down to 25 ppm.
    task automatic hold_at(string name, real position, bit exact, bit dither);
        int taken, dropped;
        logic [7:0] status;
        @(negedge ref_clk);
        coincide = exact;
        dithering = dither;
        fb_delay = (exact || dither) ? 0.0 : ((position < 0.0) ? 1.0 + position : position) * 2.0 * half_ps;
        cycles(8);
        reclose(taken);
        dropped = -1;
        for (int n = 0; n < HOLD_CYCLES; n++) begin
            @(negedge ref_clk);
            if (!lock && dropped < 0) dropped = n + 1;
        end
        read_reg(STATUS, status);
        check(name, taken > 0 && dropped < 0 && !status[1],
              $sformatf("%s: lock after %0d cycles (limit %0d), then %0d cycles with lock %s, lost %0d",
                        pick(exact, "every fb edge into the logic on its reference edge",
                             pick(dither, "fb into the logic alternately 0.05 Tref early and late",
                                  $sformatf("fb into the logic %.4f Tref from the reference", position))),
                        taken, CLOSE_LOCK_LIMIT, HOLD_CYCLES,
                        pick(dropped < 0, "held", $sformatf("dropped at cycle %0d", dropped)), status[1]));
    endtask

    task automatic hold_lock;
        bit locked;
        lock_at("hold.start", 2'd1, locked);
        for (int point = 0; point < 9; point++) begin
            real position = -0.45 + 0.1125 * point;
            int hundredths = int'($floor(100.0 * ((position < 0.0) ? -position : position) + 0.5));
            hold_at($sformatf("hold.%s%02d", pick(position < 0.0, "minus", "plus"), hundredths), position, 1'b0, 1'b0);
        end
        hold_at("hold.coincide", 0.0, 1'b1, 1'b0);
        hold_at("hold.dither", 0.0, 1'b0, 1'b1);
        dithering = 1'b0;
        coincide = 1'b0;
        fb_delay = 0.0;
    endtask

    // Open the loop with the ring off by error and count the cycles to the loss of lock. The fb edge drifts by
    // error / (1 + error) of a period a cycle, and D moves once it passes the falling-edge sample half a period
    // away. The loop opens on a falling edge, so the first edge after it has drifted for half a cycle only.
    task automatic lose(string name, real error);
        int taken, dropped, first, last;
        logic [7:0] status_before, status_after;
        real phase, drift_cycles;
        reclose(taken);
        cycles(64);
        read_reg(STATUS, status_before);
        @(negedge ref_clk);
        phase = (last_fb_ps - last_ref_ps) / (2.0 * half_ps);
        drift_cycles = 0.5 + ((error > 0.0) ? 0.5 + phase : 0.5 - phase) * (1.0 + error) / ((error > 0.0) ? error : -error);
        hold = 1'b1;
        offset = error;
        first = int'($floor(drift_cycles));
        last = int'($ceil(drift_cycles)) + PIPELINE;
        wait_loss(last + 1000, dropped);
        read_reg(STATUS, status_after);
        check({name, ".lost"}, taken > 0 && !status_before[1] && dropped >= first && dropped <= last && status_after[1],
              $sformatf("ring %.1f%% off with the loop open from fb %.4f Tref: lock lost after %0d cycles (expected %0d to %0d, drift %.1f), lost bit %0d before, %0d after",
                        100.0 * error, phase, dropped, first, last, drift_cycles, status_before[1], status_after[1]));
        hold = 1'b0;
        offset = 0.0;
        wait_lock(RELOCK_TIMEOUT, taken);
        check({name, ".relock"}, taken > 0,
              $sformatf("loop closed at the right frequency: lock again after %0d cycles (limit %0d)", taken,
                        RELOCK_TIMEOUT));
    endtask

    // one fb edge into the logic added or removed with the loop locked
    task automatic slip(string name, bit add);
        int taken, dropped;
        logic [7:0] status_before, status_after;
        reclose(taken);
        cycles(64);
        read_reg(STATUS, status_before);
        @(posedge ref_clk);
        #(half_ps / 2.0);
        if (add) fb_extra = 1'b1;
        else fb_drop = 1'b1;
        wait_loss(100, dropped);
        fb_extra = 1'b0;
        fb_drop = 1'b0;
        read_reg(STATUS, status_after);
        check({name, ".lost"}, taken > 0 && !status_before[1] && dropped >= SLIP_FIRST && dropped <= SLIP_LAST && status_after[1],
              $sformatf("one fb edge %s: lock lost after %0d cycles (expected %0d to %0d), lost bit %0d before, %0d after",
                        pick(add, "added", "removed"), dropped, SLIP_FIRST, SLIP_LAST, status_before[1], status_after[1]));
        wait_lock(RELOCK_TIMEOUT, taken);
        check({name, ".relock"}, taken > 0,
              $sformatf("D steady again: lock after %0d cycles (limit %0d)", taken, RELOCK_TIMEOUT));
    endtask

    task automatic loss;
        bit locked;
        lock_at("loss.start", 2'd1, locked);
        lose("loss.fast", 0.01);
        lose("loss.slow", -0.01);
        lose("loss.fast_small", 0.003);
        lose("loss.slow_small", -0.003);
        slip("loss.extra", 1'b1);
        slip("loss.missing", 1'b0);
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
        write(CTRL, ENABLE | RATIO16);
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
        write(CTRL, ENABLE | RATIO16 | RESTART);
        cycles(2);
        check("restart.calibrating", !lock && pre, $sformatf("after the restart write: lock %0d, pre %0d", lock, pre));
        wait_lock(LOCK_TIMEOUT, taken);
        check("restart.locked", taken > 0 && band == band_before
                                && (trim == trim_before || trim == trim_before + 1 || trim + 1 == trim_before),
              $sformatf("from vctrl 0.60 V: lock after %0d cycles, band %0d (before %0d), trim %0d (before %0d)",
                        taken, band, band_before, trim, trim_before));
    endtask

    // Every band the search tries differs from the final one in one of its steps, so the band pin is
    // watched over the whole search rather than once.
    task automatic manual;
        bit locked;
        int taken, searching, wrong;
        logic [2:0] band_auto;
        logic [5:0] trim_manual;
        logic [7:0] band_read, trim_read;
        lock_at("manual.start", 2'd1, locked);
        band_auto = band;
        trim_manual = trim - 6'd6;
        write(BAND, {5'b0, band_auto});
        write(TRIM, {2'b0, trim_manual});
        write(CTRL, ENABLE | RATIO16 | MANUAL_BAND | MANUAL_TRIM | RESTART);
        searching = 0;
        wrong = 0;
        for (int n = 0; n < 1000 && (searching == 0 || dut.u_ctrl.state == 3'd3); n++) begin
            @(negedge ref_clk);
            if (dut.u_ctrl.state == 3'd3) begin
                searching++;
                if (band != band_auto) wrong++;
            end
        end
        check("manual.band_in_search", searching >= 4 * 96 && wrong == 0,
              $sformatf("%0d cycles of SEARCH, %0d of them with a band other than the register's %0d", searching,
                        wrong, band_auto));
        wait_lock(LOCK_TIMEOUT, taken);
        read_reg(BAND, band_read);
        read_reg(TRIM, trim_read);
        check("manual.locked", taken > 0 && band == band_auto && trim == trim_manual
                               && band_read[2:0] == band_auto && trim_read[5:0] == trim_manual,
              $sformatf("lock after %0d cycles with band %0d and trim %0d (registers %0d and %0d, reads %0d and %0d)",
                        taken, band, trim, band_auto, trim_manual, band_read[2:0], trim_read[5:0]));
    endtask

    // bring-up: band and trim by register, held in IDLE with the trim on the pins, then the loop closed at
    // once from vmid with one lock window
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
        write(CTRL, RATIO16 | MANUAL_BAND | MANUAL_TRIM);
        write(BAND, {5'b0, band_auto});
        write(TRIM, {2'b0, trim_auto});
        write(LOCKCFG, 8'h01);
        cycles(2);
        read_reg(STATUS, status);
        check("close.idle", status[7:5] == 3'd0 && trim == trim_auto && !dut.bias_en && dut.div_rst,
              $sformatf("enable low with manual trim: state %0d, trim %0d (register %0d), bias_en %0d, div_rst %0d",
                        status[7:5], trim, trim_auto, dut.bias_en, dut.div_rst));
        write(CTRL, ENABLE | RATIO16 | MANUAL_BAND | MANUAL_TRIM | CLOSE);
        cycles(1);
        read_reg(STATUS, status);
        check("close.track", status[7:5] == 3'd6 && trim == trim_auto && band == band_auto && !dut.div_rst && !pre,
              $sformatf("state %0d, band %0d, trim %0d, div_rst %0d, pre %0d after the close write", status[7:5],
                        band, trim, dut.div_rst, pre));
        wait_lock(200, taken);
        read_reg(STATUS, status);
        check("close.locked", taken > 0 && !status[2],
              $sformatf("lock after %0d cycles (limit 200), cal_done %0d", taken, status[2]));
    endtask

    initial begin
        $display("model corner %s, fref %.1f MHz, DT %.1f ps", CORNER, FREF / 1e6, dut.DT_PS);
        ratios();
        split();
        curve();
        unreachable("cal_fail_above", 1'b1);
        unreachable("cal_fail_below", 1'b0);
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
