// The model's response to the lock bench's phase step, with the same start as the transistor run: vctrl
// preset, the register writes on a burst of setup edges while the dividers are held, and the close write
// one setup period before the release at +release_ps. Without +ref_delay_ps the run stops after the first
// fb edge (the alignment run). Every rising edge after the release is printed as 'edge ref|fb <ps>'.
`timescale 1ps / 1fs
module step_tb;
    import model_params_pkg::*;

    localparam real SETUP_PS = 500.0;
    localparam real RESET_PS = 250.0;
    localparam logic [3:0] CTRL = 4'h0, BAND = 4'h2, TRIM = 4'h3, LOCKCFG = 4'h4;

    logic       logic_clk = 1'b0;
    logic       ref_pfd = 1'b0;
    logic       rst_n = 1'b1;
    logic [3:0] reg_addr = 4'h0;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_we = 1'b0;
    logic [7:0] reg_rdata;
    logic       lock, cal_fail, fb, pre;
    logic       load = 1'b0;
    real        vctrl, freq_hz, preset;
    logic [2:0] band;
    logic [5:0] trim;

    int  ratio_sel = 1, band_code = -1, trim_code = -1, cycles = 100;
    real ref_delay = -1.0;
    real release_ps = -1.0;
    real period;
    // With the slip inputs tied to constants, Verilator 5.046 never leaves time 0, so they are idle variables
    real        fb_delay = 0.0;
    logic       fb_extra = 1'b0, fb_drop = 1'b0;

    pll_model dut (
        .ref_clk(logic_clk), .ref_pfd(ref_pfd), .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .reg_we(reg_we), .reg_rdata(reg_rdata), .lock(lock), .cal_fail(cal_fail), .hold(1'b0), .offset(0.0),
        .coincide(1'b0), .fb_delay(fb_delay), .fb_extra(fb_extra), .fb_drop(fb_drop), .load(load), .load_v(preset),
        .bench_enables(1'b1), .vctrl(vctrl), .freq_hz(freq_hz),
        .fb(fb), .band(band), .trim(trim), .pre(pre)
    );

    always @(posedge fb) if (release_ps > 0.0 && $realtime > release_ps) $display("edge fb %.3f", $realtime);
    always @(posedge ref_pfd) $display("edge ref %.3f", $realtime);

    // one setup edge at edge_ps, with the bus held from half a period before it to half a period after
    task automatic setup_edge(real edge_ps, logic we, logic [3:0] addr, logic [7:0] data);
        #(edge_ps - SETUP_PS / 2 - $realtime);
        reg_we = we;
        reg_addr = addr;
        reg_wdata = data;
        #(SETUP_PS / 2);
        logic_clk = 1'b1;
        #(SETUP_PS / 2);
        logic_clk = 1'b0;
    endtask

    initial begin
        void'($value$plusargs("ratio=%d", ratio_sel));
        void'($value$plusargs("band=%d", band_code));
        void'($value$plusargs("trim=%d", trim_code));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("ref_delay_ps=%f", ref_delay));
        void'($value$plusargs("release_ps=%f", release_ps));
        preset = -1.0;
        void'($value$plusargs("vctrl=%f", preset));
        if (ratio_sel < 0 || ratio_sel > 2 || band_code < 0 || band_code > 7 || trim_code < 1 || trim_code > 63 ||
            preset <= 0.0 || preset >= VDD || cycles < 1 || release_ps < 9.0 * SETUP_PS)
            $fatal(1, "step_tb: bad plusargs ratio=%0d band=%0d trim=%0d vctrl=%f cycles=%0d release_ps=%f",
                   ratio_sel, band_code, trim_code, preset, cycles, release_ps);
        period = 1e12 / FREF;

        // reset at once and preset vctrl
        rst_n = 1'b0;
        #1;
        load = 1'b1;
        #1;
        load = 1'b0;

        // One edge in reset: the flops behind the reset synchroniser see its output low only at a clock
        // edge, and div_rst must hold the dividers from then on.
        #(SETUP_PS / 4 - 2.0);
        logic_clk = 1'b1;
        #(SETUP_PS / 4);
        logic_clk = 1'b0;
        #(RESET_PS - $realtime);
        rst_n = 1'b1;

        // synchroniser, early writes, lead-in, close write and the release
        setup_edge(1 * SETUP_PS, 1'b0, CTRL, 8'h00);
        setup_edge(2 * SETUP_PS, 1'b0, CTRL, 8'h00);
        setup_edge(3 * SETUP_PS, 1'b1, TRIM, 8'(trim_code));
        setup_edge(4 * SETUP_PS, 1'b1, CTRL, 8'h30 | 8'(ratio_sel << 1));
        setup_edge(5 * SETUP_PS, 1'b1, BAND, 8'(band_code));
        setup_edge(6 * SETUP_PS, 1'b1, LOCKCFG, 8'h01);
        setup_edge(7 * SETUP_PS, 1'b0, CTRL, 8'h00);
        if (dut.u_ctrl.state != 3'd0 || trim != 6'(trim_code) || band != 3'(band_code))
            $fatal(1, "step_tb: the early writes left state %0d, trim %0d, band %0d", dut.u_ctrl.state, trim, band);
        setup_edge(release_ps - SETUP_PS, 1'b1, CTRL, 8'hB1 | 8'(ratio_sel << 1));
        setup_edge(release_ps, 1'b0, CTRL, 8'h00);
        if (dut.u_ctrl.state != 3'd6)
            $fatal(1, "step_tb: the close write did not enter TRACK (state %0d)", dut.u_ctrl.state);
        $display("track_ps %.3f", $realtime);

        if (ref_delay < 0.0) begin
            @(posedge fb);
            #1000;
            $finish;
        end
    end

    // the reference from ref_delay: the PFD sees all of it, the logic its edges after the release
    initial begin
        void'($value$plusargs("ref_delay_ps=%f", ref_delay));
        void'($value$plusargs("cycles=%d", cycles));
        if (ref_delay >= 0.0) begin
            #(ref_delay);
            repeat (cycles) begin
                ref_pfd = 1'b1;
                if ($realtime > release_ps) logic_clk = 1'b1;
                #(period / 2);
                ref_pfd = 1'b0;
                logic_clk = 1'b0;
                #(period / 2);
            end
            $display("assertions %0d", model_assert_pkg::failures);
            $display("lock %0d", lock);
            $finish;
        end
    end
endmodule
