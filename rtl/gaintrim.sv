// gaintrim: the trim's two counts and their arithmetic: the pump code and the target's place.
//
// The sequencer forces vt to vlo and to vhi, waits at least five force time constants
// at each, and counts a window of W_TRIM reference cycles at each level (N4); it loads
// the counts here.  Their difference D = count_hi - count_lo is the oscillator gain over
// (vhi - vlo) in counts, Kv (vhi - vlo) W_TRIM Tref / N, so the pump code
//     gain = round(G0 / D), clamped to 1..63 (clamping flagged as gain_sat)
// (a 6-bit code, 0.5 uA of pump current a code) makes Icp Kv / N, and so the loop
// bandwidth, free of Kv, N and resistor spread (R2).
// The same counts place the target W_TRIM in the fine window (N5, PLACE):
//     frac = (W_TRIM - count_lo) / D,   vt_target = vlo + frac (vhi - vlo),
// kept as a fraction with FB bits (no volts in the logic) and a sign.  Both quotients come
// from one restoring divider, a bit a cycle.
module gaintrim #(
    parameter int CW     = 12,
    parameter int W_TRIM = 448,
    parameter int G0     = 2695,          // gain code x count difference (elaqon_ctrl.sv sets it)
    parameter int FB     = 8              // fraction bits of frac
) (
    input  logic          refck,
    input  logic          rst_n,
    input  logic          ld_lo,          // count is the window at vlo
    input  logic          ld_hi,          // count is the window at vhi
    input  logic [CW-1:0] count,
    input  logic          go,             // both counts loaded: compute
    output logic          ready,          // results valid (until the next go)
    output logic [CW-1:0] count_lo,
    output logic [CW-1:0] count_hi,
    output logic [CW-1:0] dcount,         // count_hi - count_lo
    output logic          bad,            // count_hi <= count_lo: vt moved no frequency
    output logic [5:0]    gain,
    output logic          gain_sat,
    output logic [FB+1:0] frac,           // |W_TRIM - count_lo| / D, FB fraction bits, clamped
    output logic          frac_neg        // the target lies below vlo
);
    localparam int NW = CW + FB + 2;      // numerator bits
    localparam int DW = CW + 2;           // divisor bits
    localparam int IW = $clog2(NW + 1);

    typedef enum logic [1:0] {IDLE, DIV_GAIN, DIV_FRAC} phase_t;
    phase_t        ph;
    logic [NW-1:0] num;                   // numerator, shifted out a bit a cycle
    logic [NW-2:0] quo;                   // the quotient's first NW-1 bits
    logic [DW-1:0] rem;                   // below den after every step
    logic [DW-1:0] den;
    logic [IW-1:0] it;

    logic [DW:0]   rem_sh;                // remainder with the next numerator bit
    logic [DW:0]   rem_sub;
    logic          qbit;                  // the divisor fits: quotient bit 1
    logic [NW-1:0] quo_next;
    assign rem_sh   = {rem, num[NW-1]};
    assign rem_sub  = rem_sh - {1'b0, den};
    assign qbit     = !rem_sub[DW];
    assign quo_next = {quo, qbit};

    logic [CW:0]   below;                 // W_TRIM - count_lo, signed
    logic [CW-1:0] below_abs;
    assign below     = (CW+1)'(W_TRIM) - {1'b0, count_lo};
    assign below_abs = below[CW] ? CW'(-below) : below[CW-1:0];

    always_ff @(posedge refck or negedge rst_n) begin
        if (!rst_n) begin
            count_lo <= '0;
            count_hi <= '0;
            dcount   <= '0;
            bad      <= 1'b0;
            gain     <= 6'd32;
            gain_sat <= 1'b0;
            frac     <= '0;
            frac_neg <= 1'b0;
            ready    <= 1'b0;
            ph       <= IDLE;
            num      <= '0;
            quo      <= '0;
            rem      <= '0;
            den      <= '0;
            it       <= '0;
        end else begin
            if (ld_lo) count_lo <= count;
            if (ld_hi) count_hi <= count;
            case (ph)
                IDLE: begin
                    if (go) begin
                        dcount <= count_hi - count_lo;
                        if (count_hi <= count_lo) begin
                            bad   <= 1'b1;
                            ready <= 1'b1;
                        end else begin
                            bad   <= 1'b0;
                            ready <= 1'b0;
                            // round(G0 / D) = floor((2 G0 + D) / (2 D))
                            num <= NW'(2 * G0) + NW'(count_hi - count_lo);
                            den <= DW'({count_hi - count_lo, 1'b0});
                            rem <= '0;
                            quo <= '0;
                            it  <= '0;
                            ph  <= DIV_GAIN;
                        end
                    end
                end
                default: begin                // DIV_GAIN, DIV_FRAC: one quotient bit a cycle
                    num <= num << 1;
                    rem <= qbit ? rem_sub[DW-1:0] : rem_sh[DW-1:0];
                    quo <= quo_next[NW-2:0];
                    if (it != IW'(NW - 1)) begin
                        it <= it + 1'b1;
                    end else if (ph == DIV_GAIN) begin
                        gain     <= (quo_next > NW'(63)) ? 6'd63 :
                                    (quo_next == '0)     ? 6'd1  : quo_next[5:0];
                        gain_sat <= (quo_next > NW'(63)) || (quo_next == '0);
                        num      <= NW'({below_abs, {FB{1'b0}}});
                        den      <= DW'(dcount);
                        rem      <= '0;
                        quo      <= '0;
                        it       <= '0;
                        ph       <= DIV_FRAC;
                    end else begin
                        frac     <= (quo_next > NW'({(FB+2){1'b1}})) ? {(FB+2){1'b1}}
                                                                     : quo_next[FB+1:0];
                        frac_neg <= below[CW];
                        ready    <= 1'b1;
                        ph       <= IDLE;
                    end
                end
            endcase
        end
    end
endmodule
