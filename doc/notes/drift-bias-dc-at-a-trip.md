# drift run: the bias DC does not converge with vt on a vtok trip (fixed)

**Run:** `python3 benches/osc.py --corner tt_0p70v_25c --drift`, the condition -40 C,
0.735 V: build/osc/tt_0p70v_25c/drift_m40_735/bias_dc.sp.

**Failure:** plain Newton fails at every vt (NaN at the all-zero guess); the fallback, a DC
sweep of the supply from 0.3 V for each vt, converges for vt = 0.35, 0.48, 0.735, 0.33 and
0.37 V but stops at vdd = 0.698 V for vt = 0.22 V, with steps of 5, 2.5 or 1 mV alike.

**Cause:** the vtok trips are ladder ratios of vdd (0.22 V at 0.7 V). Sweeping the supply
with vt held at 0.22 V carries the low trip through vt near 0.7 V: the comparator sits at
its decision point, where its DC solution is ill-posed, and Newton gives up there.

**Fix:** not yet. Options: reach vdd with vt at vmid and then sweep vt to the trip (the
sweep's first point is a fresh operating point in ngspice, so this needs the same
continuation twice), or judge the band edges a few millivolts inside the trips. Until
then the drift rows stand in signoff/pending with the figures of the earlier run.

**Fixed (bench):** the supply sweep of the fallback now carries vt as the same share of
the supply that it has at vdd (a VCVS on the supply, its gain altered for each vt), so
vt never crosses a trip on the way up: the trips are ratios of the supply too. Run:
`python3 benches/osc.py --corner tt_0p70v_25c --drift` after the change: the drift run
converged at all four conditions and printed vt 0.159-0.653 V (bands 9, 11, 8 and 11
picked), still outside 0.22-0.48 V (doc/notes/vco-supply-drift.md).
