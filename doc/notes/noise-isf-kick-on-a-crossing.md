# ISF deck: a kick on a crossing counted one edge three times

**Seen:** the model bench at tt_0p70v_25c stopped in the jitter estimate with
`FAILED: series 2: an edge is missing or doubled` (model.jitter.kick_shifts), in the faults
run of force_midpoint_undriven (`signoff run signoff/elaqon.toml --only faults` on a clone
of 17228b4 with that fault alone, 2026-12-21). The fault is in the lf, which the ISF deck
does not instantiate; it only moved the vt that find_vt returned from 0.349538 V (CI run of
ec5d022) to 0.349557 V, and with it the ring's phase at each kick.

**Cause:** at that vt one 1 fC kick on n1 landed 0.2 ps after n1's falling crossing of
vdd/2 and pushed the node back across: falling at 12.44824 ns, rising at 12.44845 ns,
falling again. measure.crossings counted both falling crossings and the extra rising one,
so the rising series had a 69 ps and a 75 ps period where one of 143 ps belonged, and the
fit's edge numbering stopped. Whether a kick meets a crossing depends on the ring's phase to
a fraction of a ps, so any change of vt could bring it or take it away.

**Fix:** benches/lib/noise.py's edge_series reads each node's rising and falling crossings
together and drops every pair of neighbouring crossings of opposite sense less than an
eighth of a period apart, so a glitch leaves one edge (its last crossing). Edges next to a
kick are left out of the fit anyway (kick_shifts' guard and settle), so a clean run's
figures do not move: the ISF analysis replayed on the CI run of ec5d022's isf_edges.dat
gives its printed noise_isf_lin_err 0.0135169 again, and on the failed run's data it now
runs (lin_err 0.0170, ring frequency 7.00524 GHz). Known-answer cases:
tests/test_noise_edges.py.
