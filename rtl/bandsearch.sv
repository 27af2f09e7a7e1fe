// bandsearch: the binary band search at vmid, and PLACE, which may step one band after the trim.
//
// Search: five trials from code 16, one bit a trial, code 0 the fastest band.  A trial
// counts W_SRCH reference cycles with vt forced to vmid; the bit stays set when the ring
// is fast or exact (count >= W_SRCH: the target lies at vt <= vmid in that band).  The
// result f is the slowest band that is not slow at vmid.  The search has counted f (its
// last fast trial) and f + 1 (its last slow trial); both counts are kept (R4).
//
// PLACE (R4; second review, case 2), in counts, with the trim's counts lo and hi of band f
// (windows of W_TRIM at vlo and vhi), D = hi - lo, K = W_TRIM / W_SRCH, in half-counts of a
// W_TRIM window:
//     e0 = 2 W_TRIM - 2 K c_f       the target's distance from band f's centre (vmid)
//     e1 = 2 W_TRIM - 2 K c_f1      the same from band f + 1's centre
// c_f, c_f1 their counts at vmid in the search.  Since f is fast at vmid, the target lies
// at or below f's centre, and only f + 1 (slower) can bring it nearer a centre.  PLACE steps
// to f + 1 only when the target lies nearer its centre, |e1| < |e0| (that is |d| > S/2),
// and never when it would then lie outside that band's window, |e1| <= LIM.  Both distances
// come from counts of the same kind, so the band curve's bend does not tilt the choice.
// Without a step the trim's counts place the target: e = 2 W_TRIM - (lo + hi), and a
// target outside band f's window, |e| > LIM, is a saturated search: `sat` (R4).  LIM is D
// (vlo to vhi), widened by PLACE_M eighths of D on each side.  With f = 0 (no fast trial)
// e0 is the trim's; with f = 31 or the override there is no step.  `fsel` gives the force
// level nearest the target, from which the loop acquires.
module bandsearch #(
    parameter int CW      = 12,
    parameter int W_SRCH  = 112,
    parameter int W_TRIM  = 448,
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
    logic          placing;

    assign fast = (count >= CW'(W_SRCH));

    // ---- PLACE ----------------------------------------------------------------------
    logic signed [EW-1:0] d, lim;
    logic signed [EW-1:0] et, eta;        // the trim's: target from band f's centre
    logic signed [EW-1:0] e0, e0a, e1, e1a;
    logic                 has_f, has_f1;  // f and f + 1 were trials
    logic [CW-1:0]        c_f, c_f1;
    logic                 can_step;
    logic                 step;

    function automatic logic signed [EW-1:0] sx(input logic [CW-1:0] c);
        return EW'(signed'({1'b0, c}));
    endfunction

    always_comb begin
        has_f  = 1'b0;
        has_f1 = 1'b0;
        c_f    = '0;
        c_f1   = '0;
        for (int i = 0; i < 5; i++) begin
            if (tr_vld[i] && tr_code[i] == code) begin
                has_f = 1'b1;
                c_f   = tr_cnt[i];
            end
            if (tr_vld[i] && tr_code[i] == code + 5'd1) begin
                has_f1 = 1'b1;
                c_f1   = tr_cnt[i];
            end
        end
        d        = sx(hi) - sx(lo);
        lim      = d + ((d * EW'(PLACE_M)) >>> 2);
        et       = EW'(2 * W_TRIM) - sx(lo) - sx(hi);
        eta      = (et < 0) ? -et : et;
        e0       = has_f ? EW'(2 * W_TRIM) - EW'(2 * K) * sx(c_f) : et;
        e0a      = (e0 < 0) ? -e0 : e0;
        e1       = EW'(2 * W_TRIM) - EW'(2 * K) * sx(c_f1);
        e1a      = (e1 < 0) ? -e1 : e1;
        can_step = !ovr && code != 5'd31 && has_f1 && (has_f || code == 5'd0);
        step     = can_step && (e1a < e0a) && (e1a <= lim);
    end

    // the force level nearest a target at ef half-counts from a centre (window dd)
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
            placing    <= 1'b0;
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
                placing    <= 1'b0;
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
            end else if (place_go) begin
                place_done <= 1'b0;
                placing    <= 1'b1;           // lo and hi settle in gaintrim this cycle
            end else if (placing) begin
                placing    <= 1'b0;
                place_done <= 1'b1;
                if (d <= 0) begin             // no frequency moved with vt
                    sat <= 1'b1;
                end else if (step) begin
                    code <= code + 5'd1;
                    sat  <= 1'b0;
                    fsel <= level(e1, d);
                end else begin
                    sat  <= (eta > lim);
                    fsel <= level(et, d);
                end
            end
        end
    end
endmodule
