// Reset test of pll_ctrl: every input unknown, then known, with rst_n low, then released
// and run through the band search
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 4.0;
    localparam logic [7:0] TRIM_VALUE = 8'd42;
    localparam logic [7:0] CTRL_IDLE = 8'h22;     // ratio 16 and manual trim, enable low

    logic       ref_clk;
    // Low from time zero with no edge, as at power-up, so only flops whose clock or
    // reset moves while it is low come out of reset.
    logic       rst_n = 1'b0;
    logic       fb;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_we;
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
    logic       clock_on;
    int         checks;

    pll_ctrl dut (.*);

    always begin
        #(PERIOD / 2);
        if (clock_on)
            ref_clk = ~ref_clk;
    end

    // fb at exactly the reference once the dividers run, 1 ns behind it, so every
    // search count is 64 and the search ends on band 7
    always @(posedge ref_clk) begin
        if (rst_n && div_rst === 1'b0) begin
            #(1.0) fb = 1'b1;
            #(PERIOD / 2) fb = 1'b0;
        end
    end

    // One line a check: phase, name, value and expected value, in binary so that x and z show.
    task automatic check(input string phase, input string name, input logic [7:0] value,
                         input logic [7:0] expected, input int width);
        string value_text;
        string expected_text;
        value_text    = "";
        expected_text = "";
        for (int position = width - 1; position >= 0; position--) begin
            value_text    = {value_text, value[position] === 1'bx ? "x" : value[position] === 1'bz ? "z" :
                             value[position] ? "1" : "0"};
            expected_text = {expected_text, expected[position] ? "1" : "0"};
        end
        $display("check %s %s %s %s", phase, name, value_text, expected_text);
        checks++;
    endtask

    // Expected values follow the state: 0 in reset, 1 (BIAS) just after it, 4 (GAIN) after the search, and
    // 0 again once enable is cleared with manual trim, which leaves the search's band and count in place.
    task automatic check_all(input string phase, input logic [2:0] state, input bit manual_idle);
        logic [7:0] expected [16];
        logic       running;
        logic       searched;
        logic       band_found;

        running    = (state != 3'd0);
        searched   = (state == 3'd4);
        band_found = searched || manual_idle;
        check(phase, "bias_en",  {7'd0, bias_en},  {7'd0, running}, 1);
        check(phase, "ldo_en",   {7'd0, ldo_en},   {7'd0, searched}, 1);
        check(phase, "pre",      {7'd0, pre},      {7'd0, searched}, 1);
        check(phase, "tap",      {6'd0, tap},      {6'd0, searched, 1'b0}, 2);
        check(phase, "band",     {5'd0, band},     band_found ? 8'd7 : 8'd0, 3);
        check(phase, "trim",     {2'd0, trim},     manual_idle ? TRIM_VALUE : 8'd0, 6);
        check(phase, "sel",      {6'd0, sel},      8'd1, 2);
        check(phase, "div_rst",  {7'd0, div_rst},  {7'd0, !searched}, 1);
        check(phase, "lock",     {7'd0, lock},     8'd0, 1);
        check(phase, "cal_fail", {7'd0, cal_fail}, 8'd0, 1);

        for (int address = 0; address < 16; address++)
            expected[address] = 8'h00;
        expected[0] = manual_idle ? CTRL_IDLE : 8'h03;
        expected[1] = {state, 5'd0};
        expected[2] = band_found ? 8'd7 : 8'd0;
        expected[3] = manual_idle ? TRIM_VALUE : 8'd0;
        expected[4] = 8'h04;
        expected[5] = 8'h1E;
        expected[6] = band_found ? 8'd64 : 8'd0;
        expected[7] = 8'hD1;
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #(PERIOD / 8);
            check(phase, $sformatf("reg%0d", address), reg_rdata, expected[address], 8);
        end
        reg_addr = 4'd0;
    endtask

    initial begin
        checks    = 0;
        clock_on  = 1'b0;
        ref_clk   = 1'bx;
        fb        = 1'bx;
        reg_addr  = 'x;
        reg_wdata = 'x;
        reg_we    = 1'bx;
        #(10 * PERIOD);

        ref_clk   = 1'b0;
        fb        = 1'b0;
        reg_addr  = 4'd0;
        reg_wdata = 8'd0;
        reg_we    = 1'b0;
        clock_on  = 1'b1;
        repeat (10) @(posedge ref_clk);

        // in reset, between clock edges
        @(negedge ref_clk);
        check_all("held", 3'd0, 1'b0);

        // released: the synchroniser takes two edges, then IDLE goes to BIAS
        @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (8) @(negedge ref_clk);
        check_all("released", 3'd1, 1'b0);

        // BIAS and LDO take 512 cycles and SEARCH 384, so GAIN has begun by cycle 920
        repeat (910) @(negedge ref_clk);
        check_all("searched", 3'd4, 1'b0);

        // enable low with manual trim: IDLE, with TRIM on the trim pins
        @(negedge ref_clk);
        reg_addr  = 4'd3;
        reg_wdata = TRIM_VALUE;
        reg_we    = 1'b1;
        @(negedge ref_clk);
        reg_addr  = 4'd0;
        reg_wdata = CTRL_IDLE;
        @(negedge ref_clk);
        reg_we    = 1'b0;
        reg_wdata = 8'd0;
        repeat (4) @(negedge ref_clk);
        check_all("idle", 3'd0, 1'b1);

        $display("done %0d", checks);
        $finish;
    end

endmodule
