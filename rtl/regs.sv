// regs: the register port: CTRL, BAND, STATUS and CODES at four addresses (doc/logic.md).
//
//   0 CTRL   rw  [0] enable  [1] standby  [3:2] ratio (00 N 10, 01 N 12, 10 N 14)
//                [5:4] codes_sel (what CODES reads)
//   1 BAND   rw  [4:0] override code  [7] override enable
//   2 STATUS ro  [0] lock  [1] lol (write 1 to clear)  [2] fail  [3] codes_valid
//                [6:4] state  [7] sat (a search, PLACE or trim saturated)
//   3 CODES  ro  codes_sel 0: [4:0] band;  1: [5:0] gain, [6] gain saturated;
//                2: the target's place in the fine window, (W - count_lo)/D in 1/256;
//                3: D = count_hi - count_lo, clamped to 255
// Ratio and the override are shadows: the sequencer applies them through a fresh search.
// lol is set by the sequencer (an unplanned loss, a watchdog, a lost reference) and
// cleared by writing 1 to STATUS[1] or by the next enable.
module regs (
    input  logic       refck,
    input  logic       rst_n,
    input  logic       we,
    input  logic [1:0] addr,
    /* verilator lint_off UNUSEDSIGNAL */  // wdata[7:6] of CTRL and [6:5] of BAND are reserved
    input  logic [7:0] wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [7:0] rdata,
    input  logic       lock,
    input  logic       lol_set,
    input  logic       lol_clr,           // the sequencer starts from OFF
    input  logic       fail,
    input  logic       codes_valid,
    input  logic       sat,
    input  logic [2:0] state,
    input  logic [4:0] band,
    input  logic [5:0] gain,
    input  logic       gain_sat,
    input  logic [7:0] frac8,
    input  logic [7:0] dcount8,
    output logic       enable,
    output logic       standby,
    output logic [1:0] ratio,
    output logic       ovr_en,
    output logic [4:0] ovr_code,
    output logic       lol
);
    localparam logic [1:0] A_CTRL = 2'd0, A_BAND = 2'd1, A_STATUS = 2'd2, A_CODES = 2'd3;

    logic [1:0] codes_sel;

    always_ff @(posedge refck or negedge rst_n) begin
        if (!rst_n) begin
            enable    <= 1'b0;
            standby   <= 1'b0;
            ratio     <= 2'b10;
            codes_sel <= 2'd0;
            ovr_en    <= 1'b0;
            ovr_code  <= 5'd16;
            lol       <= 1'b0;
        end else begin
            if (we && addr == A_CTRL) begin
                enable    <= wdata[0];
                standby   <= wdata[1];
                ratio     <= wdata[3:2];
                codes_sel <= wdata[5:4];
            end
            if (we && addr == A_BAND) begin
                ovr_code <= wdata[4:0];
                ovr_en   <= wdata[7];
            end
            if (lol_set)                                  lol <= 1'b1;
            else if (lol_clr)                             lol <= 1'b0;
            else if (we && addr == A_STATUS && wdata[1])  lol <= 1'b0;
        end
    end

    always_comb begin
        case (addr)
            A_CTRL:   rdata = {2'b00, codes_sel, ratio, standby, enable};
            A_BAND:   rdata = {ovr_en, 2'b00, ovr_code};
            A_STATUS: rdata = {sat, state, codes_valid, fail, lol, lock};
            A_CODES: begin
                case (codes_sel)
                    2'd0:    rdata = {3'b000, band};
                    2'd1:    rdata = {1'b0, gain_sat, gain};
                    2'd2:    rdata = frac8;
                    default: rdata = dcount8;
                endcase
            end
            default: rdata = 8'h00;
        endcase
    end
endmodule
