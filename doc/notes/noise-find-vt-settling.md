# noise: the 7.0 GHz vt read before the real bias had settled

**Run:** `find_vt` of `benches/lib/noise.py` (first version), tt_0p70v_25c, band 9: vco,
the real bias and the real div2 and outbuf inputs, vt stepped through 0.25, 0.35 and
0.45 V with 0.3 ns of settling a level (build/noise/dev).

**Failure:** f(0.35 V) read 7.073 GHz where a later run, settled, read 7.119 GHz, and the
vt for 7.0 GHz came out 0.3372 V instead of 0.3301 V: the ISF run would have run the ring
about 0.7 % fast.

**Cause:** the bias's vbn and vbp are diodes of about 2.5 kohm loaded by the 3 x 240 fins
of the ring's starving gates, so they settle with a time constant of 0.3-0.5 ns after a
vt step (as `osc-real-bias-settling.md` found for the osc bench). A step of a source in
series with the ring's gates (the vbn and vbp gains) is first absorbed by the bias node
and reaches the ring at the same pace.

**Fix:** each level settles 1.6 ns and is read twice, 0.8 ns apart; the larger difference
of the two readings is returned as `settle_err` (1.1e-4 of f with 2.5 ns of settling in
the dev run; the estimate's own value is in its figures).
