# model bench: the start-up deck stopped where the bias's coarse filter short ends

**Run.** `signoff sim signoff/elaqon.toml model --corner tt_0p70v_25c` on the working tree
of ff580a5 with the second-cut bias and vco (cells/bias.sp with ring_en, the coarse filter
150 kohm x 5 pF at the ring's gates, its short for ~0.28 us after en and after ring_en;
start-up deck run to 3 us, ring_en one reference period after en). The start-up deck's
bias run stopped by trapezoid, with and without gmin stepping: "Timestep too small; time =
2.96655e-07 ... trouble with node xb.enb", 287 ns after en, where the short's one-shot
(weak rvt gates, slow edges) ends.

**Cause.** The family of doc/notes/modelbench-startup-step-bound.md: the deck bounded the
step only over the first 80 ns after en (`EN_BOUND`); after that it stepped up to 0.5 ns,
and a step of that size across the one-shot's slow edge lost Newton.

**Fix (deck).** A second span of the same breakpoint train, 20 ps from 80 ns to 600 ns
after en (`SHORT_BOUND`: the short ends 0.18-0.4 us after its edge over the corners'
spreads), and only the four gates saved. The deck alone at tt_0p70v_25c (a scratch script,
not committed) then ran the plain en edge by trapezoid: 367 s of analysis for the bias run
(156486 points), 18 s for the ring.

**A second error found on the way.** That run read the ring 1.00038 of its settled value
at 3 us, with vbn 0.17 mV above the levels deck's DC value: not a tail of the filter, but
the levels deck's 1 Gohm shunts (there for its sweeps' convergence), which moved vbn by
-0.18 mV behind the 150 kohm filter resistor (an operating point of the same circuit
without them: 0.3207356 V; with them: 0.3205578 V). Fix (5320d44): the coarse gates from
their own operating point without the shunts. The fine gates still come from the shunted
vt sweep; a bias + vco run without shunts (the ring_restart deck, band 9, vt 0.3703 V,
cells of 069cb1f) read them ~0.2 mV (vfn) off it, worth ~0.08 % of the ring's frequency:
the 0.05 % readings below carry that much.

**After the fixes.** `signoff sim signoff/elaqon.toml model --corner tt_0p70v_25c`, code of
5320d44, the second-cut cells as they stood before 069cb1f (bias without Rt25g):
startup_ratio 0.237 at 1-8 ns, 1.210 at 50 ns (the fast start overshoots), 1.0076 at
160 ns, 1.00039 at 275 ns, 1.00006 at 1 us, 0.99985 at 3 us; startup_t_1pct_ns 160,
startup_t_0p05pct_ns 275; the start-up deck 2 runs, 188076 steps, 389 s of analysis.
