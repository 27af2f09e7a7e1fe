# bias: vtok's comparators of two stages (the high trip stuck at the hot corners); the bias DC's start

## Failure

The drift bench stopped at both hot corners on a trip seed whose vtok never fell
('vtok crosses vdd/2 1 times up, 0 down', seed 6), and the trips' sigma (16-26 mV, 43 mV
for the low trip at ff_0p735v_125c) took 50-130 mV off the window in the drift margins.
Measured again on the cells of 0ab7c17 (bias alone at DC, vt swept 0 to vdd in 1 mV, 30
seeds at mc = 1, the osc bench's own `bias_levels`; runs "before" below): at
ff_0p735v_125c four seeds of 30 never cross both ways (6, 11 and 17 never fall, 19 never
rises) and one seed's low trip sits at 0.053 V; at ss_0p665v_125c two (6 and 19).

## Cause

Each comparator's first stage drives a skewed inverter whose threshold is a fixed level,
not the stage's balance point. The first stage's output swings only between a rail and
its own tail: the high trip's output (nmos pair, pmos mirror) cannot fall below the tail
node, ~0.437 V at ff_0p735v_125c, and the inverter after it trips at ~0.48 V: 43 mV of
margin that rests on two single devices (the inverter's pair, ~14 mV sigma between them)
and on the tail's level, which moves with the corner. The low trip's inverter has the
same form at the other rail. The mirror loads were single 2-fin devices in weak
inversion, whose offset reached the input at about gm_load/gm_in ~ 1, so 20 mV of a
device's threshold moved the trip by ~20 mV.

## Design (cells/bias.sp, vtok section)

- **Second stage referred to the first stage's reference branch.** The second stage is a
  copy of the first stage's diode (reference) side, 16 units on a resistor equal to the
  diode side's, its gate on the first stage's output, against a source of half the tail's
  current. Where the output equals the diode side's voltage the copy carries the diode
  side's current, which is half the tail's at balance, so the second stage switches where
  the pair balances, whatever the tail's level or the corner. Its output swings rail to
  rail into the NOR (lok, hx); the skewed inverters are gone.
- **Half the tail's current, matched by resistors.** The tail is 16 units on one shared
  resistor (Rlt, Rht 36 kohm), the second stage's source 8 of the same units on twice it
  (72 kohm): both from the same gate (pb, pbn), so their ratio is set by unit counts and
  resistors, and the mismatch of the units is divided by 1 + gm R.
- **Loads in degenerated units.** Each side of each mirror is 16 units (lvt, l 80n, 1 fin)
  on its own shared 50 kohm resistor (~60 mV at tt, 1.2 uA, gm R ~1.5): the loads' offset
  reaches the input divided by ~2.5.
- **Input pairs of 32 units a side** (~5 mV of offset over a pair, 7 mV with 16). The low
  trip's pmos pair is lvt (was slvt): with the degenerated loads la sits ~50 mV higher,
  and at ss_0p665v_125c the slvt pair's tail node sat only 43 mV above la; with lvt it
  sits 67 mV above (nodes below).
- Power-down: lok and hx each held low by a minimum nmos on enb (their source and sink
  are off with pb at vdd and pbn at vss), so vtok stays low and no node floats.

Headroom at the trip points (scratch DC sweep from vmid, 0.5 mV steps; volts):

| corner | tl - la (low pair's Vsd) | vdd - tl (tail and Rlt) | ha - th (high pair's Vds) |
|---|---|---|---|
| ss_0p665v_125c | 0.318 - 0.251 = 0.067 | 0.347 | 0.458 - 0.383 = 0.075 |
| ss_0p665v_m40c | 0.442 - 0.306 = 0.136 | 0.223 | 0.362 - 0.289 = 0.073 |
| ff_0p735v_125c | 0.323 - 0.223 = 0.100 | 0.412 | 0.539 - 0.461 = 0.078 |

## Figures

Trips: the osc bench's `bias_levels` (the bias alone at DC, vt swept from 0 to vdd in
1 mV; trips where vtok crosses vdd/2, read to +-0.5 mV) at mc = 0 and over seeds 1-30 at
mc = 1, through a scratch driver that calls benches/osc.py's functions (one ngspice at a
time, ELAQON_JOBS=1; the trip seeds start with the nominal's try, as `trip_sigma`).
Before: cells of 0ab7c17. After: cells of 282f382. Targets: the ladder's taps t22 and
t48 at the corner (ratios of vdd).

| corner | targets t22 / t48 (V) | before: nominal trips (solved by) | before: 30 seeds, sigma lo / hi, means, crossings, solved by | after: nominal trips (solved by) | after: 30 seeds, sigma lo / hi, means, crossings, solved by |
|---|---|---|---|---|---|
| tt_0p70v_25c | 0.2199 / 0.4798 | 0.2215 / 0.4785 (try 1) | 24.95 / 20.06 mV; means 0.2192 / 0.4754; both ways 30 of 30; 28 try 1, 2 try 2 | 0.2195 / 0.4795 (try 1) | 5.55 / 6.15 mV; means 0.2178 / 0.4794; both ways 30 of 30; 27 try 1, 1 try 2, 2 try 3 |
| ss_0p665v_125c | 0.2083 / 0.4545 | 0.2195 / 0.4515 (try 1) | 26.43 / 15.98 mV; means 0.2171 / 0.4470; both ways 28 of 30; 2 no crossing, 28 try 1 | 0.2085 / 0.4545 (try 1) | 5.46 / 6.19 mV; means 0.2067 / 0.4541; both ways 30 of 30; 30 try 1 |
| ss_0p665v_m40c | 0.2081 / 0.4540 | 0.2095 / 0.4515 (try 2) | 23.57 / 17.12 mV; means 0.2088 / 0.4466; both ways 29 of 30; 1 no operating point, 2 try 1, 23 try 2, 1 try 4, 1 try 6, 1 try 7, 1 try 8 | 0.2085 / 0.4544 (try 1) | 5.69 / 6.53 mV; means 0.2059 / 0.4538; both ways 30 of 30; 28 try 1, 1 try 3, 1 try 4 |
| ff_0p735v_125c | 0.2315 / 0.5050 | 0.2266 / 0.5115 (try 1) | 43.34 / 19.08 mV; means 0.2174 / 0.5097; both ways 26 of 30; 4 no crossing, 25 try 1, 1 try 2 | 0.2315 / 0.5045 (try 1) | 5.44 / 6.10 mV; means 0.2298 / 0.5045; both ways 30 of 30; 30 try 1 (the drift bench below) |
| ff_0p735v_m40c | 0.2312 / 0.5044 | 0.2315 / 0.5035 (try 1) | 24.64 / 19.17 mV; means 0.2299 / 0.5004; both ways 30 of 30; 23 try 1, 6 try 2, 1 try 4 | 0.2315 / 0.5045 (try 1) | 5.92 / 6.56 mV; means 0.2290 / 0.5040; both ways 30 of 30; 28 try 1, 2 try 2 |

"try N" is the N-th of the bench's TRIES (1: plain from vt = 0; 2: 1 Gohm shunts and
noopiter from vmid; 3: noopiter from 0; 4: shunts from 0; 6: plain from vmid; 7: noopiter
from vmid; 8: shunts from vmid). The seeds start with the try that solved the nominal (as
`trip_sigma`), so before at ss_0p665v_m40c they started with try 2 and their try-1 count
does not compare. "No crossing": vtok never crosses vdd/2 one way inside 0..vdd (the
failure). Sigma and means are over the seeds that cross both ways. After, every seed of
every corner lies within 2.9 sigma of its targets (worst: the low trip at
ss_0p665v_125c, 2.90; elsewhere <= 2.6), the seeds' means sit 1.6-2.2 mV under t22 and
0.2-0.5 mV under t48, and the nominal trips within 0.5 mV of their targets (the 1 mV grid).

Commands: before, a copy of 0ab7c17's benches, cells and model under build/, `ELAQON_JOBS=2
python3 build/trips.py CORNER` (ss_0p665v_m40c with ELAQON_JOBS=1: 2902 s); after,
`ELAQON_JOBS=1 python3 build/trips.py CORNER` on 282f382 (tt 20 min, ss_0p665v_125c 12,
ff_0p735v_m40c 12, ss_0p665v_m40c ~28 min in two parts, on a machine at load ~20). The
driver (not committed) calls `osc.bias_levels` for the nominal and each seed exactly as
`trip_sigma` does and prints each seed's trips and try.

Power: the bias's supply current at vmid (DC sweep, en high) 591.34 -> 592.00 uA at
tt_0p70v_25c (+0.5 uW), 588.39 -> 589.20 uA at ss_0p665v_m40c (+0.5 uW).

The ring's currents do not move: `python3 benches/lib/rundeck.py
benches/blocks/bias_levels.sp --corner tt_0p70v_25c --cells bias` on 0ab7c17's and
282f382's cells gives vbn_vmid 0.318582 / 0.318582 V, vbp_vmid 0.335481 / 0.335481 V,
vfn_vmid 0.321178 / 0.321178 V, vfp_vmid 0.333305 / 0.333305 V (the fine spans 81.179 and
110.915 mV both), Iref 4.99948 / 4.99947 uA; the supply current with en high 591.591 ->
592.249 uA, with en low 31.4455 -> 31.4458 uA.

Drift at ff_0p735v_125c, `ELAQON_JOBS=1 signoff sim signoff/elaqon.toml drift --corner
ff_0p735v_125c --out build/drift_ff125` on 282f382 (1113 s wall on a shared machine,
load average ~20; the bench's own bench_seconds_with_drift 1112): the trip seeds all
cross both ways (before: the bench stopped on seed 6), vtok_lo_sigma_mv 5.444,
vtok_hi_sigma_mv 6.103, seed-mean shifts -1.669 / -0.035 mV, all 30 seeds solved by
plain Newton from vt = 0; **drift_margin_low_mv -26.34** (band 10 picked at -40 C /
0.665 V, held at 125 C / 0.735 V: vt 0.2215 V) and **drift_margin_high_mv -31.16** (band
15 picked at 125 C / 0.735 V, held at 125 C / 0.665 V: vt 0.4693 V). The comparators now
take 16-18 mV off each end (three sigma), against 57-130 mV before; what is left is the
ring's supply gain at a vt that is a ratio of vdd (doc/notes/drift-margins.md; the fine
path referred to vmid and OTA2's loads are their own changes). The -40 C / 0.665 V
condition's bias DC took the fourth try (rshunt=1e9 from 0; 10.7 of the 18.5 minutes).
Not run: the drift bench at the other four corners.

## The bias DC's start (plain Newton), not fixed

What the runs show (scratch decks, ngspice 45, the kit's models; `.option gminsteps=0
srcsteps=0` is Newton alone, the default is Newton, then dynamic and true gmin stepping,
source stepping and the transient op, which is the bench's "plain" try):

- Newton alone fails on the whole bias at vt = 0 at tt_0p70v_25c as at ss_0p665v_m40c,
  on the old cell and the new (NaN at every node), and still with itl1 = 1000. At tt the
  bench's plain try solves only because ngspice's dynamic gmin stepping does
  (log: 'Starting dynamic gmin stepping ... completed', 1.7 s old cell, 3.1 s new).
- Two devices are enough: one lvt inverter (2 fins a side, input at vdd, nothing else)
  fails Newton alone in 100 iterations at ss_0p665v_m40c and converges with itl1 = 1000,
  with vntol = 1e-4, or with 1 Mohm from its output to vss; at tt it converges. The
  inverter driving one pmos gate fails at tt with 1 or 128 fins and converges with 2, 8 or
  32; at ss_0p665v_m40c it fails with 2, 8 or 128 and converges with 1 or 32 (an nmos gate
  instead: fails with 8 and 32 at tt, 8 and 128 at ss_0p665v_m40c). Pass or fail does not
  follow the size monotonically, and the output node is neither floating nor bistable:
  it is Newton's path through the kit's BSIM-CMG devices (no step limiting), as the earlier
  notes found (osc-bias-dc-ss-cold.md, bias-op-nan-ss-cold-high-supply.md).

So no circuit change tried here makes the cell's operating point a matter of Newton
alone; which corner and seed needs the bench's retry ladder moves with unrelated sizes.
The counts of the new cell (table above, "solved by") are what this cut measured, not a
fix: the nominal deck at ss_0p665v_m40c solved on the first try (the old cell needed the
second), 28 of its 30 seeds solved by try 1, seed 8 by try 3 and seed 23 (no operating point on any try before) by try 4; at tt 27 of 30 by try 1 (28 before), at ff_0p735v_m40c 28 (23 before), at ss_0p665v_125c and ff_0p735v_125c all 30 (28 of the 28 that crossed, and 25, before). Next: find the step at which the first NaN appears (the
evaluation of one device at the voltages of Newton's second or third iterate), which
needs iterate-by-iterate node voltages that ngspice's batch mode does not print.
