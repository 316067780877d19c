// Register block of pll_ctrl. Writes are taken on ref_clk when reg_we is high and
// reads are combinational from reg_addr. A CTRL write with ratio 3 is refused as a
// whole and flagged in STATUS[4] until the next accepted CTRL write. Writing 1 to
// CTRL[6] gives a one-cycle restart pulse to the sequencer, and writing 1 to CTRL[7]
// together with both manual bits a one-cycle pulse that closes the loop at once.
module ctrl_regs (
    input  logic       clk,
    input  logic       rst_n,

    // bus
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    // status from the sequencer
    input  logic [2:0] state,
    input  logic       lock,
    input  logic       lost,
    input  logic       cal_done,
    input  logic       cal_fail,
    input  logic [2:0] band_in_use,
    input  logic [5:0] trim_in_use,
    input  logic [7:0] search_count,

    // controls
    output logic       enable,
    output logic [1:0] ratio,
    output logic       auto_relock,
    output logic       manual_band,
    output logic       manual_trim,
    output logic       restart,
    output logic       close,
    output logic [2:0] band_value,
    output logic [5:0] trim_value,
    output logic [3:0] lock_windows,
    output logic [5:0] cal_code
);

    localparam logic [3:0] ADDR_CTRL    = 4'h0;
    localparam logic [3:0] ADDR_STATUS  = 4'h1;
    localparam logic [3:0] ADDR_BAND    = 4'h2;
    localparam logic [3:0] ADDR_TRIM    = 4'h3;
    localparam logic [3:0] ADDR_LOCKCFG = 4'h4;
    localparam logic [3:0] ADDR_CALCFG  = 4'h5;
    localparam logic [3:0] ADDR_COUNT   = 4'h6;
    localparam logic [3:0] ADDR_ID      = 4'h7;

    localparam logic [7:0] ID_VALUE = 8'hD1;

    logic       ctrl_write;
    logic       ratio_bad;
    logic       ratio_refused;

    assign ctrl_write = reg_we && (reg_addr == ADDR_CTRL);
    assign ratio_bad  = (reg_wdata[2:1] == 2'd3);

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b1;
            ratio         <= 2'd1;
            auto_relock   <= 1'b0;
            manual_band   <= 1'b0;
            manual_trim   <= 1'b0;
            restart       <= 1'b0;
            close         <= 1'b0;
            ratio_refused <= 1'b0;
            band_value    <= 3'd0;
            trim_value    <= 6'd0;
            lock_windows  <= 4'd4;
            cal_code      <= 6'd30;
        end else begin
            restart <= 1'b0;
            close   <= 1'b0;

            if (ctrl_write) begin
                if (ratio_bad) begin
                    ratio_refused <= 1'b1;
                end else begin
                    enable        <= reg_wdata[0];
                    ratio         <= reg_wdata[2:1];
                    auto_relock   <= reg_wdata[3];
                    manual_band   <= reg_wdata[4];
                    manual_trim   <= reg_wdata[5];
                    restart       <= reg_wdata[6];
                    close         <= reg_wdata[7] && reg_wdata[5] && reg_wdata[4];
                    ratio_refused <= 1'b0;
                end
            end

            if (reg_we) begin
                case (reg_addr)
                    ADDR_BAND:    band_value   <= reg_wdata[2:0];
                    ADDR_TRIM:    trim_value   <= reg_wdata[5:0];
                    ADDR_LOCKCFG: lock_windows <= reg_wdata[3:0];
                    ADDR_CALCFG:  cal_code     <= reg_wdata[5:0];
                    default: ;
                endcase
            end
        end
    end

    // reads
    always_comb begin
        case (reg_addr)
            ADDR_CTRL:    reg_rdata = {2'b00, manual_trim, manual_band, auto_relock, ratio, enable};
            ADDR_STATUS:  reg_rdata = {state, ratio_refused, cal_fail, cal_done, lost, lock};
            ADDR_BAND:    reg_rdata = {5'd0, band_in_use};
            ADDR_TRIM:    reg_rdata = {2'b00, trim_in_use};
            ADDR_LOCKCFG: reg_rdata = {4'd0, lock_windows};
            ADDR_CALCFG:  reg_rdata = {2'b00, cal_code};
            ADDR_COUNT:   reg_rdata = search_count;
            ADDR_ID:      reg_rdata = ID_VALUE;
            default:      reg_rdata = 8'd0;
        endcase
    end

endmodule
