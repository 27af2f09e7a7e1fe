# loop bench: the whole deck stalled at each reference edge's corner

**Run:** the restart deck of `benches/loop.py` (the whole transistor deck, ring started
with the loop held), tt_0p70v_25c, reference from a `pulse` source with 37.5 ps ramps.

**Failure:** "Timestep too small; time = 3.5e-09 ... trouble with node vratio0#branch" at the
start of the second falling ramp of the reference; moving the pulse by 0.1 ns or by 0.37 ps
moved the stall with it; gear integration and 0.5 ps steps did not cure it.

**Cause:** the ramp's corners are breakpoints at which ngspice cuts its step; with the
whole deck switching there it cut to 1e-24 s and gave up. (The reported node is only the
largest Newton error at that moment.)

**Fix:** the bench's reference is a smooth source, vdd/2 (1 + tanh(k sin(2 pi fref t))),
with k set so that its 10-90 % edge is `ref_edge` (30 ps), still through `ref_rs` onto
`ref_cwire`. It has no corners and no breakpoints; the run went through.
