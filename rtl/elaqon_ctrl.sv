// elaqon_ctrl: Elaqon's control logic, the top: registers, sequencer, counters, lock and refmon.
//
// Pins are those of cells/elaqon_pll.sp: out en band gain ratio div_arm ring_en cal
// pump_en pfd_rst hold force fsel out_en, in refck fb near vtok (force is a keyword of the language,
// so its port is force_vt); with the register port and the
// flags lock, lol and fail.  Clocked by refck; freqcnt's counter and refmon run on fb.
// rst_n is asynchronous, active low, and released in step with each clock by two flops.
// refmon's `lost` reaches hold, the pump, pfd_rst, out_en, lock and lol through gates
// here, so it acts while refck is stopped (R10); the sequencer's pins are all flops, and
// pump_en, pfd_rst and hold pass one more flop on the falling refck edge.
module elaqon_ctrl #(
    parameter int CW        = 12,         // fb counter width
    // count windows (START, search, trim) are given as the count a locked window makes;
    // freqcnt counts both fb edges, so each lasts W/2 reference cycles (P2).  fb's pulse is
    // two ring cycles wide (duty 2/N), so a both-edge count errs over 2 - 4/N counts, not
    // 1: the windows count 1.75 times the single-edge counts of 64 and 256 they replace,
    // in 0.875 of their time, so that a count's error is no larger a share (doc/logic.md)
    parameter int W_START   = 112,        // START window, 56 cycles (N3)
    parameter int W_SRCH    = 112,        // search window, 56 cycles
    parameter int W_TRIM    = 448,        // trim window, 224 cycles: also the PLACE target (N5)
    parameter int W_LOCK    = 256,        // lock window, cycles: a locked one counts 2 W_LOCK
    parameter int NEAR_PRE  = 128,        // cycles of near before the lock window (R8)
    parameter int OUT_RUN   = 32,         // exit: out_en after this run of near and vtok (D6)
    parameter int GUARD     = 80,         // trim settling at each level: >= 5 tau_force, 1 mV (N4)
    parameter int GUARD_PL  = 32,         // settling at the level nearest the target
    parameter int G0        = 2695,       // trim constant: gain = round(G0 / D), clamped to 1..63;
                                          // 2695 = 1540 x 448/256: D grows with W_TRIM, the code does
                                          // not. The pump's LSB is now 0.5 uA, and 1540 = 2 x 770 kept the
                                          // trimmed loops where 770 put them with a 1.0 uA LSB: centred
                                          // with the fine pair so that the worst bias seeds stay inside
                                          // 15-30 MHz (doc/notes/bias-fine-pair.md; 830 with the
                                          // transconductor, 912 with the first-cut bias, both at 1.0 uA)
    parameter int PLACE_M   = 0,          // PLACE window margin, eighths of D
    parameter int START_WAIT = 16,        // bias fast start before START counts
    parameter int START_MAX = 18,         // START windows before a failed try (~1,060 cycles)
    parameter int WD_ACQ    = 1024,       // acquire watchdog, cycles
    parameter int WD_LOCK   = 1024,       // lock-loss watchdog, cycles
    parameter int TRIES     = 3,
    parameter int OUT_WAIT  = 2,
    parameter int REL_LAT   = 0,
    parameter int MISS_LOOP = 2,
    parameter int MISS_CAL  = 8
) (
    input  logic       rst_n,
    input  logic       refck,
    input  logic       fb,
    /* verilator lint_off SYMRSVDWORD */  // `near` is the pin's name in cells/elaqon_pll.sp
    input  logic       near,
    /* verilator lint_on SYMRSVDWORD */
    input  logic       vtok,
    input  logic       we,
    input  logic [1:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,
    output logic       en,
    output logic [4:0] band,
    output logic [5:0] gain,
    output logic [1:0] ratio,
    output logic       div_arm,
    output logic       ring_en,
    output logic       cal,                // the bias's coarse-filter short (seq.sv)
    output logic       pump_en,
    output logic       pfd_rst,
    output logic       hold,
    output logic       force_vt,
    output logic [1:0] fsel,
    output logic       out_en,
    output logic       lock,
    output logic       lol,
    output logic       fail
);
    // ---- resets, released in step with each clock -----------------------------------
    logic [1:0] rr, rf, rm;
    logic       rst_r_n, rst_f_n, rst_m_n;
    logic       mon_clr;
    logic       rst_m_in;

    always_ff @(posedge refck or negedge rst_n) begin
        if (!rst_n) rr <= '0;
        else        rr <= {rr[0], 1'b1};
    end
    assign rst_r_n = rr[1];

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) rf <= '0;
        else        rf <= {rf[0], 1'b1};
    end
    assign rst_f_n = rf[1];

    // refmon's reset also takes the sequencer's clear (a flop, given with the ring stopped)
    assign rst_m_in = rst_n & ~mon_clr;
    always_ff @(posedge fb or negedge rst_m_in) begin
        if (!rst_m_in) rm <= '0;
        else           rm <= {rm[0], 1'b1};
    end
    assign rst_m_n = rm[1];

    // ---- blocks ---------------------------------------------------------------------
    logic [CW-1:0] fc_now, fc_count;
    logic          fc_open, fc_close;
    logic [4:0]    bs_code;
    logic          bs_sar_done, bs_place_done, bs_sat;
    logic [1:0]    bs_fsel;
    logic          bs_init, bs_trial_done, bs_place_go;
    logic          gt_ready, gt_bad, gt_gain_sat, gt_frac_neg;
    logic [5:0]    gt_gain;
    logic [CW-1:0] gt_lo, gt_hi, gt_d;
    logic [9:0]    gt_frac;
    logic          gt_ld_lo, gt_ld_hi, gt_go;
    logic          ld_en, ld_lock, ld_drop, ld_run;
    logic          mon_en, lost;
    logic [1:0]    ls;
    logic          lost_r;
    logic [2:0]    state;
    logic          codes_valid, s_fail, s_sat, lol_set, lol_clr, lol_reg;
    logic          enable, standby, ovr_en;
    logic [1:0]    ratio_sh;
    logic [4:0]    ovr_code;
    logic          s_pump_en, s_pfd_rst, s_hold, s_out_en;
    logic [7:0]    frac8, dcount8;

    freqcnt #(.CW(CW)) u_freqcnt (
        .refck(refck), .rst_n(rst_r_n), .fb(fb), .fb_rst_n(rst_f_n),
        .open(fc_open), .close(fc_close), .now(fc_now), .count(fc_count));

    bandsearch #(.CW(CW), .W_SRCH(W_SRCH), .W_TRIM(W_TRIM), .PLACE_M(PLACE_M)) u_bandsearch (
        .refck(refck), .rst_n(rst_r_n), .init(bs_init), .ovr_en(ovr_en), .ovr_code(ovr_code),
        .trial_done(bs_trial_done), .count(fc_count), .code(bs_code), .sar_done(bs_sar_done),
        .place_go(bs_place_go), .lo(gt_lo), .hi(gt_hi), .place_done(bs_place_done),
        .sat(bs_sat), .fsel(bs_fsel));

    gaintrim #(.CW(CW), .W_TRIM(W_TRIM), .G0(G0), .FB(8)) u_gaintrim (
        .refck(refck), .rst_n(rst_r_n), .ld_lo(gt_ld_lo), .ld_hi(gt_ld_hi), .count(fc_count),
        .go(gt_go), .ready(gt_ready), .count_lo(gt_lo), .count_hi(gt_hi), .dcount(gt_d),
        .bad(gt_bad), .gain(gt_gain), .gain_sat(gt_gain_sat), .frac(gt_frac),
        .frac_neg(gt_frac_neg));

    lockdet #(.CW(CW), .W_LOCK(W_LOCK), .NEAR_PRE(NEAR_PRE), .OUT_RUN(OUT_RUN)) u_lockdet (
        .refck(refck), .rst_n(rst_r_n), .en(ld_en), .near(near), .vtok(vtok), .now(fc_now),
        .lock(ld_lock), .drop(ld_drop), .run(ld_run));

    refmon #(.MISS_LOOP(MISS_LOOP), .MISS_CAL(MISS_CAL)) u_refmon (
        .refck(refck), .rst_n(rst_r_n), .fb(fb), .fb_rst_n(rst_m_n), .mon_en(mon_en),
        .lost(lost));

    // lost into the refck domain, for the sequencer
    always_ff @(posedge refck or negedge rst_r_n) begin
        if (!rst_r_n) ls <= '0;
        else          ls <= {ls[0], lost};
    end
    assign lost_r = ls[1];

    seq #(.CW(CW), .W_START(W_START), .W_SRCH(W_SRCH), .W_TRIM(W_TRIM), .GUARD(GUARD),
          .GUARD_PL(GUARD_PL), .START_WAIT(START_WAIT), .START_MAX(START_MAX), .WD_ACQ(WD_ACQ), .WD_LOCK(WD_LOCK),
          .TRIES(TRIES), .OUT_WAIT(OUT_WAIT), .REL_LAT(REL_LAT)) u_seq (
        .refck(refck), .rst_n(rst_r_n),
        .enable(enable), .standby(standby), .ratio_sh(ratio_sh), .ovr_en_sh(ovr_en),
        .ovr_code_sh(ovr_code),
        .fc_count(fc_count), .fc_open(fc_open), .fc_close(fc_close),
        .bs_code(bs_code), .bs_sar_done(bs_sar_done), .bs_place_done(bs_place_done),
        .bs_sat(bs_sat), .bs_fsel(bs_fsel), .bs_init(bs_init),
        .bs_trial_done(bs_trial_done), .bs_place_go(bs_place_go),
        .gt_ready(gt_ready), .gt_bad(gt_bad), .gt_gain(gt_gain), .gt_ld_lo(gt_ld_lo),
        .gt_ld_hi(gt_ld_hi), .gt_go(gt_go),
        .ld_lock(ld_lock), .ld_drop(ld_drop), .ld_run(ld_run), .ld_en(ld_en),
        .lost_r(lost_r), .mon_en(mon_en), .mon_clr(mon_clr),
        .state(state), .codes_valid(codes_valid), .fail(s_fail), .sat(s_sat),
        .lol_set(lol_set), .lol_clr(lol_clr),
        .en(en), .band(band), .gain(gain), .ratio(ratio), .div_arm(div_arm),
        .ring_en(ring_en), .cal(cal), .pump_en(s_pump_en), .pfd_rst(s_pfd_rst), .hold(s_hold),
        .force_vt(force_vt), .fsel(fsel), .out_en(s_out_en));

    assign frac8   = gt_frac_neg ? 8'd0 : (gt_frac[9:8] != 2'b00) ? 8'hff : gt_frac[7:0];
    assign dcount8 = (gt_d > CW'(255)) ? 8'hff : gt_d[7:0];

    regs u_regs (
        .refck(refck), .rst_n(rst_r_n), .we(we), .addr(addr), .wdata(wdata), .rdata(rdata),
        .lock(lock), .lol_set(lol_set), .lol_clr(lol_clr), .fail(s_fail),
        .codes_valid(codes_valid), .sat(s_sat), .state(state), .band(band), .gain(gain),
        .gain_sat(gt_gain_sat), .frac8(frac8), .dcount8(dcount8),
        .enable(enable), .standby(standby), .ratio(ratio_sh), .ovr_en(ovr_en),
        .ovr_code(ovr_code), .lol(lol_reg));

    // ---- the pump's pins, launched from the falling refck edge --------------------------
    // pump_en, pfd_rst and hold change half a period after the sequencer decides, away
    // from the comparison at the rising edge: a standby entry never cuts a comparison's
    // pump pulse, and an exit releases them before the first comparison (the ring
    // restarts at the rising edge, its first fb edge a period later)
    logic n_pump_en, n_pfd_rst, n_hold;
    always_ff @(negedge refck or negedge rst_r_n) begin
        if (!rst_r_n) begin
            n_pump_en <= 1'b0;
            n_pfd_rst <= 1'b1;
            n_hold    <= 1'b0;
        end else begin
            n_pump_en <= s_pump_en;
            n_pfd_rst <= s_pfd_rst;
            n_hold    <= s_hold;
        end
    end

    // ---- refmon's action, without a refck edge (R10) --------------------------------
    logic held;                               // the loop is closed and the reference is lost
    assign held    = lost & mon_en;
    assign hold    = n_hold | held;
    assign pump_en = n_pump_en & ~held;
    assign pfd_rst = n_pfd_rst | held;
    assign out_en  = s_out_en & ~lost;
    assign lock    = ld_lock & ~lost;
    assign lol     = lol_reg | held;
    assign fail    = s_fail;
endmodule
