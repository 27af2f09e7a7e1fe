Elaqon design review
====================

The project's one review file. It holds every finding of the architecture's reviews
(the requirement's design review, ``design-review.md``: the first round R1-R14, the second
round's cases 1 and 2 and N1-N5), each with the failing case, its severity, the fix built
or the reason there is none, and the test or run that covers it. Severity: *high* breaks a
row of the specification or the loop's lock; *medium* eats a row's margin or breaks a mode
(standby, recovery, a ratio); *low* costs time or clarity only.

"Covered by" names a bench, deck or test of this repository and the run whose figures are
quoted; a finding whose covering run has not been made says so. "Runs S" are the loop
and model bench runs of the README's results table (cells with the lf's cp-node keeper,
commits fdac86f and ceda44b); "runs R" the earlier ones (cells of commit 04dbdfb), where a
figure has not been rerun since; CI reprints every figure.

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
       ``rtl/lockdet.sv``); out_en through two ring-clocked flops and a latch
       (``cells/outbuf.sp``).
     - The synchroniser model is on in every ``logic`` bench case (an fb edge within 20 ps
       of a falling refck edge moved 21 ps either way, seeded); case
       ``sync_model_clean_lock``; the gate bench (not built yet).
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
     - The jitter estimate by source lists the bias (``model`` bench at typical: 3.90 ps
       in all, runs T; the bias dominates, ``doc/notes/noise-bias-dominates.md``: its
       reduction is open); the osc bench prints the gains on vbn and vbp.
   * - R12
     - Duty at 7 GHz under 20 mV per device.
     - high
     - AC-coupled self-biased slicer, the gate, 2-3 stages; duty-critical devices as unit
       instances (``cells/outbuf.sp``).
     - The duty bench, 30 seeds at five corners (not built, listed in
       ``signoff/pending``).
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
     - ``drift`` bench, rows ``band_drift_low`` and ``band_drift_high`` (pending).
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
