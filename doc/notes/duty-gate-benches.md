# The duty and gate benches: what failed while building them, and the first figures

`benches/duty.py` holds both signoff benches, `duty` and `gate`. Its docstring states
the method. This note keeps what failed on the way, with its cause and fix, and the
figures of the first runs. The runs were at tt_0p70v_25c and ss_0p665v_m40c, on the cells
with the D7 repair (`doc/notes/outbuf-latch-retiming.md`).

## Failures met

1. **The whole bias in every seed's transient would not fit the time.** The bias has
   715 transistors (747 devices with its resistors), nearly all of them unit instances,
   and at mc = 1 none may be folded. Its coarse gates are filtered at ~200 kHz, so a
   transient of a few ns cannot settle them anyway.
   Fix: each seed solves the bias at DC with its own draw, and the gates are then held on
   the ring for the transient.
   The check mode (`python3 benches/duty.py check`) compares the two at mc = 0, folded,
   with the whole deck's ring started from its stopped state and run 3 ns before the
   window. At tt_0p70v_25c the held gates read 49.809 / 49.693 / 49.556 % at 5 / 6 / 7
   GHz, against 49.810 / 49.698 / 49.557 % for the whole deck. The difference is 0.006 %
   at most, against a tolerance of 0.1 %. The whole deck's ring ran 0.04-0.08 % slower.
2. **Deck A, the seed's bias DC, took gmin stepping.** From zero it took 1,671 Newton
   iterations (7.5 s). With the nominal operating point as a .nodeset it still took
   1,786: the comparators flip with a seed's offsets, and Newton leaves the start.
   Fix: the seeds solve only the DC cone of the four gates (osc.dc_cone: 281 of the 747
   devices, no vtok comparators), with vt from a source at the nominal vmid. That takes
   0-4 s a seed. At tt the cone's nominal gates are 0.0065 mV off the whole bias's.
   A first cut kept the stopped ring and its loads on the bias's gates in deck A. At
   ss_0p665v_m40c seed 9's operating point then failed every try, Newton from the
   nominal point, gmin stepping first and 1 Gohm shunts ('trouble with node xv.sp1'). The
   ring, div2 and outbuf now stand in deck A with every port on node 0, there only for
   their draws (item 3). The gates are then solved unloaded, and every seed solved at its
   first try at both corners. The ring's gate leakage, which the held sources supply, no
   longer drops across the coarse filters' 50 kohm: at most ~0.35 mV (ff_0p735v_125c's
   7 nA), about 0.1 % of the coarse current.
3. **The same thresholds in both decks.** Deck A (the bias DC) and deck B (the ring's
   transient) are separate ngspice runs with the same seed. ngspice draws the agauss
   terms in the order of the netlist's instances. The ring, div2 and outbuf therefore
   come first in both decks, and the bias last. The bench reads back the draw
   (`@n.xv.DEV[delvtrand]`) of the first and last transistor of the vco and of the
   outbuf in both decks. It fails if they differ. They agreed for every seed run.
4. **A seed's slicer takes ~2 ns to find its own bias.** The runs start from the nominal
   settled state, and the self-biased input then moves by the seed's offsets with a time
   constant of ~0.36 ns. Seed 1 at 5 GHz (tt) read 46.07 % in its first period and
   49.33 % settled. Fix: 1.5 ns of settling before the measured periods, with the halves
   check. A run that fails the check is repeated once with 3 ns (3 of 90 at tt). One
   shortcut was tried and dropped. It shifted the 6 and 5 GHz runs' slicer input by the
   7 GHz run's measured offset and settled them 0.6 ns. Those runs read 0.04-0.05 % off
   the fully settled duty, and seed 4 still failed the halves check after 1.2 ns.
5. **The bias's mismatch slows some rings by a fifth.** Seed 1's coarse gates sat 15 mV
   below nominal, and its ring ran ~20 % slow at the band's code. That is not a small
   change of frequency, and a window sized for the nominal frequency held too few
   periods. Fix: the 7 GHz run's window is sized for 0.75 of the band's frequency. That
   run's measured frequency then sizes the seed's other two windows. A short window is
   run again with one sized for half the frequency. The duty is judged at the band's
   code, at whatever frequency the seed's bias gives there.
6. **Step size.** The nominal duty at 7 GHz read 49.552 % with 1 ps steps, 49.558 % with
   2 ps (used), 49.623 % with 3 ps and 49.598 % with 4 ps.
7. **A start run with tstart was 25 times slower.** The band run first saved its last
   point with `tran 1p T T-2p`. Without a maximum step, ngspice takes (T - tstart)/50 =
   0.04 ps. Fix: every tran line gives its maximum step. The band run now writes its
   whole run once (`write state.raw`).
8. **The first swing measure read a cut edge as a level.** The gate bench at tt first
   read min_swing_pct 91.6 %. That was the last pulse of a run, whose low after it was
   cut by the run's end mid-edge, so its "low level" was ~60 mV. Fix
   (`model/measure.py pulses`): a level beside a pulse is taken only from a stretch the
   window does not cut. tests/test_measure.py has the case.

## Figures

`signoff sim signoff/elaqon.toml duty|gate --corner C` on the cells of this change,
30 seeds. The machine was shared with two other workers' runs, so CPU seconds vary with
the load: an earlier run of the same duty bench at tt, on a busier machine, took 779.5 CPU
seconds and 274 s of wall time.

| figure | tt_0p70v_25c | ss_0p665v_m40c |
|---|---|---|
| bands for 5.0 / 6.0 / 7.0 GHz (at vmid, GHz) | 16 / 12 / 8 (5.070 / 5.947 / 7.106) | 13 / 9 / 6 (5.014 / 6.098 / 7.162) |
| nominal duty at 5 / 6 / 7 GHz (%) | 49.809 / 49.693 / 49.556 | 49.497 / 49.341 / 49.169 |
| duty min_pct (seed, band) | 46.571 (seed 4, 7.0 GHz) | 46.382 (seed 4, 7.0 GHz) |
| duty max_pct (seed, band) | 52.851 (seed 8, 5.0 GHz) | 52.029 (seed 8, 5.0 GHz) |
| duty sigma over seeds at 5 / 6 / 7 GHz (%) | 1.10 / 1.11 / 1.13 | 1.06 / 1.07 / 1.09 |
| halves' largest difference (%), runs repeated with 3 ns | 0.094, 3 of 90 | 0.099, 0 of 90 |
| duty bench: CPU s, wall s (3 workers) | 509.5, 184 | 537.3, 191 |
| gate min_width_pct (phase, where) | 49.40 (2, first pulse after the exit) | 48.97 (0, first pulse after the exit) |
| gate min_swing_pct (phase, where) | 102.13 (14, a pulse before the entry) | 102.28 (0, the standby low) |
| gate bench: CPU s, wall s (3 workers) | 135.0, 55.6 | 143.4, 57.9 |

Both rows of each bench are met at both corners: duty 45-55 %, width >= 40 %, swing
>= 90 %. The duty spread sits outside the 47.5-52.5 % aim at both corners: sigma ~1.1 %
against the 0.53 % of outbuf alone on a sine (`doc/notes/outbuf-duty-first-cut.md`). It
is nearly the same at every band of a seed (seed 4: 46.83 / 46.72 / 46.57 % at tt), so
it comes from the ring node's own waveform and from outbuf, not from the frequency.
Which of the two dominates was not run.

The duty bench takes 8.5-9 CPU minutes a corner, near the aim of about 10. Of that, the
30 seeds' transients (90 runs of 3-4 ns at 2 ps steps, 235 unfolded transistors: ring 35, div2 65, outbuf 135) are
~80 %. The band search is 10-12 folded runs.

Planted fault `gate_retiming_bypassed` (`tests/faults/gate_retiming_bypassed.patch`,
applied to a scratch copy of the tree): the gate bench at tt_0p70v_25c read
min_width_pct 5.64 % (phase 10, the first pulse after the exit) and min_swing_pct
63.7 %. Phases 3, 4 and 6-10 each left a pulse under 40 % (phase 5: 40.9 %); phases
0-2 and 11-15 left none narrower than 49.4 %. runt_width fails, so the fault is caught. An earlier run of the faulted gate, from a band run of
4 ns, read 0.00 % (a runt that never crossed vdd/2, swing 27.5 %) at phase 1. Not run
through signoff's fault stage.
