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
spreads), and only the four gates saved. The deck alone at tt_0p70v_25c (levels, then
startup, the ring's load 0.5 fF; a scratch script, not committed): the plain en edge ran
by trapezoid, 367 s of analysis for the bias run (156486 points), 18 s for the ring.
The ring on the bias's gates against its settled operating point: 0.24 at 1-10 ns (the
ring stopped's gates rising), 1.211 at 50 ns (an overshoot of the fast start), 1.008 at
160 ns (within 1 % from there), 1.00087 at 300 ns, 1.00049 at 1.5 us (within 0.05 % from
there), 1.00038 at 3 us; vbn 0.17 mV above its DC value at 3 us (the tail of the filter's
0.75 us time constant after the short ends).
