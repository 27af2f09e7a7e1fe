# duty_high at ff_0p735v_m40c: the ring node's own duty under mismatch

**Failure.** The duty bench (benches/duty.py duty) reads max_pct 55.43 % at
ff_0p735v_m40c, against 55 % (signoff sim on the cells of 891b264): seed 8 at the 5.0 GHz
band, 4.84 points above the nominal 50.59 %. Seeds 8 and 4 set both ends at every corner.

**Split by block** (the second look at it). Two scratch copies of the project at 1e38651,
each with one cell's draws multiplied by 0 (`{0*agauss(0,vt_sigma,1)}` in place of
`{mc*agauss(...)}`: the random sequence, and so every other device's draw, stays as in
the bench), then `ELAQON_JOBS=2 python3 benches/duty.py duty --corner ff_0p735v_m40c
--seeds 8` (seeds 1-8, all three bands); copies and outputs not kept:

| draws | seed 8 at 5 / 6 / 7 GHz (%) | max over seeds 1-8 | sigma at 5 / 6 / 7 GHz |
|---|---|---|---|
| every device (the bench) | 55.429 / 55.341 / 55.259 | 55.43 (seed 8) | 1.45-1.47 (30 seeds) |
| outbuf without mismatch | 55.322 / 55.217 / 55.112 | 55.32 (seed 8, 5 GHz) | 2.42 / 2.36 / 2.31 |
| vco without mismatch | 51.009 / 51.194 / 51.334 | 51.73 (seed 2, 7 GHz) | 0.93 / 1.02 / 1.10 |

**Cause.** 4.7 of seed 8's 4.84 points come from the ring: the current-starved stage's
rise and fall differ under its devices' offsets, so the ring node's own waveform is
asymmetric, and the AC-coupled slicer, which slices at the node's mean (Rf's self-bias),
passes that on. outbuf's own chain (I1-I3, the NAND, 8 units each) adds about 0.4 points
at most. More units in outbuf would not move it; a second self-biased stage would not
either, since it slices a near-square wave at its mean, which for edges of ~20 ps in a
200 ps period corrects only a small share of the error.

**Fix (not built yet).** A duty-correcting loop in outbuf: the output's average (an RC of
a few ns) against vdd/2 steers the slicer's self-bias point through a slow integrator, so
that the static duty error of the ring node, whatever its cause, is divided by the loop's
gain; or the slicer fed from two ring nodes of opposite edges. Either changes outbuf,
which the loop deck, the gate bench and the duty bench all hold, so it comes as the
second attempt's cell change with all three rerun.
