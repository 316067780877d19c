// Real-number model of dogpll around the real pll_ctrl: PFD, pump by code, loop filter, regulator pole,
// ring with its band tuning curves and the feedback divider, with every figure fitted at one corner
// (model_params_pkg, written by model/fit.py). The analog state advances on a tick of DT_PS; the
// switch events of the PFD and the pump are exact in time.
//
// Bench inputs beside the logic's own pins, all idle at zero: hold opens the loop (pump off), offset is
// a relative frequency error of the ring, coincide moves every fb edge into the logic onto the next
// reference edge, fb_delay delays fb into the logic by that many ps, a rising fb_extra adds one fb edge
// into the logic and a rising fb_drop takes one away, and a rising load sets vctrl to load_v. ref_pfd is
// the PFD's reference, tied to ref_clk except where a bench clocks the logic's register writes ahead of the
// reference, and bench_enables powers the bias cell and regulator with precharge off whatever the logic
// drives, as the transistor lock bench does. The PFD always sees the divider's own fb, and the pump carries
// no current while the bias cell is off, whatever its code.
`timescale 1ps / 1fs
module pll_model
    import model_params_pkg::*;
#(
    parameter real DT_PS = 10.0,
    parameter int  DC_NOMINAL = 164
) (
    input  logic       ref_clk,
    input  logic       ref_pfd,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       lock,
    output logic       cal_fail,

    input  logic       hold,
    input  real        offset,
    input  logic       coincide,
    input  real        fb_delay,
    input  logic       fb_extra,
    input  logic       fb_drop,
    input  logic       load,
    input  real        load_v,
    input  logic       bench_enables,

    output real        vctrl,
    output real        freq_hz,
    output logic       fb,
    output logic [2:0] band,
    output logic [5:0] trim,
    output logic       pre
);
    logic       tick;
    logic       bias_en, ldo_en, div_rst, biased, powered, precharge;
    logic [1:0] tap, sel;
    logic       up, dn, ring_clk, fb_logic, fb_late;
    real        charge, veff, vtap;

    initial tick = 1'b0;
    always #(DT_PS / 2.0) tick = ~tick;

    pll_ctrl #(.DC_NOMINAL(DC_NOMINAL)) u_ctrl (
        .ref_clk  (ref_clk),
        .rst_n    (rst_n),
        .fb       (fb_logic),
        .reg_addr (reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we   (reg_we),
        .reg_rdata(reg_rdata),
        .bias_en  (bias_en),
        .ldo_en   (ldo_en),
        .pre      (pre),
        .tap      (tap),
        .band     (band),
        .trim     (trim),
        .sel      (sel),
        .div_rst  (div_rst),
        .lock     (lock),
        .cal_fail (cal_fail)
    );

    pfd #(.RESET_PULSE_S(PFD_RESET_PULSE_S)) u_pfd (
        .ref_clk(ref_pfd),
        .fb     (fb),
        .up     (up),
        .dn     (dn)
    );

    cp #(.UP_A(PUMP_UP_A), .DN_A(PUMP_DN_A), .VDD(VDD)) u_cp (
        .tick  (tick),
        .up    (up),
        .dn    (dn),
        .code  (trim),
        .hold  (hold || !biased),
        .vctrl (vctrl),
        .charge(charge)
    );

    assign biased    = bench_enables || bias_en;
    assign powered   = bench_enables || (bias_en && ldo_en);
    assign precharge = !bench_enables && pre && bias_en;

    // the bias cell's tap buffer: 00 vmid, 01 vlow, 10 vhigh
    always_comb begin
        case (tap)
            2'b01:   vtap = TAPS_VLOW;
            2'b10:   vtap = TAPS_VHIGH;
            default: vtap = TAPS_VMID;
        endcase
    end

    always @(tap) if (tap == 2'b11) model_assert_pkg::fail("tap code 3 selects no tap");

    lpf #(
        .R1   (FILTER_R1),
        .C1   (FILTER_C1),
        .C2   (FILTER_C2),
        .R_PRE(PRECHARGE_R_OHM),
        .VDD  (VDD),
        .DT_S (DT_PS * 1e-12)
    ) u_lpf (
        .tick  (tick),
        .charge(charge),
        .pre   (precharge),
        .vtap  (vtap),
        .load  (load),
        .load_v(load_v),
        .vctrl (vctrl)
    );

    ldo #(.POLE_HZ(LDO_POLE_HZ), .DT_S(DT_PS * 1e-12)) u_ldo (
        .tick (tick),
        .en   (powered),
        .vctrl(vctrl),
        .veff (veff)
    );

    ring #(.POINTS(BAND_POINTS), .VCTRL(BAND_VCTRL), .FREQ_HZ(BAND_FREQ_HZ)) u_ring (
        .en     (powered),
        .band   (band),
        .veff   (veff),
        .offset (offset),
        .clk    (ring_clk),
        .freq_hz(freq_hz)
    );

    divider u_divider (
        .clk    (ring_clk),
        .sel    (sel),
        .div_rst(div_rst),
        .fb     (fb)
    );

    // fb into the logic: the divider's output with the bench's slips, delayed by fb_delay (a transport delay,
    // so every edge keeps its place), or with coincide each fb edge moved onto the next rising reference
    // edge. fb_late rises on the reference edge after an fb edge and falls on the next falling reference
    // edge, and only fb edges after coincide is set are moved, so switching it on counts no edge twice.
    localparam real EXTRA_PS = 0.125e12 / FREF;
    logic pending, fb_added, fb_dropping, fb_slipped, fb_delayed;
    initial begin
        pending     = 1'b0;
        fb_late     = 1'b0;
        fb_added    = 1'b0;
        fb_dropping = 1'b0;
        fb_delayed  = 1'b0;
    end

    // slips: an extra pulse of Tref / 8 starting Tref / 8 into the next low phase, or the next high phase removed
    always @(posedge fb_extra) begin
        @(negedge fb);
        #(EXTRA_PS);
        fb_added = 1'b1;
        #(EXTRA_PS);
        fb_added = 1'b0;
    end
    always @(posedge fb_drop) begin
        @(negedge fb);
        fb_dropping = 1'b1;
        @(negedge fb);
        fb_dropping = 1'b0;
    end
    assign fb_slipped = (fb && !fb_dropping) || fb_added;

    // Each edge gets its own delayed process. Verilator's intra-assignment delay (<= #d) loses edges once
    // two are in flight, which a delay longer than half an fb period needs.
    always @(fb_slipped) begin
        automatic logic value = fb_slipped;
        automatic real delay = fb_delay;
        fork
            begin
                #(delay);
                fb_delayed = value;
            end
        join_none
    end

    always @(posedge fb) pending = coincide;
    always @(posedge ref_clk) begin
        if (pending) fb_late = 1'b1;
        pending = 1'b0;
    end
    always @(negedge ref_clk) fb_late = 1'b0;
    assign fb_logic = coincide ? fb_late : fb_delayed;

    // the logic's 1024-cycle gain counts of a 12-bit counter must never wrap: fewer than 4096 fb edges in any
    // 1024 reference cycles of GAIN (the 64-cycle search counts can't come near it)
    localparam logic [2:0] STATE_GAIN = 3'd4;
    int unsigned fb_edges, ref_edges;
    initial begin
        fb_edges  = 0;
        ref_edges = 0;
    end
    always @(posedge fb) fb_edges++;
    always @(posedge ref_clk) begin
        ref_edges++;
        if (u_ctrl.state != STATE_GAIN) begin
            fb_edges  = 0;
            ref_edges = 0;
        end else if (ref_edges == 1024) begin
            if (fb_edges >= 4096)
                model_assert_pkg::fail($sformatf("%0d fb edges in 1024 reference cycles of GAIN overflow the 12-bit count", fb_edges));
            fb_edges  = 0;
            ref_edges = 0;
        end
    end
endmodule
