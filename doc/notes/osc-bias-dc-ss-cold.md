# osc and drift benches: no bias operating point from vt = 0 at ss_0p665v_m40c

**Failure:** the osc bench's bias DC (the bias alone, vt swept from 0 to vdd in 1 mV)
finds no operating point at vt = 0 at ss_0p665v_m40c with plain Newton, gmin stepping
first, 1 Gohm shunts or both ('trouble with node xb.enb'; CI run of 0ed4d36, and again
on a scratch copy of the deck: four tries, 679 s, all failed). Range, overlap and the
drift rows could not be measured there.

**Cause (what is known):** Newton from the all-zero start, without gmin or source stepping
(`.option gminsteps=0 srcsteps=0`), fails on the whole bias cell at every corner tried,
not only here: one `op` of the bias deck at vt = 0, NaN at every internal node
(scratch decks from the bench's own header and cells, 3db7c9d): at tt_0p70v_25c too, and
at ss_0p665v_m40c with vt at 0 or 0.333 V, with the vt transconductor and the vtok
comparators' inputs driven apart (0 / 0.333 V either way); ngspice's transient op, which
it still tries, fails too. At the other corners the bench's sweeps are rescued by
dynamic gmin stepping (tt: the sweeps' operating points, bias_dc.log); at ss_0p665v_m40c
from vt = 0 gmin stepping, true gmin stepping, source stepping and the transient op all
fail. 'xb.enb' names only the first internal
node of the subcircuit, not the culprit. Cut down (flat scratch decks, no subcircuit):
the enable inverter, the 128-fin header Nlh and the ladder resistors alone fail plain
Newton at ss_0p665v_m40c (NaN, 'trouble with node enb') and converge at tt; they converge
at ss_0p665v_m40c with Nlh as two 64-fin devices in parallel (the same circuit), with
Nlh at 8 to 64 fins, with Nlh's gate from an ideal source, with Nlh replaced by 55 ohm,
or with the ladder as one resistor of the same total. At tt the same cut fails once the
vf mux is added (select inverters and pass devices), and converges with Nlh replaced by
55 ohm; with the mux cut to the two series 48-fin nmos on vf's path it still fails, and
converges with the second of them (ma to vf) replaced by 150 ohm.
The whole cell with Nlh split in two halves still fails from vt = 0 at ss_0p665v_m40c
(the bench's own deck, every fallback: 'trouble with node xb.enb'). So a single device
is not the whole cause: the start from all zeros meets a NaN in a BSIM-CMG evaluation on
Newton's path, and which parts of the cell take it there moves with the corner and the
sizes (as in bias-op-nan-ss-cold-high-supply.md). The device expression is not found.

**Fix (benches/osc.py, bias_levels):** the bias DC is tried as whole decks in a fixed
order (TRIES), the first that converges kept: plain from vt = 0 (as before; it solves at
the other corners, and at tt the sweep down from vmid can fail at the low trip), then
1 Gohm shunts and noopiter from vmid's 1 mV grid point outwards (down to 0, up to vdd,
joined on the same grid: the same vt points), then the six other combinations. No
corner is named. Each failed try costs a whole deck (190 s here), so the likeliest come
first. The bench prints which try solved it ('bias DC: operating point from ...', with
the try's number). The drift bench's trip seeds (bias alone at mc = 1) try first the one
that solved the nominal bias DC, then the same order. Where every try fails, the last
try's error fails the bench. At tt, 1 Gohm shunts on the same deck moved vbn by 0.008 mV,
vbp 0.083 mV, vfn and vfp < 0.03 mV, vf 0.011 mV, trip_lo < 0.001 mV, trip_hi 0.021 mV
(scratch decks of the earlier attempt, 846d993).

**Runs** (`ELAQON_JOBS=1 signoff sim signoff/elaqon.toml osc --corner C --out DIR`,
working copy on 3db7c9d with this change: the committed benches/osc.py but for one
comment's wording and one line's wrapping; wall times on a machine shared with other runs):

| corner | bias DC from | cover_lo_ghz | cover_hi_ghz | overlap_pct (band) | real points | wall |
|---|---|---|---|---|---|---|
| ss_0p665v_m40c | rshunt=1e9 noopiter, from vmid (try 2) | 2.4616 | 10.4754 | 232.96 (3) | 11, none shunted | 558 s |
| tt_0p70v_25c | plain, from 0 (try 1) | 2.9426 | 11.8768 | 367.74 (3) | 7, none shunted | 193 s |

At ss_0p665v_m40c: trips 0.2095 / 0.4515 V, vlo 0.2365, vmid 0.3310, vhi 0.4256 V,
surrogate deviation at most 0.052 %; the failed first try took 190 s, the second 20 s.
The tt figures are those of the README's tt column (2.943, 11.877, 367.7).

**Drift at ss_0p665v_m40c: still fails.** `ELAQON_JOBS=2 signoff sim signoff/elaqon.toml
drift --corner ss_0p665v_m40c` (the same working copy, 1920 s of the 45-minute limit): the
nominal bias DC and sweep passed as above (330 s); of the trip seeds, 21 of the first 28
converged on the nominal's try, 6 on a later one (rshunt=1e9 from 0; plain from 0 twice;
plain, noopiter or rshunt=1e9 from vmid), a failed try about 1-3 minutes; seed 23
failed all eight tries (the last: rshunt=1e9 from vmid, NaN at vt = 0.195 V on the way down) and
failed the bench, so the drift margins, the comparators' sigma and the four conditions'
bias DC were not reached. Not run: the other corners with this change.

**More from scratch decks** (the bench's ss_0p665v_m40c header and cells, ngspice 45, a
second look at the same failure): a failed `op` of the bias alone took ~55 s, nearly all in
the transient op that ngspice tries last, started from the NaN state (itl1 1-3 changed
nothing); raw Newton from vt = 0 still went NaN with 1 Gohm or 1 Mohm shunts on every
node, so no node floats; each of the cell's 31 device kinds alone gave no NaN on a +-2 V
grid at every terminal, nor at a few mV; a power-up transient from zero ran clean to
100 ns in 20 ps steps but went NaN between 1 and 10 ns in 200 ps steps: large Newton
steps meet the NaN (the kit's BSIM-CMG has no step limiting). Seed 23's sweep from vmid
stops at its own low trip on the way down (0.1951 V with 0.1 mV steps, itl2 500 alike).
Not compared: the low trip read coming down from vmid (the second try) against the one
read going up from 0, should the comparator hold a little hysteresis there.

**Open:** a start for the bias DC that does not depend on Newton's luck: find the NaN
(a BSIM-CMG evaluation; the cut decks above are a start), or give the cell's nodes a
defined DC path from zero. Until then the drift rows at ss_0p665v_m40c are not measured.
