# bias: the ring took ~0.5 us after en to reach its frequency (N3)

**Run.** `python3 benches/lib/rundeck.py benches/blocks/bias_startup.sp --corner C --cells
bias,vco` (the bias from its operating point with en low, en rising; the ring's frequency
on the sampled vbn and vbp against its settled frequency; the coarse filter's corner),
cells/bias.sp at 5941a63. The cell before the change (bc7e66f's) was to run through a
scratch copy of the same deck that starts it with en high, takes en low at 5 ns and high
again at 200 ns (its operating point with en low fails at the cold corners,
bias-power-down-weak-nodes.md); see below for what ran.

**Failure.** The coarse current reaches the ring through Rcf Ccf (50 kohm, 2 pF, 1.6 MHz)
and the OTA that drives ao has a 2 uA tail: after en, ao and Ccf slew from vdd at
2 uA / 2.5 pF, ~0.8 V/us, and then settle with the filter's 100 ns time constant, so the
ring's current is far from its value for hundreds of ns (review N3: ~0.5 us). The band search counts from the first cycles after en (N3), so it
would count a ring still speeding up.

**Fix.** A one-shot from en (Rd 180 kohm, Cd 0.2 pF, x rspread x cspread; a nand of en and
en delayed) closes a transmission gate across Rcf and switches on a boost OTA, a 30-fold
copy of the reference OTA, for its length; then Rcf and Ccf are the filter again, so the
corner seen by the loop (R11) is unchanged. The one-shot's driver is weak (rvt, l 80n), so
that the boost fades over a few ns instead of kicking ao as it turns off. The boost's
nodes are held at a rail while it is off (bias-power-down-weak-nodes.md).

**Figures** (runs named in the table; the ratio is f(t)/f(settled) on the same ring, a
sample at 5, 10, 15, 20, 30, 40, 60, 100, 150, 200, 400, 700 and 1000 ns after en):

| corner | run | within 1 % after en | ratio at 10 / 15 / 20 / 30 ns | at 100 / 200 ns | one-shot | coarse corner | supply, en low |
|---|---|---|---|---|---|---|---|
| ss_0p665v_m40c | bench at 48581b9 | 30 ns | 0 / 0.837 / 0.977 / 0.994 | 0.9966 / 0.9984 | 30.1 ns | 1.66 MHz | 1.1 nA |
| ff_0p735v_m40c | bench at 5941a63 (10 ps step bound to 80 ns) | 10 ns | 0.991 / 0.993 / 0.996 / 0.997 | 0.9987 / 0.9997 | 19.3 ns | 2.48 MHz | 2.8 nA |

A ratio of 0 reads a ring too slow to make 12 edges in a 4.5 ns window (the bias not yet
up). After the one-shot a residual 0.3-0.6 % settles with the filter's own time constant
(within 0.1 % by 200-400 ns). The coarse corner once the short has opened is at or under
2.5 MHz, under BW/5 (R11: 3.1 MHz for the lowest BW, 15.7 MHz). Not finished in those runs: tt_0p70v_25c (the bench at 48581b9 stopped after 38 minutes of CPU, unfinished), ss_0p665v_125c and
ff_0p735v_125c (runs of the 5941a63 bench stopped after 30 minutes to free the CPU), and
the cell before the change (its scratch run at tt stopped unfinished after 20 minutes), so
no before figure was measured. Earlier scratch decks
of the same start at tt (/tmp/analog/su_after.sp, a stopped helper's, the cell without
the power-down holds): within 1 % at 30 ns, one-shot 28.7 ns, corner 1.59 MHz.

**Still open.** The ring's copy on ideal sources reads 0.6 % (ss_0p665v_m40c) and 2.1 %
(ff_0p735v_m40c) under the ring on the real bias in a fresh start
(`f_surrogate_error_pct`); the ratios compare the copy with itself, so this offset
cancels. The figures of the model bench (startup_t, startup_ratio) must be rerun. Its own start-up
deck (doc/notes/modelbench-startup-step-bound.md, not this bench) reads ss_0p665v_125c
within 1 % only from 160 ns (0.875 at 20 ns, 0.982 at 40 ns): the fast start falls short
there, and this bench did not finish that corner to check it (open). The bench's run time
at tt (over 38 minutes) is open as well.
