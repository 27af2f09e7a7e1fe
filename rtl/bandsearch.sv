// bandsearch: the binary band search at vmid, and PLACE, which may step one band after the trim.
//
// Search: five trials from code 16, one bit a trial, code 0 the fastest band.  A trial
// counts W_SRCH reference cycles with vt forced to vmid; the bit stays set when the ring
// is fast or exact (count >= W_SRCH: the target lies at vt <= vmid in that band).  The
// result f is then the slowest band that is not slow at vmid; f + 1 was the last slow
// trial and f the last fast one, so both counts are kept (R4).
//
// PLACE (R4; second review, case 2), in counts, with the trim's counts lo and hi of band f
// (windows of W_TRIM at vlo and vhi) and D = hi - lo.  In half-counts of a W_TRIM window:
//     e0 = 2 W_TRIM - (lo + hi)    the target's distance from band f's centre (vmid)
//     e1 = 2 W_TRIM - 2 K c_nb     the same from the neighbour's centre, K = W_TRIM / W_SRCH
// where the neighbour lies on the target's side (f + 1 when e0 < 0, f - 1 when e0 > 0) and
// c_nb is its count at vmid, from the search or from one check count.  PLACE steps to the
// neighbour only when the target lies nearer its centre, |e1| < |e0| (that is |d| > S/2),
// and never when the target would then lie outside the new band's window, |e1| <= LIM.
// LIM is D (the window from vlo to vhi) widened by PLACE_M eighths of D on each side.
// A target outside the chosen band's window is a saturated search: `sat` (R4).
// `fsel` gives the force level nearest the target, from which the loop acquires.
module bandsearch #(
    parameter int CW      = 12,
    parameter int W_SRCH  = 64,
    parameter int W_TRIM  = 256,
    parameter int PLACE_M = 0             // window margin beyond vlo..vhi, eighths of D
) (
    input  logic          refck,
    input  logic          rst_n,
    input  logic          init,           // start a search (or take the override code)
    input  logic          ovr_en,
    input  logic [4:0]    ovr_code,
    input  logic          trial_done,     // `count` is the trial of `code` at vmid
    input  logic [CW-1:0] count,
    output logic [4:0]    code,           // the trial code, then the band
    output logic          sar_done,
    input  logic          place_go,       // lo, hi are the trim counts of `code`
    input  logic [CW-1:0] lo,
    input  logic [CW-1:0] hi,
    output logic          nb_req,         // a check count of nb_code at vmid is wanted
    output logic [4:0]    nb_code,
    input  logic          nb_done,        // `count` is that check count
    output logic          place_done,
    output logic          sat,
    output logic [1:0]    fsel            // 0 vlo, 1 vmid, 2 vhi
);
    localparam int K  = W_TRIM / W_SRCH;
    localparam int EW = CW + 8;           // signed width of the half-count arithmetic

    // ---- search ---------------------------------------------------------------------
    logic [2:0]    bitpos;                // the bit under trial
    logic          fast;
    logic [4:0]    tr_code [5];           // the trials, for PLACE
    logic [CW-1:0] tr_cnt  [5];
    logic [4:0]    tr_vld;
    logic [2:0]    ntr;
    logic          ovr;                   // this calibration uses the override code

    assign fast = (count >= CW'(W_SRCH));

    // ---- PLACE ----------------------------------------------------------------------
    typedef enum logic [1:0] {P_IDLE, P_LOOK, P_WAIT} pst_t;
    pst_t                 pst;
    logic signed [EW-1:0] e0, e1, lim, e0a, e1a;
    logic signed [EW-1:0] d;
    logic [4:0]           cand;
    logic                 has_cand;
    logic                 found;
    logic [CW-1:0]        c_found;
    logic [CW-1:0]        c_nb;

    assign d   = EW'(signed'({1'b0, hi})) - EW'(signed'({1'b0, lo}));
    assign e0  = EW'(2 * W_TRIM) - EW'(signed'({1'b0, lo})) - EW'(signed'({1'b0, hi}));
    assign lim = d + ((d * EW'(PLACE_M)) >>> 2);
    assign e0a = (e0 < 0) ? -e0 : e0;
    assign e1  = EW'(2 * W_TRIM) - EW'(2 * K) * EW'(signed'({1'b0, c_nb}));
    assign e1a = (e1 < 0) ? -e1 : e1;

    always_comb begin
        has_cand = 1'b0;
        cand     = code;
        if (!ovr && e0 < 0 && code != 5'd31) begin
            has_cand = 1'b1;
            cand     = code + 5'd1;
        end else if (!ovr && e0 > 0 && code != 5'd0) begin
            has_cand = 1'b1;
            cand     = code - 5'd1;
        end
        found   = 1'b0;
        c_found = '0;
        for (int i = 0; i < 5; i++) begin
            if (tr_vld[i] && tr_code[i] == cand) begin
                found   = 1'b1;
                c_found = tr_cnt[i];
            end
        end
    end

    // the outcome for band `b` with the target at ef (half-counts from its centre)
    function automatic logic [1:0] level(input logic signed [EW-1:0] ef,
                                         input logic signed [EW-1:0] dd);
        logic signed [EW-1:0] efa;
        efa = (ef < 0) ? -ef : ef;
        if (2 * efa <= dd) return 2'd1;   // within a quarter window of vmid
        else if (ef > 0)   return 2'd2;
        else               return 2'd0;
    endfunction

    always_ff @(posedge refck or negedge rst_n) begin
        if (!rst_n) begin
            code       <= 5'd16;
            bitpos     <= 3'd4;
            sar_done   <= 1'b0;
            ovr        <= 1'b0;
            ntr        <= '0;
            tr_vld     <= '0;
            for (int i = 0; i < 5; i++) begin
                tr_code[i] <= '0;
                tr_cnt[i]  <= '0;
            end
            pst        <= P_IDLE;
            nb_req     <= 1'b0;
            nb_code    <= '0;
            c_nb       <= '0;
            place_done <= 1'b0;
            sat        <= 1'b0;
            fsel       <= 2'd1;
        end else begin
            if (init) begin
                ovr        <= ovr_en;
                code       <= ovr_en ? ovr_code : 5'd16;
                bitpos     <= 3'd4;
                sar_done   <= ovr_en;
                ntr        <= '0;
                tr_vld     <= '0;
                pst        <= P_IDLE;
                nb_req     <= 1'b0;
                place_done <= 1'b0;
                sat        <= 1'b0;
            end else if (trial_done && !sar_done) begin
                tr_code[ntr] <= code;
                tr_cnt[ntr]  <= count;
                tr_vld[ntr]  <= 1'b1;
                ntr          <= ntr + 1'b1;
                if (bitpos == 3'd0) begin
                    if (!fast) code[0] <= 1'b0;
                    sar_done <= 1'b1;
                end else begin
                    if (!fast) code[bitpos] <= 1'b0;
                    code[bitpos - 3'd1] <= 1'b1;
                    bitpos <= bitpos - 3'd1;
                end
            end

            case (pst)
                P_IDLE: begin
                    if (place_go && !init) begin
                        place_done <= 1'b0;
                        pst        <= P_LOOK;
                    end
                end
                P_LOOK: begin
                    if (d <= 0) begin                     // no frequency moved with vt
                        sat        <= 1'b1;
                        place_done <= 1'b1;
                        pst        <= P_IDLE;
                    end else if (has_cand && !found) begin
                        nb_req  <= 1'b1;                  // one check count
                        nb_code <= cand;
                        pst     <= P_WAIT;
                    end else if (has_cand) begin
                        c_nb <= c_found;
                        pst  <= P_WAIT;                   // decide next cycle, with c_nb
                        nb_req <= 1'b0;
                    end else begin                        // no neighbour on that side
                        sat        <= (e0a > lim);
                        fsel       <= level(e0, d);
                        place_done <= 1'b1;
                        pst        <= P_IDLE;
                    end
                end
                default: begin                            // P_WAIT
                    if (nb_req) begin
                        if (nb_done) begin
                            nb_req <= 1'b0;
                            c_nb   <= count;
                        end
                    end else begin
                        if (e1a < e0a && e1a <= lim) begin
                            code <= cand;
                            sat  <= 1'b0;
                            fsel <= level(e1, d);
                        end else begin
                            sat  <= (e0a > lim);
                            fsel <= level(e0, d);
                        end
                        place_done <= 1'b1;
                        pst        <= P_IDLE;
                    end
                end
            endcase
        end
    end
endmodule
