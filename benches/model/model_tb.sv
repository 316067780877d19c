// One calibration of the model at the fitted corner, chosen by plusargs: +ratio=0|1|2 (N = 12, 16, 20),
// +band=0..7 for a manual band (calibration still measures the gain and sets the trim), +fref_hz=F for
// another reference, +cycles=C for the limit in reference cycles. It prints one line:
//   result ratio=N band=B trim=T locked=L cal_fail=F lock_cycles=C vctrl=V freq_hz=H assertions=A
`timescale 1ps / 1fs
module model_tb;
    import model_params_pkg::*;

    localparam logic [3:0] CTRL = 4'h0, BAND = 4'h2;
    localparam int SETTLED_CYCLES = 256;        // averaged after lock

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [3:0] reg_addr = 4'h0;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_we = 1'b0;
    logic [7:0] reg_rdata;
    logic       lock, cal_fail, fb, pre;
    logic       load = 1'b0;
    real        vctrl, freq_hz;
    // The slip inputs are idle but go through variables, because with constants on them Verilator 5.046
    // stops at time 0 (active region did not converge).
    real        fb_delay = 0.0;
    logic       fb_extra = 1'b0, fb_drop = 1'b0;
    logic [2:0] band;
    logic [5:0] trim;

    int  ratio_sel = 1;
    int  manual_band = -1;
    int  limit = 12000;
    real fref = FREF;
    real half_ps;

    always #(half_ps) ref_clk = ~ref_clk;

    pll_model dut (
        .ref_clk(ref_clk), .ref_pfd(ref_clk), .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
        .reg_rdata(reg_rdata), .lock(lock), .cal_fail(cal_fail), .hold(1'b0), .offset(0.0), .coincide(1'b0),
        .fb_delay(fb_delay), .fb_extra(fb_extra), .fb_drop(fb_drop),
        .load(load), .load_v(0.0), .bench_enables(1'b0), .vctrl(vctrl), .freq_hz(freq_hz), .fb(fb), .band(band), .trim(trim), .pre(pre)
    );

    task automatic write(logic [3:0] addr, logic [7:0] data);
        @(negedge ref_clk);
        reg_addr = addr;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge ref_clk);
        reg_we = 1'b0;
    endtask

    initial begin
        int taken;
        real vctrl_sum, freq_sum;
        void'($value$plusargs("ratio=%d", ratio_sel));
        void'($value$plusargs("band=%d", manual_band));
        void'($value$plusargs("cycles=%d", limit));
        void'($value$plusargs("fref_hz=%f", fref));
        if (ratio_sel < 0 || ratio_sel > 2 || manual_band > 7 || limit < 1 || fref <= 0.0)
            $fatal(1, "model_tb: bad plusargs ratio=%0d band=%0d cycles=%0d fref_hz=%f", ratio_sel, manual_band,
                   limit, fref);
        half_ps = 0.5e12 / fref;

        // reset with vctrl at 0
        repeat (4) @(posedge ref_clk);
        load = 1'b1;
        @(posedge ref_clk);
        load = 1'b0;
        rst_n = 1'b1;
        repeat (2) @(posedge ref_clk);
        if (manual_band >= 0) begin
            write(BAND, 8'(manual_band));
            write(CTRL, 8'h11 | 8'(ratio_sel << 1));
        end else begin
            write(CTRL, 8'h01 | 8'(ratio_sel << 1));
        end

        taken = -1;
        for (int n = 0; n < limit; n++) begin
            @(posedge ref_clk);
            if (lock) begin
                taken = n + 1;
                break;
            end
        end

        vctrl_sum = 0.0;
        freq_sum = 0.0;
        repeat (SETTLED_CYCLES) begin
            @(posedge ref_clk);
            vctrl_sum += vctrl;
            freq_sum += freq_hz;
        end
        $display("result ratio=%0d band=%0d trim=%0d locked=%0d cal_fail=%0d lock_cycles=%0d vctrl=%.6f freq_hz=%.6e assertions=%0d",
                 12 + 4 * ratio_sel, band, trim, taken > 0 && lock, cal_fail, taken, vctrl_sum / SETTLED_CYCLES,
                 freq_sum / SETTLED_CYCLES, model_assert_pkg::failures);
        $finish;
    end
endmodule
