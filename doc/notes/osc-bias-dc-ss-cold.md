# osc and drift benches: no bias operating point from vt = 0 at ss_0p665v_m40c

**Failure:** the osc bench's bias DC (the bias alone, vt swept from 0 to vdd in 1 mV)
finds no operating point at vt = 0 at ss_0p665v_m40c with plain Newton, gmin stepping
first, 1 Gohm shunts or both ('trouble with node xb.enb'; CI run of 0ed4d36, and again
on a scratch copy of the deck: four tries, 679 s, all failed). Range, overlap and the
drift rows could not be measured there.

**Cause:** the all-zero start at vt = 0 (the bias-op-nan-ss-cold-high-supply.md family).
From vmid the same deck converges: vt swept down from 0.333 V to 0 and up to 0.665 V,
each point from its neighbour, plain Newton, 26 s (scratch deck, trips 0.2095 / 0.4515 V).
Seen on the way: at tt the sweep down fails at the low trip (vt = 0.221 V), where the sweep
up from 0 passes; and at ss_0p665v_m40c with vt held at 0.332 V the fsel-00 sweep's own
first operating point fails plain (it converged with vt at 0.333 V).

**Fix (benches/osc.py, bias_levels):** for each option (plain, noopiter, 1 Gohm shunts,
both), first the sweep from vt = 0 as before, then the sweeps from vmid's 1 mV grid point
outward, joined on the same grid: the same vt points, the same circuit. Where the sweep
from 0 converges nothing changes: tt_0p70v_25c's bias DC with the change gives the same
trips, vlo, vmid, vhi, vbn and vbp to the last digit ('plain, from 0').
The bench prints which start and option solved it.

**Shunt:** at ss_0p665v_m40c the run below solved with `.option rshunt=1e9 noopiter`.
At tt, 1 Gohm shunts on the same deck moved vbn by 0.008 mV, vbp 0.083 mV, vfn and vfp
< 0.03 mV, vf 0.011 mV, trip_lo < 0.001 mV, trip_hi 0.021 mV (scratch decks).

**Run:** `ELAQON_JOBS=2 signoff sim signoff/elaqon.toml osc --corner ss_0p665v_m40c`,
on c0510a5's cells with a working copy of benches/osc.py that tried only the sweeps from
vmid (the committed version tries from 0 first, which fails there, then reaches the same
deck): bias DC from rshunt=1e9 noopiter; cover_lo_ghz 2.4616, cover_hi_ghz 10.4754,
overlap_pct 232.96 (band 3), 11 real points, none shunted, surrogate deviation at most
0.052 %, bench 859 s. Not rerun yet with the committed version, nor the drift bench.
