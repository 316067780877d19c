// pll_ctrl with its ports packed into one input and one output vector for d_cosim
module ctrl_cosim (
    input  logic [15:0] bus_in,
    output logic [18:0] bus_out
);

    logic       ref_clk;
    logic       rst_n;
    logic       fb;
    logic       reg_we;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;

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

    // ngspice's Verilator shim reorders separate ports, so the order is fixed here, MSB first
    assign {ref_clk, rst_n, fb, reg_we, reg_addr, reg_wdata} = bus_in;
    assign bus_out = {bias_en, ldo_en, pre, tap, band, trim, sel, div_rst, lock, cal_fail};

    pll_ctrl u_pll_ctrl (
        .ref_clk  (ref_clk),
        .rst_n    (rst_n),
        .fb       (fb),
        .reg_addr (reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we   (reg_we),
        .reg_rdata(),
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

endmodule
