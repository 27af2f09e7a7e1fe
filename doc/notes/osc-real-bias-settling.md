# osc bench: the real runs' operating point at a trip, and the real bias's slow settling

**Runs:** scratch decks under /tmp for the real runs of `benches/osc.py` (the
range and overlap figures judged with the real bias and the real div2 and
outbuf loads), band 3 at tt_0p70v_25c, vt stepped through 0.22, 0.35 and 0.48 V, 3 ns a
step; the same band on the surrogate (vbn and vbp from the bias DC through 1 kohm, the
loads as 0.528 fF).

**Failure 1:** the deck that held vt at 0.22 V for its operating point aborted at 0.12 ps
('Timestep too small, trouble with node vvt#branch'), after gmin stepping.

**Cause 1:** 0.22 V is the low vtok trip (a ladder tap at 0.22 V at tt): the comparator
solves at its decision point, where its DC solution is ill-posed, as in
`drift-bias-dc-at-a-trip.md`. Not isolated further.

**Fix 1:** vt holds 0.35 V for the operating point and ramps to the first point in 20 ps
while the ring starts. At the trips in the transient, the runs went through at all five
corners.

**Failure 2:** with the real bias the ring's frequency settles slowly, both after the start
and after each vt step: 9.82 GHz in the first cycle, still +0.45 % at 0.68 ns, 9.4695 GHz
once settled; after the step from 0.35 to 0.22 V 8.75 GHz at 0.33 ns (+4 %), within
0.01 % only after about 1.75 ns. The time constant is about 0.3 ns. The surrogate
settles to 0.05 % in 0.35 ns. The old whole-bias run (`full_run`) measured from 0.65 ns
after the start, so its `fullbias_dev_pct` of +0.122 % at tt was mostly this settling.
Run settled, the figure is -0.017 %.

**Cause 2:** measured, not taken apart: the bias's vbn and vbp nodes (diodes loaded by
the 3 x 240 fins of the starving gates, with the fine path's mirrors) and the ring's
average current, which the operating point (ring stopped) does not include, settle
more slowly through the real bias than through the surrogate's 1 kohm.

**Fix 2:** each real point settles 2.0 ns (`SETTLE_REAL`). A settling check then
compares the frequency of the first 3 cycles with that of the 5 measured ones. Above
0.05 % the band reruns with twice the settling, and after that the bench fails. In the
five-corner run the largest check was 0.011 %.

**Speed:** ring, bias, div2 and outbuf take 11.5 ms a step (105 s for 9 ns) against
1.07 ms on the surrogate. The real decks fold the parallel unit instances at mc = 0
(`spice.fold_units`, 286 devices as 171), as the loop bench does. The folded run took 64 s
against 105 s and agreed with the unfolded one to 1.3e-5 at all three vt. A real point
costs 20-35 s.

**Result, the surrogate against the real runs** (`python3 benches/plot_tuning.py
/tmp/osc/tuning_try.png --jobs 2`, i.e. benches/osc.py at each corner, on e7b279d's
cells with this change of benches/osc.py, 2026-12-21). The surrogate missed by at most
0.067 % at any rerun point. The largest miss is at band 31, vt 0.22 V (the slowest
point), and every other point is within 0.04 %. The
overlap figure magnifies a point's miss by f over the band step (x 20-40): the largest
difference in overlap was 497.70 % (surrogate) against 500.17 % (real) at
ff_0p735v_m40c. No figure changed its setting band. The takeover check reran pair 1-2 at
both ff corners and pair 5-6 at ss_0p665v_m40c, and the least pair stayed 3-4. No design
change was needed.
