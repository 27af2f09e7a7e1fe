// seq: the sequencer: start, band search, trim, PLACE, acquire, lock, standby and recovery.
//
// States (STATUS[6:4]): OFF 0, START 1, BAND 2, TRIM 3, PLACE 4, ACQUIRE 5, LOCKED 6,
// STANDBY 7; every encoding is a state, and an unknown one returns to OFF.  `ph` is the
// step inside a state.  Every pin is a flop, so none glitches.  A count window (START,
// BAND, TRIM, PLACE's check) is: a guard, one cycle with the divider preset (div_arm low)
// in which freqcnt stores its base, the divider released in step with refck, W cycles,
// and the close, so that a locked window counts W and a count errs one way only (R2, N5).
//
// START   en, ring on at code 16 (or the override), vt forced to vmid; START_WAIT cycles,
//         then windows of W_START (counts, both fb edges: W_START/2 cycles) until two
//         counts agree within one (N3); START_MAX windows
//         without that are a failed try, and START counts again.
// BAND    ring running, divider disarmed, then ratio and override applied (s0/s1 move
//         only while disarmed) through bandsearch's init, which also takes the override
//         code before any count is read (D8); five trials of W_SRCH at vmid
//         (bandsearch), or the override code.
//         The first trial (code 16, vmid) is START's last count when W_START = W_SRCH and
//         the ratio did not change since: the same measurement, not made twice.
// TRIM    vt forced to vlo, GUARD cycles, a window of W_TRIM; the same at vhi (N4).
// PLACE   gaintrim divides, bandsearch places the target and may step one band; a target
//         outside the window is a failed try; vt forced to the level nearest the target for
//         GUARD_PL cycles while the division ends.
// ACQUIRE as a standby exit: ring stopped and divider preset, divider armed, then the ring
//         restarted at a reference edge together with the release of force, pfd_rst, hold
//         and the pump, so that the first fb edge meets the next reference edge within the
//         restart error; lockdet qualifies lock; watchdog WD_ACQ.
// LOCKED  out_en high; a lock drop sets lol and starts watchdog WD_LOCK.
//         A watchdog, a saturated PLACE or a trim that moved nothing is a failed try:
//         back to BAND, and after TRIES tries `fail` (R9).
// STANDBY entry (standby, disable, fail or a lost reference): out_en low; after OUT_WAIT
//         cycles pump off, pfd_rst and hold together, launched from the falling refck
//         edge (elaqon_ctrl) so that no comparison is cut; the next cycle ring off and
//         divider disarmed.  Codes and the held charge stay.  Exit with valid codes: divider armed
//         while the ring is stopped, then ring on at a reference edge with pfd_rst, pump
//         and hold released together, then ACQUIRE (R5), where out_en opens after OUT_RUN
//         cycles of near and vtok and closes if that run breaks before lock, while lock
//         keeps its whole qualification (D6).  Without valid codes (standby
//         during START to PLACE, or a ratio or override write) exit goes to START (R9).
// A lost reference (refmon) is handled through the same entry, then refmon is cleared
// with the ring stopped, and the exit path resumes the loop (R10).
// cal     the bias's coarse-filter short (cells/bias.sp): high from reset and in OFF (so
//         every disable re-arms it, whatever its length), through START, BAND, TRIM and
//         PLACE, and low from ACQUIRE on.  A search restarted without a disable (a ratio
//         or override write, a failed try, a standby exit without valid codes) leaves it
//         as it is, low after the first PLACE: the ring's bias does not depend on the ratio,
//         band or codes, so its filtered gates are settled since that enable, and closing
//         the short again would step them by the gate leakage's I R across the filter and
//         put that step on the loop when it reopens.  Standby never closes it (a restart
//         short was built and removed for that step: doc/notes/bias-second-cut.md).
module seq #(
    parameter int CW        = 12,
    parameter int W_START   = 112,
    parameter int W_SRCH    = 112,
    parameter int W_TRIM    = 448,
    parameter int GUARD     = 80,         // force settling before a trim count, >= 5 tau_force
    parameter int GUARD_PL  = 32,         // force settling at the acquire level
    parameter int START_WAIT = 16,        // the bias's fast start (~30 ns) before counting
    parameter int START_MAX = 16,
    parameter int WD_ACQ    = 1024,
    parameter int WD_LOCK   = 1024,
    parameter int TRIES     = 3,
    parameter int OUT_WAIT  = 2,          // cycles for the output gate to close on ring edges
    parameter int REL_LAT   = 0           // refck edges from div_arm high to the release
) (
    input  logic          refck,
    input  logic          rst_n,
    // registers
    input  logic          enable,
    input  logic          standby,
    input  logic [1:0]    ratio_sh,
    input  logic          ovr_en_sh,
    input  logic [4:0]    ovr_code_sh,
    // freqcnt
    input  logic [CW-1:0] fc_count,
    output logic          fc_open,
    output logic          fc_close,
    // bandsearch
    input  logic [4:0]    bs_code,
    input  logic          bs_sar_done,
    input  logic          bs_place_done,
    input  logic          bs_sat,
    input  logic [1:0]    bs_fsel,
    output logic          bs_init,
    output logic          bs_trial_done,
    output logic          bs_place_go,
    // gaintrim
    input  logic          gt_ready,
    input  logic          gt_bad,
    input  logic [5:0]    gt_gain,
    output logic          gt_ld_lo,
    output logic          gt_ld_hi,
    output logic          gt_go,
    // lockdet and refmon
    input  logic          ld_lock,
    input  logic          ld_drop,
    input  logic          ld_run,         // a run of near and vtok, unlocked (OUT_RUN)
    output logic          ld_en,
    input  logic          lost_r,         // refmon's lost, synchronised into refck
    output logic          mon_en,
    output logic          mon_clr,
    // status
    output logic [2:0]    state,
    output logic          codes_valid,
    output logic          fail,
    output logic          sat,
    output logic          lol_set,
    output logic          lol_clr,
    // pins
    output logic          en,
    output logic [4:0]    band,
    output logic [5:0]    gain,
    output logic [1:0]    ratio,
    output logic          div_arm,
    output logic          ring_en,
    output logic          cal,
    output logic          pump_en,
    output logic          pfd_rst,
    output logic          hold,
    output logic          force_vt,
    output logic [1:0]    fsel,
    output logic          out_en
);
    localparam logic [2:0] S_OFF = 3'd0, S_START = 3'd1, S_BAND = 3'd2, S_TRIM = 3'd3,
                           S_PLACE = 3'd4, S_ACQ = 3'd5, S_LOCKED = 3'd6, S_STBY = 3'd7;

    // steps: the count window (shared), then each state's own
    localparam logic [3:0] P_GUARD = 4'd0,   // settle, then the preset cycle
                           P_PRE   = 4'd1,   // divider preset, base stored
                           P_RUN   = 4'd2,   // divider released, W cycles
                           P_CLOSE = 4'd3,   // count stored
                           P_EVAL  = 4'd4,   // count valid: act on it
                           P_A     = 4'd5,   // state-specific steps
                           P_B     = 4'd6,
                           P_C     = 4'd7,
                           P_D     = 4'd8,
                           P_E     = 4'd9;
    // STANDBY steps
    localparam logic [3:0] E_OUT   = 4'd0,   // out_en low, OUT_WAIT cycles
                           E_HOLD  = 4'd1,   // pump off, pfd_rst and hold together
                           E_RING  = 4'd2,   // ring off, divider disarmed
                           E_IDLE  = 4'd3,
                           E_CLR   = 4'd4,   // clearing refmon, ring stopped
                           E_ARM   = 4'd5,   // exit: divider armed, ring still stopped
                           E_WAIT  = 4'd6;   // the pump's pins change at the falling edge

    localparam int CYW = 12;                  // cycle counter: windows, guards, watchdogs

    logic [3:0]     ph;
    logic [CYW-1:0] cyc;
    logic [CYW-1:0] lim;                      // guard length, then window length
    logic [9:0]     wlen;
    logic [1:0]     tries;
    logic [4:0]     nst;                      // START windows so far
    logic [CW-1:0]  c_prev;                   // the previous START count
    logic           trim_hi;                  // the trim's second level
    logic           cv;                       // codes valid (before a pending write)
    logic           refloss;                  // the entry was for a lost reference
    logic           reuse;                    // START's last count is the search's first trial
    logic [1:0]     ratio_act;                // what the pins carry
    logic           ovr_act;
    logic [4:0]     ovr_code_act;
    logic           cfg_pend;
    logic           early;                    // this ACQUIRE is an exit on valid codes (D6)

    assign cfg_pend    = (ratio_sh != ratio_act) || (ovr_en_sh != ovr_act) ||
                         (ovr_en_sh && ovr_code_sh != ovr_code_act);
    assign codes_valid = cv && !cfg_pend;
    assign ratio       = ratio_act;

    logic in_run;                              // START to LOCKED
    logic go_entry;                            // leave for STANDBY's entry now
    assign in_run   = (state != S_OFF) && (state != S_STBY);
    assign go_entry = in_run && (!enable || standby || lost_r);

    // START's agreement (N3): two consecutive counts within one.  Windows of 56 cycles
    // that count both edges (112 at the locked rate, 59 cycles apart) bound the ring's
    // rise to 1 + (2 - 4/N) counts in 112 over 118 ns, where two single-edge windows of
    // 64 cycles bounded it to 2 counts in 64 over 134 ns: no looser
    logic [CW-1:0] cdiff;
    assign cdiff = (fc_count >= c_prev) ? fc_count - c_prev : c_prev - fc_count;

    // a count window that counts w (both fb edges: w/2 reference cycles, P2) after a
    // guard of g cycles (g = 0: preset at once)
    task automatic window(input logic [9:0] w, input logic [CYW-1:0] g);
        wlen <= w >> 1;
        cyc  <= '0;
        if (g == '0) begin
            div_arm <= 1'b0;
            fc_open <= 1'b1;
            ph      <= P_PRE;
        end else begin
            lim <= g;
            ph  <= P_GUARD;
        end
    endtask

    // the first steps of BAND: loop opened, divider disarmed, force at vmid, the ring
    // running (every path into BAND: a write taken while ACQUIRE has the ring stopped
    // must not leave it stopped, D8)
    task automatic to_band();
        state    <= S_BAND;
        ring_en  <= 1'b1;
        ph       <= P_A;
        cyc      <= '0;
        cv       <= 1'b0;
        ld_en    <= 1'b0;
        pump_en  <= 1'b0;
        pfd_rst  <= 1'b1;
        hold     <= 1'b0;
        force_vt <= 1'b1;
        fsel     <= 2'd1;
        div_arm  <= 1'b0;
        mon_en   <= 1'b0;
    endtask

    // a failed try: another search, or `fail` after TRIES
    task automatic failed_try();
        if (tries == 2'(TRIES - 1)) begin
            fail  <= 1'b1;
            state <= S_STBY;
            ph    <= E_OUT;
            cyc   <= '0;
            out_en <= 1'b0;
            ld_en <= 1'b0;
        end else begin
            tries <= tries + 1'b1;
            if (out_en) begin                  // close the output first
                out_en <= 1'b0;
                ld_en  <= 1'b0;
                state  <= S_BAND;
                ph     <= P_E;
                cyc    <= '0;
                cv     <= 1'b0;
            end else begin
                to_band();
            end
        end
    endtask

    always_ff @(posedge refck or negedge rst_n) begin
        if (!rst_n) begin
            state         <= S_OFF;
            ph            <= '0;
            cyc           <= '0;
            lim           <= '0;
            wlen          <= '0;
            tries         <= '0;
            nst           <= '0;
            c_prev        <= '0;
            trim_hi       <= 1'b0;
            cv            <= 1'b0;
            refloss       <= 1'b0;
            reuse         <= 1'b0;
            early         <= 1'b0;
            ratio_act     <= 2'b10;
            ovr_act       <= 1'b0;
            ovr_code_act  <= 5'd16;
            fc_open       <= 1'b0;
            fc_close      <= 1'b0;
            bs_init       <= 1'b0;
            bs_trial_done <= 1'b0;
            bs_place_go   <= 1'b0;
            gt_ld_lo      <= 1'b0;
            gt_ld_hi      <= 1'b0;
            gt_go         <= 1'b0;
            ld_en         <= 1'b0;
            mon_en        <= 1'b0;
            mon_clr       <= 1'b0;
            fail          <= 1'b0;
            sat           <= 1'b0;
            lol_set       <= 1'b0;
            lol_clr       <= 1'b0;
            en            <= 1'b0;
            band          <= 5'd16;
            gain          <= 6'd32;
            div_arm       <= 1'b0;
            ring_en       <= 1'b0;
            cal           <= 1'b1;
            pump_en       <= 1'b0;
            pfd_rst       <= 1'b1;
            hold          <= 1'b0;
            force_vt      <= 1'b0;
            fsel          <= 2'd1;
            out_en        <= 1'b0;
        end else begin
            // one-cycle pulses
            fc_open       <= 1'b0;
            fc_close      <= 1'b0;
            bs_init       <= 1'b0;
            bs_trial_done <= 1'b0;
            bs_place_go   <= 1'b0;
            gt_ld_lo      <= 1'b0;
            gt_ld_hi      <= 1'b0;
            gt_go         <= 1'b0;
            lol_set       <= 1'b0;
            lol_clr       <= 1'b0;

            if (go_entry) begin
                // standby, disable or a lost reference: the orderly entry (R5, R10)
                state   <= S_STBY;
                ph      <= E_OUT;
                cyc     <= '0;
                out_en  <= 1'b0;
                ld_en   <= 1'b0;
                if (lost_r) begin
                    refloss <= 1'b1;
                    if (mon_en) lol_set <= 1'b1;
                end
            end else if (in_run && cfg_pend && state != S_START &&
                         !(state == S_BAND && (ph == P_A || ph == P_E))) begin
                // a ratio or override write: a fresh search with the new values (R9)
                tries <= '0;
                if (out_en) begin
                    out_en <= 1'b0;
                    ld_en  <= 1'b0;
                    state  <= S_BAND;
                    ph     <= P_E;
                    cyc    <= '0;
                    cv     <= 1'b0;
                end else begin
                    to_band();
                end
            end else begin
                // ---- the count window's steps, shared ----------------------------------
                if (in_run && ph == P_GUARD && state != S_ACQ && state != S_LOCKED) begin
                    if (cyc >= lim - 1'b1) begin
                        cyc     <= '0;
                        div_arm <= 1'b0;
                        fc_open <= 1'b1;
                        ph      <= P_PRE;
                    end else begin
                        cyc <= cyc + 1'b1;
                    end
                end else if (in_run && ph == P_PRE && state != S_ACQ && state != S_LOCKED) begin
                    div_arm <= 1'b1;
                    cyc     <= '0;
                    ph      <= P_RUN;
                end else if (in_run && ph == P_RUN && state != S_ACQ && state != S_LOCKED) begin
                    if (cyc == CYW'(wlen) + CYW'(REL_LAT) - 1'b1) begin
                        fc_close <= 1'b1;
                        ph       <= P_CLOSE;
                    end
                    cyc <= cyc + 1'b1;
                end else if (in_run && ph == P_CLOSE && state != S_ACQ && state != S_LOCKED) begin
                    ph <= P_EVAL;
                end else begin
                case (state)
                    S_OFF: begin
                        en      <= 1'b0;
                        cal     <= 1'b1;          // disabled: re-armed for the next enable
                        ring_en <= 1'b0;
                        div_arm <= 1'b0;
                        pump_en <= 1'b0;
                        pfd_rst <= 1'b1;
                        hold    <= 1'b0;
                        force_vt <= 1'b0;
                        fsel    <= 2'd1;
                        out_en  <= 1'b0;
                        ld_en   <= 1'b0;
                        mon_en  <= 1'b0;
                        mon_clr <= 1'b0;
                        cv      <= 1'b0;
                        refloss <= 1'b0;
                        if (!enable) fail <= 1'b0;
                        if (enable && !fail && !div_arm) begin
                            lol_clr      <= 1'b1;
                            tries        <= '0;
                            sat          <= 1'b0;
                            ratio_act    <= ratio_sh;     // divider disarmed since OFF
                            ovr_act      <= ovr_en_sh;
                            ovr_code_act <= ovr_code_sh;
                            en           <= 1'b1;
                            state        <= S_START;
                            ph           <= P_A;
                        end
                    end

                    S_START: begin
                        if (ph == P_A) begin              // ring on, vt at vmid
                            en      <= 1'b1;
                            ring_en <= 1'b1;
                            force_vt <= 1'b1;
                            fsel    <= 2'd1;
                            hold    <= 1'b0;
                            pump_en <= 1'b0;
                            pfd_rst <= 1'b1;
                            band    <= ovr_act ? ovr_code_act : 5'd16;
                            nst     <= '0;
                            window(10'(W_START), CYW'(START_WAIT));
                        end else begin                    // P_EVAL
                            if (nst != '0 && cdiff <= CW'(1) && fc_count != '0) begin
                                to_band();
                                reuse <= (W_START == W_SRCH) && !ovr_act;
                            end else if (nst == 5'(START_MAX - 1)) begin
                                if (tries == 2'(TRIES - 1)) begin
                                    failed_try();         // fail, through the entry
                                end else begin            // the ring did not settle: again
                                    tries <= tries + 1'b1;
                                    nst   <= '0;
                                    window(10'(W_START), '0);
                                end
                            end else begin
                                c_prev <= fc_count;
                                nst    <= nst + 1'b1;
                                window(10'(W_START), '0);
                            end
                        end
                    end

                    S_BAND: begin
                        case (ph)
                            P_E: begin                    // output closing, then BAND
                                if (cyc == CYW'(OUT_WAIT - 1)) to_band();
                                else cyc <= cyc + 1'b1;
                            end
                            P_A: begin                    // disarmed a cycle: apply the shadows
                                ratio_act    <= ratio_sh;
                                ovr_act      <= ovr_en_sh;
                                ovr_code_act <= ovr_code_sh;
                                bs_init      <= 1'b1;
                                band         <= ovr_en_sh ? ovr_code_sh : 5'd16;
                                reuse        <= 1'b0;
                                if (ovr_en_sh) begin
                                    // bandsearch takes the init (and the override code)
                                    // at the next edge: P_C reads its code after that
                                    ph <= P_B;
                                end else if (reuse && ratio_sh == ratio_act && !ovr_en_sh) begin
                                    // START's last window was this trial: band 16, vmid, W_SRCH
                                    ph <= P_D;
                                end else begin
                                    window(10'(W_SRCH), '0);
                                end
                            end
                            P_D: begin                    // bandsearch has taken the init
                                bs_trial_done <= 1'b1;
                                ph            <= P_B;
                            end
                            P_EVAL: begin
                                bs_trial_done <= 1'b1;
                                ph            <= P_B;
                            end
                            P_B: begin                    // bandsearch takes the trial or the init
                                ph <= P_C;
                            end
                            default: begin                // P_C: next trial, or the trim
                                if (bs_sar_done) begin
                                    state   <= S_TRIM;
                                    band    <= bs_code;
                                    fsel    <= 2'd0;      // vlo
                                    force_vt <= 1'b1;
                                    trim_hi <= 1'b0;
                                    window(10'(W_TRIM), CYW'(GUARD));
                                end else begin
                                    band <= bs_code;
                                    window(10'(W_SRCH), '0);
                                end
                            end
                        endcase
                    end

                    S_TRIM: begin
                        if (ph == P_EVAL) begin
                            if (!trim_hi) begin
                                gt_ld_lo <= 1'b1;
                                fsel     <= 2'd2;         // vhi
                                trim_hi  <= 1'b1;
                                window(10'(W_TRIM), CYW'(GUARD));
                            end else begin
                                gt_ld_hi <= 1'b1;
                                ph       <= P_A;
                            end
                        end else begin                    // P_A: counts loaded
                            gt_go       <= 1'b1;
                            bs_place_go <= 1'b1;
                            state       <= S_PLACE;
                            ph          <= P_B;
                            cyc         <= '0;
                        end
                    end

                    S_PLACE: begin
                        case (ph)
                            P_B: begin                    // bandsearch and gaintrim start
                                ph <= P_C;
                            end
                            P_C: begin                    // PLACE decides
                                if (bs_place_done) begin
                                    if (bs_sat) begin
                                        sat <= 1'b1;
                                        failed_try();
                                    end else begin       // settle while gaintrim divides
                                        band <= bs_code;
                                        fsel <= bs_fsel;
                                        cyc  <= '0;
                                        ph   <= P_D;
                                    end
                                end
                            end
                            default: begin                // P_D: settle at the acquire level
                                if (cyc >= CYW'(GUARD_PL - 1) && gt_ready && gt_bad) begin
                                    sat <= 1'b1;
                                    failed_try();
                                end else if (cyc >= CYW'(GUARD_PL - 1) && gt_ready) begin
                                    gain    <= gt_gain;
                                    cv      <= 1'b1;
                                    cal     <= 1'b0;      // the end of PLACE: the short opens
                                    ring_en <= 1'b0;      // stopped, as for a standby exit
                                    early   <= 1'b0;      // a cold start: out_en after lock
                                    div_arm <= 1'b0;
                                    state   <= S_ACQ;
                                    ph      <= P_A;
                                end else begin
                                    cyc <= cyc + 1'b1;
                                end
                            end
                        endcase
                    end

                    S_ACQ: begin
                        if (ph == P_A) begin              // armed while the ring is stopped
                            div_arm <= 1'b1;
                            ph      <= P_C;
                        end else if (ph == P_C) begin     // ring on at this edge, all released
                            ring_en <= 1'b1;
                            force_vt <= 1'b0;
                            pump_en <= 1'b1;
                            pfd_rst <= 1'b0;
                            hold    <= 1'b0;
                            ld_en   <= 1'b1;
                            mon_en  <= 1'b1;
                            cyc     <= '0;
                            ph      <= P_B;
                        end else if (ld_lock) begin
                            state  <= S_LOCKED;
                            out_en <= 1'b1;
                            tries  <= '0;
                            cyc    <= '0;
                        end else if (cyc == CYW'(WD_ACQ - 1)) begin
                            lol_set <= 1'b1;
                            failed_try();
                        end else begin
                            cyc <= cyc + 1'b1;
                            // an exit on valid codes: the lane's clock after a short run
                            // of near and vtok, closed again (through the output gate's
                            // retiming) when the run breaks before lock (D6)
                            if (early) out_en <= ld_run;
                        end
                    end

                    S_LOCKED: begin
                        if (ld_drop) lol_set <= 1'b1;     // an unplanned loss
                        if (ld_lock) begin
                            cyc <= '0;
                        end else if (cyc == CYW'(WD_LOCK - 1)) begin
                            lol_set <= 1'b1;
                            failed_try();
                        end else begin
                            cyc <= cyc + 1'b1;
                        end
                    end

                    S_STBY: begin
                        case (ph)
                            E_OUT: begin
                                if (cyc == CYW'(OUT_WAIT - 1)) ph <= E_HOLD;
                                else cyc <= cyc + 1'b1;
                            end
                            E_HOLD: begin
                                pump_en <= 1'b0;
                                pfd_rst <= 1'b1;
                                hold    <= 1'b1;
                                force_vt <= 1'b0;
                                ph      <= E_WAIT;
                            end
                            E_WAIT: begin                 // pump_en, pfd_rst, hold change at
                                ph      <= E_RING;        // this period's falling edge
                            end
                            E_RING: begin
                                ring_en <= 1'b0;
                                div_arm <= 1'b0;
                                mon_en  <= 1'b0;
                                ph      <= E_IDLE;
                            end
                            E_IDLE: begin
                                if (lost_r || refloss) begin
                                    refloss <= 1'b1;
                                    mon_clr <= 1'b1;
                                    ph      <= E_CLR;
                                end else if (fail || !enable) begin
                                    state <= S_OFF;
                                    ph    <= '0;
                                end else if (!standby) begin
                                    if (codes_valid) begin
                                        div_arm <= 1'b1;  // armed while the ring is stopped
                                        ph      <= E_ARM;
                                    end else begin
                                        state <= S_START;
                                        ph    <= P_A;
                                    end
                                end
                            end
                            E_CLR: begin                  // refmon cleared, ring stopped
                                if (!lost_r && mon_clr) begin
                                    mon_clr <= 1'b0;
                                    refloss <= 1'b0;
                                    ph      <= E_IDLE;
                                end
                            end
                            E_ARM: begin                  // ring on at this reference edge
                                cal     <= 1'b0;          // open already (valid codes)
                                ring_en <= 1'b1;
                                pfd_rst <= 1'b0;
                                pump_en <= 1'b1;
                                hold    <= 1'b0;
                                ld_en   <= 1'b1;
                                mon_en  <= 1'b1;
                                early   <= 1'b1;
                                cyc     <= '0;
                                state   <= S_ACQ;
                                ph      <= P_B;
                            end
                            default: ph <= E_IDLE;
                        endcase
                    end

                    default: state <= S_OFF;
                endcase
                end
            end
        end
    end
endmodule
