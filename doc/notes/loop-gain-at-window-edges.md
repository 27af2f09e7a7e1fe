# The loop at the vtok window's edges: the trim's average gain is not the local one

**Failure (design review T1, T2).** The gain trim forces vt to vlo and vhi, counts the
band's frequency at each, and divides that average fine gain out of the loop. The band
curves bend: near the top of the window the fine pair is near full steering and the
ring's f(I) is sublinear, so the local gain there is about half the average. A
temperature drift at a held band carries the locked loop towards a trip, and lock holds
until vtok falls; there the bandwidth falls, the peaking rises and the relock after a
standby slows. The bandwidth, peaking and relock rows are judged at the cold start's
lock point only, so no row sees it.

**Cause.** The fine path's transfer (the pair's steering and the ring's f(I)), not the
trim: the trim is exact for the average it measures.

**Fix (not built).** With the drift rows' fourth attempt: a slow second path that
re-centres vt on vmid through the coarse current, or a fine gain within +-20 % of the
trim's average over the qualified window. Until then the model bench prints the figures
at the edges (no row judges them).

## What the model bench computes (`benches/lib/modelbench.py`, `edge_*` lines)

- Points: each corner's own trips from the levels deck, moved inwards by three sigma of
  the comparators' offset (`lo3s`, `hi3s`) and by 5 mV (`lo5mv`, `hi5mv`), beside each
  N's locked vt (`lock`). The sigma is the osc bench's (`benches/osc.py` `trip_sigma`:
  the bias's vtok cone at mc = 1 over mc_seeds seeds, a DC sweep of vt each, the cone's
  nominal trips checked against the levels deck's), run alone after the block decks.
  Where the seeds fail, the 3-sigma points are not run and a line says so.
- At each point and N, with the cold start's band and trimmed code: the band curve's
  secant over vt -+ 2 mV and its ratio to the trim's average (vlo to vhi on that band);
  `model.linear`'s bandwidth and peaking with that gain.
- At N 14 the relock time: `model.zloop.run_loop` with the ring at 7.0 GHz at that vt
  (`f0`: the band curve scaled through that point, as the review took it), the worst pump
  seed's currents, the release kick, the first fb edge at the exit's first-edge error
  (`e_restart`), 500 comparisons (1 us, as the relock scenario); from the exit to phase
  within 10 ps, held to the end (`model.measure.settle_time`). The review timed from
  the first comparison, one period (2 ns) later. The standby's droop is not in it.
- What the figures do not resolve: the bands deck measures each band at the trips, vlo,
  vmid, vhi and 0, 0.3, 0.4 and 0.6 V; between them the model's curve is a monotone cubic.
  A secant a few mV from a trip depends on the cubic's slope at that point of the grid,
  which the segments on either side set (below the low trip, the one from 0 V). The
  figures are the model's, on the curves it runs on. They are not a measurement of the
  ring's slope between the grid's points.
- Cost: the trip seeds took 96 and 122 CPU-seconds (34 and 38 s wall, 4 at once) at
  ss_0p665v_125c and tt_0p70v_25c, the figures 2.5 and 3.3 CPU-seconds: 1.6-2.1
  CPU-minutes a corner.

## Figures

`signoff sim signoff/elaqon.toml model --corner ss_0p665v_125c` on commit e5841ba
(cells of daa2c32), and the same command on a copy of daa2c32's tree, compared key by
key: 225 of its 253 keys print the same value, the 28 others are the decks' seconds, and
the 84 new keys are the `edge_*` ones. The bench took 539 s against 527 s.

ss_0p665v_125c: trips 0.2085 / 0.4545 V, sigma 6.11 / 7.24 mV over 30 seeds. Bands 8,
5, 2 and codes 46, 50, 54 from the cold starts at N 10, 12, 14; the trim's average 3.38,
3.86, 4.19 GHz/V. At the lock point the secant's bandwidth is within 0.1 % of the rows'
(bw_mhz_nNN, from the curve's derivative there); relock_ns, the relock scenario's with
the logic and 0.75 mV of standby droop, reads 50 ns.

| point | vt (V) | Kv / trim's average, N 10 / 12 / 14 | bw (MHz) N 10 / 12 / 14 | peaking (dB) N 10 / 12 / 14 | relock N 14 (ns) |
|---|---|---|---|---|---|
| lock | 0.299 / 0.329 / 0.330 | 1.17 / 1.02 / 1.01 | 25.2 / 22.9 / 22.7 | 0.65 / 0.63 / 0.63 | 52 |
| lo3s | 0.2268 | 1.30 / 1.30 / 1.31 | 27.6 / 28.5 / 28.8 | 0.73 / 0.78 / 0.79 | 40 |
| lo5mv | 0.2135 | 0.87 / 0.87 / 0.88 | 18.8 / 19.5 / 19.7 | 0.69 / 0.67 / 0.67 | 44 |
| hi3s | 0.4328 | 0.56 / 0.55 / 0.55 | 11.8 / 12.1 / 12.1 | 0.91 / 0.90 / 0.90 | 156 |
| hi5mv | 0.4495 | 0.39 / 0.39 / 0.38 | 8.06 / 8.26 / 8.23 | 1.18 / 1.16 / 1.16 | 244 |

Near the high trip the loop falls under the bandwidth rows' 15 MHz at every N, and
5 mV under it the relock passes the 200 ns limit. The review read 50, 168 and 246 ns
from the first comparison on the parameter files of `tests/cases` (its sigma is not
given; this run's puts the 3-sigma point 21.7 mV under the high trip).

tt_0p70v_25c, the same command on e5841ba (793 s with its noise decks; the trip seeds
122 CPU-seconds, 38 s wall; the figures 3.3 CPU-seconds): trips 0.2195 / 0.4795 V, sigma
6.02 / 7.03 mV over 30 seeds. Bands 16, 12, 8 and codes 30, 29, 30; the trim's average
5.05, 5.95, 7.03 GHz/V. relock_ns reads 44 ns. Against the same command on the copy of
daa2c32's tree (703 s), 287 of its 319 keys print the same value and the 32 others are
the decks' seconds.

| point | vt (V) | Kv / trim's average, N 10 / 12 / 14 | bw (MHz) N 10 / 12 / 14 | peaking (dB) N 10 / 12 / 14 | relock N 14 (ns) |
|---|---|---|---|---|---|
| lock | 0.338 / 0.359 / 0.337 | 1.12 / 1.02 / 1.13 | 24.7 / 20.9 / 24.7 | 0.74 / 0.81 / 0.74 | 58 |
| lo3s | 0.2376 | 1.06 / 1.06 / 1.06 | 23.1 / 21.8 / 23.0 | 0.76 / 0.79 / 0.77 | 50 |
| lo5mv | 0.2245 | 0.59 / 0.58 / 0.59 | 12.3 / 11.6 / 12.2 | 1.15 / 1.19 / 1.15 | 88 |
| hi3s | 0.4584 | 0.62 / 0.62 / 0.62 | 13.1 / 12.4 / 13.0 | 1.10 / 1.14 / 1.10 | 148 |
| hi5mv | 0.4745 | 0.45 / 0.45 / 0.45 | 9.40 / 8.94 / 9.32 | 1.38 / 1.43 / 1.39 | 206 |

At tt the loop also falls under 15 MHz at both 3-sigma and 5 mV points near the high
trip, and 5 mV above the low trip. 5 mV under the high trip the relock reads 206 ns, past
the limit (the review read 204 ns, from the first comparison). Peaking stays under
1.5 dB at both corners. The other three corners were not run for this note.

## In the clean-clone run of b7fc752, and a miss at ss_0p665v_m40c

N 14, at the low trip + 3 sigma / the high trip - 3 sigma / 5 mV under the high trip:
23.0 / 13.0 / 9.3 MHz at tt_0p70v_25c, 28.8 / 12.1 / 8.2 at ss_0p665v_125c, - / - / 7.7
at ss_0p665v_m40c, 29.1 / 15.6 / 12.1 at ff_0p735v_125c, 18.1 / 14.2 / 10.8 at
ff_0p735v_m40c; relock 5 mV under the high trip 206 / 244 / 242 / 174 / 164 ns, peaking
there up to 1.76 dB (ff_0p735v_m40c). tt and ss_0p665v_125c read as in the tables above.

**Failure.** At ss_0p665v_m40c the trip seeds did not run: the vtok cone's nominal high
trip, 0.45443 V, lay 0.76 mV from the levels deck's 0.45367 V, past the guard of 0.2 mV
(osc's TRIP_CONE_TOL), so the bench printed the points 5 mV inside the trips only, with a
`not measured` line. The osc bench at the same corner, which checks the same cone against
its own unshunted bias sweep, ran its seeds (sigma 6.24 / 7.36 mV).

**Cause (likely, not yet run apart).** The levels deck sweeps vt with 1 Gohm shunts from
every node (for its sweeps' convergence); at -40 C the comparators' steered-off sides are
held by leakage alone, so the shunts can move a trip by about a millivolt, as they moved
vbn by 0.18 mV before (doc/notes/modelbench-startup-short-end.md).

**Fix (not built).** The model bench checks the cone against an unshunted trip, as the osc
bench does, or takes the trips for the edge points from the cone itself; listed in
`signoff/pending` (`loop_gain_at_window_edges`).
