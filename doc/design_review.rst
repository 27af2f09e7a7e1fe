Elaqon design review
====================

The project's one review file. It holds every finding of the architecture's reviews
(the requirement's design review, ``design-review.md``: the first round R1-R14, the second
round's cases 1 and 2 and N1-N5, the third round's D1-D4 and D11 and the changed plan's P1,
P3 and P5, the fourth round's S1-S11, the fifth round's T1-T4, and D5-D10, P2 and P4 of the output, exit and logic work), each with the failing case, its severity, the fix built
or the reason there is none, and the test or run that covers it. Severity: *high* breaks a
row of the specification or the loop's lock; *medium* eats a row's margin or breaks a mode
(standby, recovery, a ratio); *low* costs time or clarity only.

"Covered by" names a bench, deck or test of this repository and the run whose figures are
quoted; a finding whose covering run has not been made says so. "Runs S" are the loop
and model bench runs of the README's results table (cells with the lf's cp-node keeper,
commits fdac86f and ceda44b); "runs R" the earlier ones (cells of commit 04dbdfb), where a
figure has not been rerun since; CI reprints every figure. The third round's rows quote
the CI runs of 0ed4d36 and a87cedf (the README's results, the second-cut bias of
62769cc; their model and drift figures are the same, a87cedf's loop and osc benches
differ in their convergence aids) and the
"runs U2" (each bench and corner by ``signoff sim`` on a clone of 038cd91, the second cut
before its restart short was removed). The fourth round's rows quote the clean-clone CI run
of daa747e (the README's results; the cells of 1d61251) and, for the bias's ``cal`` input
that was built and taken out again, the clean-clone CI run of 48f8943.

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 30 29

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - Loop sized by the second-order formula: bandwidth and peaking off at the corners.
     - high
     - Sized from the full sampled third-order loop with the measured band curves at the
       five corners (``doc/notes/loop-sizing.md``): pump LSB 1.0 uA, G0 912, W 256, R1
       12.6 kohm, C1 8 pF, C2 270 fF.
     - ``model`` bench rows ``bandwidth`` and ``peaking`` at five corners and each N:
       24.4-28.1 MHz, peaking <= 0.99 dB (the README's runs T); pytest
       ``tests/test_model_linear.py`` (second-order limit against a hand-solved loop).
   * - R2
     - Trim counts off by two: two free-running windows each off by one.
     - medium
     - Each count window opens with the divider released in step with refck, so every
       count errs the same way; W 256 (``rtl/seq.sv``, ``doc/logic.md``, Gain trim).
     - ``logic`` bench cases ``trim_n4_n10``, ``trim_n4_n12``, ``trim_n4_n14`` (counts and
       code against the settled counts of each corner's band curves) and
       ``trim_code_known_answers``.
   * - R3
     - Band span ignores cspread; the oscillator deck unloaded; divider rating.
     - high
     - Bank sized from the measured spread; the osc bench judges range and overlap on
       reruns with the real bias and the real div2 and outbuf loads, and prints the
       surrogate's deviation.
     - ``osc`` bench rows ``range_low``, ``range_high``, ``band_overlap`` at five corners;
       ``benches/blocks/div2.sp``, ``div567.sp``, ``divider.sp``.
   * - R4
     - Binary search lands one side of the target; vt ends near a window edge.
     - high
     - PLACE: the trim's counts place the target; one band step only when the target will
       lie nearer the new band's centre; a saturated search is flagged (``sat``, a failed
       try).
     - ``logic`` bench cases ``band_end_fastest``, ``band_end_slowest``,
       ``out_of_range_slow``, ``out_of_range_fast``, ``place_target_n5``;
       the model bench's cold starts report the landing vt.
   * - R5
     - Standby exit with a stale PFD state, a free ring and a divider released against
       it: relock 215-280 ns.
     - high
     - ``rst`` on the pfd; divider armed and preset while the ring is stopped; ring
       restarted on a retimed reference edge; pfd_rst, pump_en and hold released together
       (``rtl/seq.sv``); the restart deck measures the first-edge error.
     - ``model`` bench row ``relock`` at five corners: 44-120 ns (runs T); ``logic`` bench
       cases ``standby_codes_charge``, ``standby_every_cycle_of_band_trim``.
   * - R6
     - Held-charge leakage of one FinFET switch (5-20 nA at ff_0p735v_125c).
     - high
     - T-switches whose midpoints a unity-gain copy of vt drives while off, and a keeper
       that holds the pump's output node at that copy while held (``cells/lf.sp``; the
       floating node had given a -1.2 fC release kick and a 38 % first-pulse excess,
       ``doc/notes/lf-cp-node-floating-while-held.md``).
     - ``model`` bench's leakage deck (``i_leak``, droop) at five corners,
       ``benches/blocks/lf.sp`` (0.32-0.68 nA, <= 1.03 mV in 10 us); the planted fault
       ``force_midpoint_undriven`` (the force path's midpoint undriven) fails ``relock``
       at ff_0p735v_125c and ss_0p665v_125c (held-node droop -97 and -42 mV in the relock
       scenario); ``hold_midpoint_undriven`` aims at ``relock`` but, with the keeper, the
       undriven midpoint stays near vt (1.08 against 1.03 mV in 10 us at ff_0p735v_125c):
       not caught, out of reach after three looks, open in ``signoff/pending``
       (``doc/notes/faults-held-charge.md``).
   * - R7
     - Counts and ``near`` change within tens of ps of the refck edge that samples them;
       out_en has ~70 ps to resolve before the gate.
     - medium
     - Counts and ``near`` captured on the falling refck edge (``rtl/freqcnt.sv``,
       ``rtl/lockdet.sv``); out_en through two ring-clocked flops, a third on the falling
       edge and a latch (``cells/outbuf.sp``, D7).
     - The synchroniser model is on in every ``logic`` bench case (an fb edge within 20 ps
       of a falling refck edge moved 21 ps either way, seeded); case
       ``sync_model_clean_lock``; the ``gate`` bench (``benches/duty.py gate``), see D7.
   * - R8
     - False lock with a stalled pump; vtok's offset past the landing margin.
     - high
     - Lock needs near, exact counts and vtok; a run of 384 cycles of near (longer than a
       1e-4 slip stays inside the widest near window, ``doc/logic.md``, Lock); vtok trips
       from the bias's one ladder.
     - ``logic`` bench row ``false_lock`` (cases ``slip_0.01``, ``slip_0.001``,
       ``slip_0.0001``, ``stalled_pump``, ``vtok_low``); the planted fault
       ``lock_without_count_or_vtok`` must fail it.
   * - R9
     - Sequencer without validity or recovery.
     - medium
     - ``codes_valid``; ratio and override as shadow registers applied through a fresh
       search; watchdogs back to BAND, three tries, then ``fail``; orderly standby never
       sets lol.
     - ``logic`` bench cases ``ratio_write_locked``, ``override_write_locked``,
       ``override_cleared``, ``ratio_write_in_<state>``,
       ``standby_every_cycle_of_band_trim``, ``divider_overrun``.
   * - R10
     - Reference loss leaves lock high and the output running on a drifting ring.
     - medium
     - ``refmon`` in the fb domain: lock cleared, lol set, filter held, output closed
       within 4 fb cycles; resume through the exit path.
     - ``logic`` bench cases ``ref_stop_1``, ``ref_stop_10``, ``ref_stop_10000`` and
       ``ref_stop_in_<state>``.
   * - R11
     - The bias bypasses the low-gain split: its noise and ripple reach the ring at the
       gain of vbn and vbp.
     - high
     - Coarse current RC-filtered and kept on in standby; fine path degenerated; the pump's
       own iref.
     - The jitter estimate by source lists the bias (``model`` bench at typical: 1.219 ps
       in all, the bias 0.582 ps, in the CI runs of 0ed4d36 and a87cedf; 3.90 / 3.78 ps with the first
       cut, ``doc/notes/noise-bias-dominates.md``); the osc bench prints the gains on vbn,
       vbp, vfn and vfp. See D1.
   * - R12
     - Duty at 7 GHz under 20 mV per device.
     - high
     - AC-coupled self-biased slicer, the gate, 2-3 stages; duty-critical devices as unit
       instances (``cells/outbuf.sp``).
     - The ``duty`` bench (``benches/duty.py duty``), 30 seeds at the bands for 5.0, 6.0
       and 7.0 GHz: min_pct / max_pct 46.57 % (seed 4, 7.0 GHz) / 52.85 % (seed 8, 5.0 GHz) at tt_0p70v_25c, 46.38 / 52.03 % (the same seeds and bands) at ss_0p665v_m40c, sigma ~1.1 % (``doc/notes/duty-gate-benches.md``); not yet run at the
       other three corners.
   * - R13
     - Mismatch in the lock path: unsplit mirrors give a static offset past the near
       window.
     - high
     - Mirrors, steering pairs and comparator inputs of >= 16 unit instances; the pump's
       units of 0.25 uA share one source resistor a group (offset gain ~7/V instead of
       ~26/V), reference diode of 20 units, replica legs of 64
       (``doc/notes/cp-mismatch-degeneration-and-release.md``). Open: the pfd + cp pair's
       worst-seed static offset, -12.9 ps at tt (seed 11), mostly the pfd's own devices
       (``doc/notes/pfd-mismatch-static-offset.md``).
     - ``benches/blocks/cp_mc.py`` (30 seeds: up/down sigma 3.97 % at tt, 3.19 % at
       ss_0p665v_125c; current sigma 3.2 % and 2.5 %); the model bench's pump deck over
       ``mc_seeds`` seeds (worst seed 6.0-8.5 % over the corners, runs T), whose pair the
       model's rows use.
   * - R14
     - Whole-deck runs too slow for CI.
     - low
     - Preset codes and vt, a stated starting phase error, folded unit instances.
     - Every deck logs its steps and seconds; CI's time in the closing note.
   * - case 1
     - A band held through temperature and supply drift needs vt outside the vtok trips.
     - high
     - First attempt failed (the ring follows its supply about 1:1); the second and third
       attempts are the bias's second cut (rows P5 and D3 below).
     - ``drift`` bench, rows ``band_drift_low`` and ``band_drift_high`` (pending; P5).
   * - case 2
     - PLACE can step into a band that cannot lock.
     - high
     - Step only when the target will lie nearer the new band's centre, never outside the
       new band's window.
     - ``logic`` bench cases ``place_target_n5``, ``band_end_fastest``,
       ``band_end_slowest``.
   * - N1
     - Model agreement misjudged: the whole deck's start is not a clean step.
     - high
     - The model starts from the deck's own state (first edge, preset vt and its measured
       frequency, the trimmed code, the nominal pair charge, the release kick); a start of
       60-80 ps; a fit of loop gain and damping.
     - ``loop`` bench rows ``model_agreement`` and the fit rows at five corners. The
       ring's lag on vt is in the model (``tau_ring``, 220-325 ps); open: after pump_en the
       transistor pump delivered 38 % more than its settled charge at tt in runs R
       (``model_agreement`` 23.0 %), because its output node floated while held; the lf's
       cp-node keeper fixed it (``doc/notes/lf-cp-node-floating-while-held.md``). The preset
       is the whole deck's own lock point (its 2 ps steps had run the ring ~3.5 MHz under
       the band decks' 1 ps at the same vt), and the vt node's own capacitance (21-30 fF)
       is counted in the pump deck and carried in the model's C2
       (``doc/notes/loop-lock-corners-ff-tail.md``, ``doc/notes/loop-model-agreement.md``):
       in runs T ``model_agreement`` is 1.8-9.1 %, the fit of gain -8.8 to +8.1 %, of
       damping -4.6 to +0.7 % at four corners; open: damping at tt (-10.90 %, three
       attempts; the pump's charge is not straight in the offset) (``signoff/pending``).
       A deck solved only with 0.1 Gohm shunts runs again with 1 Gohm from that point
       (the lower shunt drew ~70 nA from the vt net, ``doc/notes/loop-rshunt-leak.md``):
       in the CI run of a87cedf (second-cut cells) ``model_agreement`` is 2.2-2.9 % at
       five corners, the fit of gain -3.6 to +4.9 %, of damping -6.5 to -3.3 % at four
       corners and -14.77 % at ff_0p735v_m40c. Its first cause was the bench's: the whole
       deck's 2 ps steps put the pump's charge a comparison up to 0.018 fC off at code 12;
       the whole deck now steps at 1 ps (``doc/notes/loop-fit-damping-step.md``): in the
       clean-clone run of bb86676 the fit of damping is -9.55 to -3.46 % and of gain -2.52
       to +3.82 % at five corners, ``model_agreement`` 0.62-2.01 %: met, narrowly at
       ff_0p735v_m40c; the pump's charge curve in the offset, which the model does not
       carry, is what is left of it there.
   * - N2
     - CPU time of the loop and model benches past their limits.
     - low
     - The loop bench runs only the decks its comparison needs; pump seeds screened by a
       quasi-static deck with transients for the worst two.
     - Each bench's printed steps and seconds; CI's time in the closing note.
   * - N3
     - Cold start reads a ring whose coarse current is still rising.
     - high
     - Fast-start switch on the bias's coarse filter; START ends on two agreeing counts;
       the model's cold start from the bias + vco start-up deck.
     - ``model`` bench row ``cold_start`` at five corners: 2.65-2.97 us (runs T); the
       bias's start-up bench ``benches/blocks/bias_startup.sp`` (within 1 % 10-35 ns after
       en); ``logic`` bench case ``start_rising_ring_n3`` (a listed miss: with the
       start-up stretched 20.8-fold the ring is still 0.66 % slow at the search's last
       trial, ~1 us after en, and band 9, whose centre lies 0.006 % above the tt target,
       reads slow, so the search keeps band 8 before PLACE; out of reach within the
       cold-start row, ``doc/notes/logic-start-rising-case-fast-start.md``). Open: the
       bias's slow tail after the fast start (0.44 % at 100 ns at tt).
   * - N4
     - The trim reads a forced vt still settling; the trimmed code falls where one LSB is
       large.
     - high
     - A switch across R1 closed while force is high (``cells/lf.sp``, force time constant
       11-28 ns); guard of 80 cycles; pump LSB 1.0 uA so the code stays >= 16.
     - ``benches/blocks/lf.sp`` at five corners; ``logic`` bench cases ``trim_n4_n10``, ``trim_n4_n12``,
       ``trim_n4_n14``; the
       model bench prints the trimmed code and its loop-gain error: at N 14 code 21 (tt),
       31 clamped (both slow corners), 15 (ff_0p735v_125c: one under the aim of 16) and 17
       (ff_0p735v_m40c), loop-gain error -1 to +14 % (runs T).
   * - N5
     - PLACE and lock target W x N instead of W.
     - high
     - Target W in both (``rtl/bandsearch.sv``, ``rtl/lockdet.sv``, ``doc/logic.md``).
     - ``logic`` bench case ``place_target_n5`` (counts 239 and 282 give 0.329 V).
   * - D1
     - Jitter rests on the trimmed code: the first-cut bias gave 3.4-3.7 ps of 3.90 ps at tt;
       its only filter sat before the diodes that the ring copied 48:1.
     - high
     - Second-cut bias (``cells/bias.sp``, ``doc/notes/bias-second-cut.md``): the coarse
       current filtered at the ring's gates after its last diodes (50 kohm x 15 pF,
       212 kHz at tt); the fine current on separate 96-fin starving devices (``vfn``,
       ``vfp``) copied 4:1 from diodes of ~140 uA.
     - ``model`` bench at tt: jitter by source and at the trimmed code -1 and +1 (rows
       ``jitter``, ``jitter_code_lo``, ``jitter_code_hi``): 1.219 ps, 1.255 / 1.187 ps at the code -1 / +1, the bias 0.582 ps and the ring 0.718 ps (the CI runs of 0ed4d36 and a87cedf (README));
       ``doc/plots/phase_noise.png`` (the model bench of the CI run of a87cedf at tt) and
       ``doc/notes/noise-bias-dominates.md`` (runs U2: 1.163 ps, the bias 0.545 ps).
   * - D2
     - Iref's reference of single devices: sigma 29 % over 10 seeds at tt; bandwidth moves
       with it.
     - high
     - OTA1's pair (32 a side), load (16), pass and copy (32 each, shared source resistors)
       as unit instances.
     - ``model`` bench's ``bias_mc`` deck (mc_seeds seeds at each corner): Iref sigma
       2.8-4.1 % at the five corners (runs U2); rows ``bandwidth_mc_low`` and
       ``bandwidth_mc_high`` at the worst Iref seeds: 18.7-23.0 / 27.6-29.2 MHz at the five corners (the CI runs of 0ed4d36 and a87cedf (README)).
   * - D3
     - Drift: the coarse current was 7 Vx/Rb with Vx a ratio of vdd.
     - high
     - The coarse current from a self-biased MOS reference (I = dVgs/R1 + Vgs/R2), tilted
       with temperature by the share of dVgs/R1 (43 %); Iref, vf and vtok stay ladder ratios.
     - ``drift`` rows (second and third attempts, as margins, P5): margins low / high -31.5 / -177.8 mV at tt and -58.4 / -125.0 mV at ff_0p735v_m40c (-58.6 / -124.8 in the run of 0ed4d36), not measured at the other three corners (the CI runs of 0ed4d36 and a87cedf (README)); attempt 2 (069cb1f's cells) -110.7 / -131.9 mV at tt. The tilt holds
       the ring within -0.5/+1.7 % from -40 to 125 C at a fixed band; the supply still moves
       it +6 to +8 % for +10 % (``doc/notes/bias-second-cut.md``): open, pending.
   * - D4
     - Start-up tail: the ring 0.25 % slow at the search at ss_0p665v_125c.
     - high
     - A start-up that stays plus a 27 ns kick on the coarse reference, and the coarse
       filters shorted for ~5 us after en, so that the calibration reads a ring on gates
       that follow their diodes (~45 ns).
     - ``model`` bench's start-up deck to 3 us against the settled operating point
       (``startup_ratio_*``, ``startup_t_1pct_ns``): within 1 % 80-250 ns after en over the corners, within 0.05 % from 275 ns at tt (the CI runs of 0ed4d36 and a87cedf (README)); row ``cold_start``: 2.71-2.80 us at three corners, 3.120 / 3.154 us at ss_0p665v_125c / ff_0p735v_125c (unmet, ``signoff/pending``);
       ``logic`` case ``start_rising_ring_n3`` (listed miss, its third look is this start).
       Cause of the slow start and a fast start not merged (it met ``cold_start`` at
       ss_0p665v_125c, ff_0p735v_125c and tt, 2.78-2.89 us, but lost the bias operating
       point at both cold corners): ``doc/notes/bias-second-cut.md``, failure 7.
   * - D5
     - The lock flag rose 3.24-3.55 us after enable at every corner and N (2.45 us of fixed
       calibration, then acquisition and the 384-cycle qualification), while the row on
       phase read 2.65-2.97 us.
     - high
     - Built in part: freqcnt counts both fb edges (a second Gray counter on fb's falling
       edge, P2), with windows sized for the both-edge count's error (fb is a pulse two ring
       cycles wide, so a both-edge count errs by up to 2 - 4/N: 112 and 448 counts in 56 and
       224 cycles, G0 2695); cal falls 2.206-2.324 us after en. The cuts that would meet the
       row are cell changes, not built: fb taken near half a period from the divider (the
       windows could then halve), PLACE to the computed vt (a force level of its own in the
       bias), a stiffer force path with a shorter guard, the divider preset a ring period
       early (``doc/logic.md``, ``doc/notes/logic-both-edges-divider-duty.md``).
     - ``model`` bench ``lock_flag_us`` at five corners (3.132-3.374 us in the clean-clone run of 5f22885: 3.166 tt_0p70v_25c, 3.374 ss_0p665v_125c, 3.290 ss_0p665v_m40c, 3.220 ff_0p735v_125c, 3.132 ff_0p735v_m40c); the logic bench's cold
       starts on ``tests/cases`` (3.128-3.374 us); ``signoff/pending`` row
       ``elaqon:spec:cold_start_flag``.
   * - D6
     - After a standby exit the lane got no clock for ~0.8 us: out_en waited for the full
       lock qualification.
     - high
     - On an exit with valid codes out_en rises after a run of OUT_RUN = 32 cycles of near
       and vtok and closes again (through the gate's retiming) if the run breaks before
       lock; the lock flag keeps its whole qualification (``rtl/seq.sv``, ``doc/logic.md``).
     - ``model`` bench ``clock_ns`` (row ``relock_clock``) at five corners (88-92 ns at five corners in the same run; 90 ns in its relock bench at ff_0p735v_125c);
       ``relock_flag_ns`` 792-794 ns; the logic bench's ``exit_clock_broken_run`` (out_en
       closed 3 periods after the break, lock 385 periods later) and ``standby_codes_charge``
       (clock_ns 92-94 on ``tests/cases``); the gate bench on exit.
   * - D7
     - The output gate's latch held by ~5 ps: the second flop launched on the rising s2
       edge that closed the latch, and its slave, clocked by s1 ahead of s2, opened
       before that edge.
     - high
     - A third flop on the falling s2 edge feeds the latch, so its input changes only
       while the NAND is held; each flop and the latch take s2's inverse from a local
       inverter of their own (``cells/outbuf.sp``, ``doc/notes/outbuf-latch-retiming.md``).
     - The ``gate`` bench (out_en falling and rising at 16 phases of a 7 GHz period around
       a ring stop and restart), ``signoff sim`` at each corner on the cells of 891b264:
       min_width_pct 49.40 / 47.54 / 48.97 / 49.82 / 49.36 % and min_swing_pct 102.1 /
       101.7 / 102.3 / 102.0 / 102.0 % at tt_0p70v_25c, ss_0p665v_125c, ss_0p665v_m40c,
       ff_0p735v_125c, ff_0p735v_m40c (``doc/notes/duty-gate-benches.md``); in the
       clean-clone run of 5f22885 the bench timed out (nice 19, 15 minutes) and measured
       nothing.
       The planted fault ``gate_retiming_bypassed`` (out_en straight to the NAND) read
       min_width_pct 5.64 % at tt_0p70v_25c and 0 % (swing 42.7 %) at ss_0p665v_125c on
       copies with the patch applied (``signoff sim`` of the gate bench; caught by hand;
       signoff's fault stage of a finished run has not judged it yet).
   * - D8
     - A band override trimmed the previous band (BAND's first step jumped past
       bandsearch's init); a ratio or override write in ACQUIRE's first cycles left the ring
       stopped and ended in fail.
     - medium
     - The override goes through bandsearch's init before any count is read; every path
       into BAND runs the ring (``rtl/seq.sv``, ``rtl/bandsearch.sv``).
     - The logic bench: ``override_found_m1`` and ``override_found_p1`` at tt (the trim
       counted bands 7 and 9, codes 28 and 31 against G0/D 28.63 and 31.17), and
       ``ratio_write_acquire_cycle_0/1/2``, ``override_write_acquire_cycle_0/1/2`` (no
       stopped period in the calibration); the two override cases and cycles 0 and 1 fail
       on the logic before the repair.
   * - D9
     - Relock is never checked on transistors.
     - high
     - The exit deck (``benches/loop.py`` exit mode, bench ``exit``): the whole deck
       started phase-aligned at its own lock point, 4 locked cycles, standby entry in
       ``rtl/seq.sv``'s pin order, a hold of 16 ns with the ring stopped while the leakage
       deck's 10 us droop goes in as charge on vt and C1's node, the exit in seq's order,
       80 comparisons; beside it the model's relock from the deck's first edge after the
       exit. Limits, stated in ``doc/notes/loop-exit-deck.md``: the bias's gate filters do
       not settle in the short hold (P3's offset after a whole 10 us standby is carried in
       part), out_en stays low after the exit, and the edge figure's largest value lies at
       the first judged comparison.
     - Rows ``exit_edge_err`` (<= 3 ps) and ``exit_relock_err`` (<= 20 %) at
       ss_0p665v_125c: 2.408 ps and 3.45 % (deck 56 ns, model 58 ns, first edge 208.2 ps)
       by ``signoff sim signoff/elaqon.toml exit --corner ss_0p665v_125c`` on 2c59d7c, and
       the same in the clean-clone run of b7fc752. The five corners by ``make
       exit-corners`` (``doc/exit_corners.md``, code of b7fc752): 2.97 / 2.41 / 2.17 /
       2.13 / 2.15 ps and 2.56 / 3.45 / 2.33 / 0.00 / 2.38 % at tt / ss_0p665v_125c /
       ss_0p665v_m40c / ff_0p735v_125c / ff_0p735v_m40c, all met (tt's edge error 0.03 ps
       inside its limit).
   * - D10
     - False-lock evidence was cut by the ACQUIRE watchdog; slips below ~7e-5 and a pump
       stalling while locked were not run.
     - high
     - Slips start at the near window's edge and cross it at the corner's w/(256 Tref),
       each failing unless its near run lies within 128-384 periods; a floor sweep prints
       the fastest slip at which lock rose against w/(384 Tref); a stall while locked must
       drop lock within w/(x Tref) + 2 periods.
     - The logic bench on ``tests/cases``: near runs 252-260 periods, no lock; lock rose
       at 0.926-0.946 of w/(384 Tref), never faster; the stall dropped lock in 142-151
       periods (limit 258). The planted fault ``lock_without_count_or_vtok`` is caught on a copy with its patch applied (the logic bench: false_locks 2,413 and 15 failures, 0 and 0 on the design), by hand; the signoff fault stage of a finished run has not judged it yet.
   * - D11
     - Bandwidth's top margin smaller than the model's own gain error.
     - medium
     - G0 re-centred with each cut of the fine path so that the worst bias seeds stay inside
       15-30 MHz (``rtl/elaqon_ctrl.sv``): 912 with the first-cut bias, 830 with the
       transconductor, 770 with the fine pair (a 1.0 uA code), 1540 with the 6-bit code of
       0.5 uA (the same loops: ``doc/notes/bias-fine-pair.md``, ``doc/notes/cp-six-bit-gain.md``).
     - ``model`` rows ``bandwidth``, ``bandwidth_mc_low``, ``bandwidth_mc_high``: in the clean-clone run of bb86676 20.9-26.9 MHz at five corners and each N, the bias seeds 19.1-29.1 MHz; 18.7-29.2 MHz with G0 830 and the transconductor (the clean-clone run of 8861c03), 30.74 MHz at ss_0p665v_m40c with the pair and G0 830 (c95ea24); 30.4-32.3 MHz at four corners with G0 912 in the runs U2.
   * - P1
     - Separate fine devices can only add current: the fine span and the trim's ideal code
       spread over the corners.
     - high
     - The fine current a pair against vmid steering a share of the coarse current (S3),
       and the pump's gain code widened to 6 bits of 0.5 uA (``cells/cp.sp``: bit k of
       2 x 2^k units, g5; the logic's gain 1..63, G0 1540; the model's 64 codes;
       ``doc/notes/cp-six-bit-gain.md``), since the ideal code still spans 2.32:1 over the
       corners and ratios, past the 1.94:1 that codes 16-31 held.
     - ``osc`` bench prints ``fine_span_pct`` and ``ideal_code_n10/12/14``: in the
       clean-clone run of bb86676 the ideal codes 22.9-53.0 over the five corners and the
       three ratios, the loop bench's codes 30 / 53 / 37 / 32 / 23 and the cold start's trimmed codes at
       N 14 30 / 53 / 36 / 31 / 22 (tt, ss_0p665v_125c, ss_0p665v_m40c, ff_0p735v_125c, ff_0p735v_m40c):
       16 or more, and 10 or more codes from the clamp at 63. The pump deck: code 32 15.88 uA
       up and down at tt, steps of 0.494-0.498 uA, up and down within 0.05 %. Open: the span
       still spreads 2.3:1 (the ring's own gain on its current falls at the slow hot
       corner).
   * - P2
     - A ck2 prescaler in the trim's count drops 1/N and moves every target.
     - medium
     - Both fb edges counted by a second Gray counter on fb's falling edge; the targets
       and G0 scale with the count (W_TRIM 448, G0 2695), 1/N kept.
     - The logic bench's trim cases (``trim_n4_n10/12/14``: codes within 1.0 of G0/D at
       each file and N) and ``place_target_n5``; ``bandwidth`` at five corners (20.9-26.9 MHz, peaking at most 1.03 dB at five corners in the run of 5f22885).
   * - P3
     - The gate filter's slow tail and the starving gates' charge at ring restarts.
     - high
     - Start: the short above. Restarts: a restart short on ring_en was built and removed,
       because at the hot corners it stepped the gates by the gate leakage's I R at every
       restart (the whole loop at ff_0p735v_125c missed lock by 35.28 ps with it, 7.35 ps
       without; ``doc/notes/bias-second-cut.md``); the 15 pF takes the ring's kick.
     - Start-up deck (D4): with the fine pair the ring is 0.07-0.83 % off its settled frequency at the end of START (0.0003-0.040 % before it), since the pair's vmid gate filter (20 kohm x 5 pF) is not under cal's short: open, ``signoff/pending`` row ``start_vmid_filter`` (the clean-clone run of bb86676); rows ``relock``: 28-58 ns there (94-152 ns in the CI runs of 0ed4d36 and a87cedf); the bias + vco ``ring_restart`` deck
       (``benches/lib/blockdecks.py``, not in the bench's run: ~13 minutes a corner) is
       open, and the model's exit does not take its offset.
   * - P4
     - An exit run inside the loop deck ends before relock at two corners and adds to the
       longest bench.
     - medium
     - The exit as its own deck started phase-aligned at the locked preset, 80
       comparisons, judged by the largest deck-model edge difference from comparison 10 on
       (3 ps) and by the relock times (20 %); in CI at the corner of the slowest model
       relock (ss_0p665v_125c), at five by ``make exit-corners`` (D9). Its transient took
       1,844 s on one core, the whole bench 2,242 CPU seconds.
     - As D9: rows ``exit_edge_err``, ``exit_relock_err``.
   * - P5
     - The drift rows judged fixed 0.22/0.48 V against trips that are ratios of vdd.
     - high
     - Margins to each condition's own trips less three sigma of the comparators' offset
       (measured over mc_seeds seeds), the band picked at the ratio vmid
       (``benches/osc.py --drift``, ``doc/notes/drift-margins.md``); the osc bench judges
       coverage and overlap at each corner's own trips.
     - ``drift`` rows ``band_drift_low`` and ``band_drift_high`` in mV: margins low / high -31.5 / -177.8 mV at tt and -58.4 / -125.0 mV at ff_0p735v_m40c (-58.6 / -124.8 in the run of 0ed4d36), not measured at the other three corners (the CI runs of 0ed4d36 and a87cedf (README)); attempt 2 (069cb1f's cells) -110.7 / -131.9 mV at tt.
   * - S1
     - The start short's one-shot recharged its timing node through 10 Mohm x 0.7 pF while
       en was low, so a disable shorter than ~4.8 us gave no short on re-enable, while the
       power-down holds had pulled the filtered coarse gates to the rails; on an ordinary
       start the short opened 3.1-7 us after en, often after lock.
     - high
     - The short on a bias input ``cal`` that the sequencer drives (high while disabled and
       through START, BAND, TRIM and PLACE, re-armed by every disable, never in standby),
       the one-shot removed, the power-down holds on the diode nodes
       (``cells/bias.sp``, ``rtl/seq.sv``, ``doc/notes/bias-cal-short.md``). Its first
       merge was taken out again when the osc bench stopped at ss_0p665v_m40c; neither of
       that bench's failures was the bias's (div2's ring-stopped operating point, the drift
       conditions' bias DC at -40 C), and both are fixed in the bench
       (``doc/notes/osc-ring-stopped-op-and-drift-start.md``).
     - ``model`` bench's start-up and re-enable decks (a 1 us disable) at five corners and
       the ``logic`` case ``reenable_cal``: the clean-clone run of 8861c03: the ring within
       0.0003-0.040 % of its settled frequency at the end of START after a cold start and
       0.0004-0.040 % after the re-enable, the step where the short opens -0.002 to
       -0.014 %; cold start 2.778 / 2.902 / 2.802 / 2.766 / 2.712 us at tt,
       ss_0p665v_125c, ss_0p665v_m40c, ff_0p735v_125c, ff_0p735v_m40c (``cold_start``
       met at five corners), the whole loop at ss_0p665v_125c 9.727 ps.
   * - S2
     - vtok's high trip at the hot corners: the first stage's output could not fall below
       its tail, and the skewed inverter after it tripped 43 mV from it on two single
       devices; one seed in 30 never dropped vtok, which stopped the drift rows at both
       hot corners.
     - high
     - Each comparator a unit-instance first stage and a second stage that copies the
       first stage's diode (reference) side, so that it trips where the pair balances
       (``cells/bias.sp``, ``doc/notes/bias-vtok-second-stage.md``).
     - ``osc`` bench's trip seeds (mc_seeds at each corner, on the bias's vtok cone): sigma
       5.54 / 6.31 (tt), 5.79 / 6.24 (ss_0p665v_125c), 5.84 / 6.52 (ss_0p665v_m40c), 5.56 / 6.33 (ff_0p735v_125c), 5.81 / 6.51 (ff_0p735v_m40c) mV low / high at the five corners; every seed crosses both ways, so the
       drift rows are measured at all five (the CI run of daa747e).
   * - S3
     - The fine current absolute ((vt - Vgs)/Rin plus a standing share): the fine span
       10.7-27.7 % of f over the corners and the trim's ideal code 11.2-30.6 (2.73:1),
       past the 1.94:1 that codes 16-31 hold.
     - high
     - In the cells: a pair, vt against the ladder's vmid tap, steering tails on the
       filtered vbn (``cells/bias.sp``, ``doc/notes/bias-fine-pair.md``), with G0 re-centred
       (770 at a 1.0 uA code; a whole run with 830 put ``bandwidth_mc_high`` at 30.74 MHz,
       c95ea24); the spread it leaves (2.32:1, the ring's own gain on its current) taken by
       P1's 6-bit code. Open: the bandwidth_mc rows do not draw the fine gain's spread over
       the bias seeds (``signoff/pending``, ``fine_span_spread``).
     - ``osc`` bench's ``fine_span_pct`` and ``ideal_code_n10/12/14`` at each corner: in the
       clean-clone run of bb86676 fine span 19.8 / 11.3 / 16.2 / 18.9 / 26.5 % and ideal codes (6-bit) 29.7-30.2 / 46.8-53.0 / 36.1-36.8 / 31.3-32.1 / 22.9-23.0 at tt,
       ss_0p665v_125c, ss_0p665v_m40c, ff_0p735v_125c, ff_0p735v_m40c (2.32:1); the lock at
       ss_0p665v_125c 7.01 ps (9.73 without the pair), the damping fit at
       ff_0p735v_m40c -9.55 %; ``signoff/pending`` row ``fine_span_spread``.
   * - S4
     - Drift's supply terms: the coarse copy +2.8 % for +10 % of vdd (OTA2's loads at
       unequal Vds), the fine current +27 % with vt at vdd/2, the ring's own ~+2.3 %.
     - high
     - Not built here: the review places the fourth drift attempt (S3's pair, OTA2's loads
       at equal Vds, a supply tilt of the coarse current) after the release. S3's pair on
       its copy: the high margin -23.9 / -7.3 / -11.4 / -39.2 mV at tt, ss_0p665v_125c,
       ff_0p735v_125c, ff_0p735v_m40c (``doc/notes/bias-fine-pair.md``).
     - ``signoff/pending`` rows ``band_drift_low``, ``band_drift_high``.
   * - S5
     - The jitter estimate has no supply term, and nothing states the ring's supply gain.
     - medium
     - Taken by the datasheet work: Kvdd at each corner from the osc bench, jitter per mV rms
       of supply noise in the datasheet.
     - ``signoff/pending`` row ``jitter_supply_term``.
   * - S6
     - The slip cases start at the standby exit's first-edge error and the ACQUIRE watchdog
       ends them before the faulted lock's run, so the lock fault is not caught.
     - high
     - The logic's repairs (D10): slips from the near window's edge at a per-corner rate,
       a stall-while-locked case.
     - As D10: the planted lock fault is caught on a copy with its patch applied (the logic bench: false_locks 2,413 and 15 failures, 0 and 0 on the design), by hand; the signoff fault stage of a finished run has not judged it yet.
   * - S7
     - The lock detector's floor: a slip slower than w/(384 Tref) crosses the window within
       one qualification.
     - high
     - Judged, not built: an early/late sign from fb sampled by refck is constant on a loop
       locked at its 1.5-5.8 ps static offset, as on a slip before it crosses, and a
       narrower window is a cell change; the floor is stated in ``doc/logic.md`` and
       ``rtl/lockdet.sv`` (which claim only what holds).
     - The logic bench's floor sweep (lock rose at 0.926-0.946 of w/(384 Tref), never
       faster); ``signoff/pending`` row ``lock_detector_slow_slip``.
   * - S8
     - D8's register bugs: an override takes effect past bandsearch's init; to_band() never
       sets ring_en.
     - medium
     - As D8.
     - As D8: the logic bench's override and ACQUIRE-write cases.
   * - S9
     - Cold start's misses at the hot corners are ACQUIRE's (PLACE's vmid 20 mV off the lock
       point), not the bias's start; the pending row named the bias first.
     - medium
     - The pending row corrected; the calibration cut built in part (as D5).
     - ``signoff/pending`` row ``elaqon:spec:cold_start`` (cold start 3.120 / 3.154 us at ss_0p665v_125c / ff_0p735v_125c, 2.712-2.804 us at the other three, the CI run of daa747e).
   * - S10
     - lock_corners at ss_0p665v_125c (10.18 ps): the overshoot from the 70 ps start at the
       first judged comparison, over a static offset of 3.2-5.5 ps that the loop bench
       reads as an up current ~7 % below the down current.
     - high
     - Measured; the row met once the bias's gates settle before the search (S1): held at vmid the pump's up and down agree within 0.82 % at
       codes 10-31 at the five corners; the loop bench's 7 % is the pfd's set-second timing
       (its dn flop sets 2.7 ps faster when set second, the up flop 0.6 ps). The pfd's
       stacks mirrored matched the slopes within 0.4-2.6 % but moved the pair's zero-offset
       charge (11.22 ps at ss_0p665v_125c; reverted); C1 x2 keeps the model's step from
       80 ps under 8 ps from comparison 16 at every corner and N (7.62 ps) but takes cold
       start at tt to 3.08 us, so C1 waits for the calibration cut
       (``doc/notes/cp-up-down-match.md``).
     - ``loop`` bench at five corners (the clean-clone run of bb86676, the fine pair, the 6-bit code and the loop deck in 1 ps steps: phase_error_ps 8.613 tt, 7.008 ss_0p665v_125c, 7.870 ss_0p665v_m40c, 7.800 ff_0p735v_125c, 6.356 ff_0p735v_m40c; that of 8861c03: 6.654, 9.727, 6.454, 6.638, 5.004; 10.199 at ss_0p665v_125c in the run of daa747e): ``lock_corners`` met at five corners, with 1.39 ps to spare at tt. The up and down currents matched in the loop's own timing and C1 re-sized are not built.
   * - S11
     - A clean-clone CI of 0ab7c17 took 138 minutes (spec 80, faults 57: the held-charge
       faults reran the whole model bench at every corner).
     - high
     - Every bench and corner started at once (``signoff run -j 17``), the shorter benches
       niced; the held-charge check as a bench of its own (``relock``, row ``relock_held``
       at ff_0p735v_125c, without the bias's mismatch and start-up decks), which both
       faults name; the drift case beside the osc bench's real runs; the trip seeds on the
       bias's vtok cone, in parallel, each by plain Newton from the nominal operating point;
       the noise decks in parallel; the pump seeds' RC-driven pins first
       (``doc/notes/ci-time-over-an-hour.md``). The whole bias's DC keeps its retry ladder, which no corner or drift condition needed in the run of 8861c03.
     - CI's own times: the clean-clone run of b7fc752 (the exit bench added, ``signoff run -j 28``; the start-up decks' step bound and the osc bench's drift start at ss_0p665v_125c cut, ``doc/notes/modelbench-startup-step-bound.md``, ``doc/notes/osc-ring-stopped-op-and-drift-start.md``) took 4,138 s (spec 3,827 s, faults 291 s, pytest 218 passed) and 496 CPU-minutes, SIGNOFF OPEN; the CI run of daa2c32 ended SIGNOFF FAIL after 6,878 s with 674 CPU-minutes (most likely the osc bench at ss_0p665v_125c past its time-out: its drift start then fell to the sweeps from zero). The clean-clone run of 5f22885 (the duty and gate benches added, ``signoff run -j 27``) took 4,311 s and 501 CPU-minutes, and its duty and gate benches (nice 19) and two osc benches timed out; the time-outs are now 90-115 minutes and ``signoff/pending`` row ``ci_time`` holds the miss of 60 minutes and its work. The clean-clone run of bb86676 (the fine pair, the 6-bit code, the loop deck in 1 ps steps, 64 pump codes in the pump deck): 3,334 s in all (spec 3,171 s, faults 148 s, pytest 188 passed), SIGNOFF OPEN, the model bench at ss_0p665v_m40c its longest (3,170 s); that of c802617 3,602 s and that of a0864ba 3,734 s, each with other runs beside it (the latter's osc bench at ss_0p665v_125c past its 60 minutes, ``doc/notes/osc-ring-stopped-op-and-drift-start.md``); that of 8edcf35: 2,346 s in all (spec 2,212 s, faults 122 s, pytest 182 passed), SIGNOFF OPEN; that of 8861c03: 2,559 s in all (spec 2,432 s, faults 124 s), with a loop bench and pump decks of another branch sharing the machine for most of it; the osc bench at each corner now solves every drift condition's bias DC at its first try (``doc/notes/osc-ring-stopped-op-and-drift-start.md``); the run of daa747e took 2,469 s, that of 0ab7c17 8,303 s.
   * - T1
     - The trim divides out the fine gain averaged over the window, but the local gain at
       the top of the window is about half of it: a drift at a held band carries the locked
       loop to 8-13 MHz near the high trip (1.75 dB of peaking at ff_0p735v_m40c), and no
       row judges the loop away from the cold start's lock point.
     - high
     - Figures built (e5841ba): the model bench prints, at each corner's trips less three
       sigma of the comparators (the trips' seeds on the vtok cone, as the osc bench) and
       5 mV inside each trip, beside the lock point, the local fine gain against the trim's
       average, bandwidth and peaking at each N and relock at N 14 (``edge_*`` lines). The
       fix (a slow path re-centring vt on vmid through the coarse current, or the fine gain
       within +-20 % of the trim's average) is not built: it comes with the drift rows'
       fourth attempt.
     - ``edge_*`` lines of the model bench (``tests/test_modelbench_edges.py``,
       ``doc/notes/loop-gain-at-window-edges.md``): by ``signoff sim`` of e5841ba, N 14,
       12.1 MHz at the high trip less three sigma and 8.23 MHz (1.16 dB) 5 mV under it at
       ss_0p665v_125c, 13.0 and 9.32 MHz (1.39 dB) at tt_0p70v_25c; CI reprints them at
       every corner. ``signoff/pending`` row ``loop_gain_at_window_edges``.
   * - T2
     - Relock near the high trip passes 200 ns (204 ns at tt 5 mV under it, 246 ns at
       ss_0p665v_125c): the same cause as T1.
     - high
     - As T1: relock printed at the points of T1 (``edge_relock_ns_*``: ``run_loop`` from
       the exit's first-edge error with the worst pump seed, timed from the exit, without
       the standby's droop).
     - By ``signoff sim`` of e5841ba: 156 and 244 ns at the high trip less three sigma and
       5 mV under it at ss_0p665v_125c (52 ns at the lock point), 148 and 206 ns at
       tt_0p70v_25c (58 ns); CI reprints them. ``signoff/pending`` row
       ``loop_gain_at_window_edges``.
   * - T3
     - The repository kept a patch's leftovers (``cells/bias.sp.orig``), a candidate as a
       686-line diff among the notes, notes of 2,100-3,000 words, and ``cells/lf.sp``'s R1
       comment naming the 1.0 uA LSB.
     - low
     - ``cells/bias.sp.orig`` and the candidate diff removed (the candidate is written out
       in its note); R1's comment follows the 6-bit code. The long notes go with the
       release's style pass.
     - ``signoff/pending`` row ``notes_and_candidate_diff``; ``tests/test_cells.py``.
   * - T4
     - The lock row is judged at N 14 from one start sign: the whole loop at N 10 at
       ss_0p665v_125c reads 11.70 ps, and at ff_0p735v_m40c from the opposite sign
       10.28 ps; the model tracks both within 0.4 ps.
     - high
     - Not built: the pump pair's charge flat over the window, C1 re-sized after the
       calibration cut (S10), the loop bench's model lock error at each N from both signs,
       and a recorded make target of the whole deck at the worse sign and ratio.
     - ``signoff/pending`` row ``lock_at_each_ratio_and_sign`` (the review's decks on
       copies; no run of this repository yet).
