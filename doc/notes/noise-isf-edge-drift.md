# noise: kicked edges read against one common period left 17 fs of residual

**Run:** an exploratory kick transient at tt_0p70v_25c (vco, real bias, div2 and outbuf
inputs, band 9, vt 0.34 V; 12 kicks of 1 fC on n3, 5 periods apart; build/noise/explore),
read by `model.jitter.kick_shifts` in its first form: one period for all six crossing
series (n1, out, n3, rising and falling), an intercept each, one shift per kick.

**Failure:** 17 fs rms of residual against 2 fs for any one series fitted alone, and the
kicks' shifts moved by about 5 fs with the choice of edges. Fitted alone, the series'
periods differed by up to 3 fs (141.5717 to 141.5746 ps).

**Cause:** the waveform's shape still drifts for tens of ns after the ring starts: the
open bank bits' plates (200 kohm x ~40 fF, about 8 ns) and the bias's nodes settle, so the
rising and falling crossings of a node drift apart by a few fs a period. One common period
cannot hold that.

**Fix:** each series has its own quadratic in its cycle count (intercept, period, drift);
the kicks' shifts stay common to all series (`drift_order=2`). Residual 2.4 fs; the
shifts agree within 2-3 fs whether the edges of the first 1.3 or 2 periods after each
kick are skipped, against shifts of up to 940 fs a fC.

## Again: a kick that overlapped a crossing

**Run:** `python3 benches/lib/noise.py --corner tt_0p70v_25c --band 9 --gain 9 ...` at
c9fd619 (build/noise/tt_sized2): 27 fs of residual where the same plan had given 6 fs the
run before, with vt 0.07 mV apart.

**Cause:** the cumulative shifts had brought a kick on `out` to 0.15 ps after one of out's
rising crossings. The kick is 2 ps wide, so it already moved that crossing, which the fit
took as unkicked; out's rising series alone then left 47 fs of residual and moved the
shifts of the combined fit by up to 74 fs (of up to 1.9 ps).

**Fix:** edges less than 2 ps (the kick's width) before a kick are left out too
(`kick_shifts(guard=...)`, with a known-answer case): 4.6 fs of residual on the same run.
