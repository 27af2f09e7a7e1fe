# loop bench: the model is slower than the transistor loop (model agreement, N1)

**Run:** `make run` (benches/loop.py at 0d8ebd4, tt_0p70v_25c: band 9, code 21, start
+72.0 ps). It printed `step_error_pct` 11.04 (largest at comparison 5),
`fit_gain_err_pct` -18.13 and `fit_damping_err_pct` -18.39. The fitted loop gain was
59.99 MHz for the deck and 49.11 MHz for the model; the fitted damping was 9.02 and 7.36.
The deck undershoots to -23.6 ps at comparison 6, and the model to -16.5 ps.
The N1 row holds each fit within 10 %, so this run misses it.

**What the fit says.** The fit (`fit_loop` in benches/loop.py) scales the pump-times-ring
gain by a and R1 by b. For the deck it finds a = 1.00 and b = 1.23. For the model it finds
a = 1.01 and b = 1.00. The integrating path agrees. The deck acts as if its proportional
path were 20 % stronger, or as if it had more loop delay; over these few cycles the two
look alike.

**Two causes, both found in the bench's own runs (scratch copies of its decks):**
1. *The pump after pump_en.* In the deck, the first comparison (72 ps) put 4.10 fC into
   the filter. The settled pump gives 3.5 fC for that offset. Replaying the deck's first
   errors in the pump deck 1.95 ns after the release gave 4.16, 3.37, 1.70 and 0.44 fC.
   Replaying them 8 ns after the release gave 3.52, 2.83, 1.57 and 0.42 fC. When
   pump_en rises, cp's vbp jumps +41 mV, undershoots to ~9 mV below its settled value,
   and takes ~8 ns to settle; vbn dips 5.5 mV. So the sources run ~20 % strong for
   the first two periods. The bench now prints this as `pump_release_excess_pct`
   (19.7 at tt). The model's pump has no such term: its currents are the settled ones.
2. *The ring follows vt with a lag.* After a +20 mV vt step the ring's frequency settles
   with a time constant of 247 ps: the bias's fine path to vbn and vbp. The bench prints
   it as `ring_lag_ps`. The model's ring follows vt at once; its only loop delay is t_div
   (78 ps).

Each term was put into the model, with the run's own inputs (model_params.json): the
extra charges added to the first five comparisons, and the lag as added loop delay (t_div
raised):

| added to the model | step_error_pct | fit gain | fit damping |
|---|---|---|---|
| nothing (the bench's model) | 11.0 | -18.1 % | -18.4 % |
| the first comparisons' extra charge | 6.5 | -10.9 % | -12.5 % |
| 247 ps of delay (one ring lag) | 10.2 | -13.2 % | -12.4 % |
| both | 3.3 | -5.3 % | -5.8 % |
| the extra charge and 494 ps of delay | 1.6 | +1.5 % | +2.4 % |

So the two effects account for the gap. The rest of the model (filter, pair charge, kick,
Kv at the lock point, t_div) matches the deck.

**Fix (as first planned, owners named):**
- cp (analog helper): keep vbp and vbn settled across pump_en. The bit gates now switch
  from the rail onto vbn and vbp when en rises, and they take their charge from those
  nodes. Either switch only the steering (the currents go to dmy while en is low), or
  hold the bit gates on vbn and vbp and gate the output. The pump deck's
  `pump_release_excess_pct` is then the check.
- model (model helper): a first-order lag of the ring's frequency on vt, of the measured
  `ring_lag_ps` (or the equivalent loop delay), in model.zloop and model.linear. The
  bandwidth and peaking rows use the same loop.
- Until both are in, the loop bench's fit rows stand as measured; nothing in the bench
  corrects for them.

## The ring's lag in the model (7c0a803 and on)

The model now carries the lag: `tau_ring` (model/params.py), an exact first-order lag of
the ring's level on vt in model.zloop and a fourth pole in model.linear (doc/model.md). The
loop bench feeds its own `ring_lag_ps` to the model and to both fits, now read by a
first-order fit to the ring's periods after each step (`model.measure.step_lag`: 264 ps at
tt, where the old log-slope read 247 ps).

**Run:** `signoff sim signoff/elaqon.toml loop --corner tt_0p70v_25c` at 5bf81c6 (a clone;
cells as at 0d8ebd4 but lf R1 12.6 kohm, and the pump still the first cut, 2.3 uA a code:
code 21 gave 48.6/50.3 uA). Band 9, code 21, start +72.0 ps; `pump_release_excess_pct`
19.7, `ring_lag_ps` 264.4. It printed `step_error_pct` 9.52 (largest at comparison 4),
`fit_gain_err_pct` -8.92 and `fit_damping_err_pct` -8.82 (deck 49.2 MHz and 7.33, model
44.9 MHz and 6.68), `phase_error_ps` 2.756. Both fit rows are met with the lag in; what
is left of the gap is the pump's release excess (cause 1), as the table above predicted
(-5.3 % with both terms in). The loop run took 2230 s of wall time, on a machine shared
with other helpers' runs.

The run before it (7c0a803, the same cells) stopped on the whole deck's operating point:
doc/notes/loop-reference-phase-at-start.md.

## After the pump's rework (46f5d45)

**Run:** `signoff sim signoff/elaqon.toml loop --corner tt_0p70v_25c` from a clone of
46f5d45 (the pump of 1.0 uA a code, reworked; cells/bias.sp still that of b501893), with
ELAQON_JOBS=1. Band 9, code 21 (18.5/19.4 uA up/down), start +75.7 ps, `ring_lag_ps`
264.4. It printed `pump_release_excess_pct` 36.9 (19.7 with the first-cut pump),
`q_kick_fc` -1.29 (-0.42 before), `step_error_pct` 15.71 (at comparison 5),
`fit_gain_err_pct` -16.65 (deck 20.3 MHz, model 16.9 MHz), `fit_damping_err_pct` -8.51,
`phase_error_ps` 4.572. The gain row misses again: the pump's first comparisons after
pump_en still deliver more charge than its settled currents, now by more, and the
release kick is three times larger. The lag is in the model; what is left is cause 1, in
the pump (cells/cp.sp, the cp helper's). doc/plots/lock_transient.png is this run
(`python3 benches/loop.py --replot RUN_DIR --plot doc/plots/lock_transient.png`, from the
run's own loop.dat and errors.csv). The loop run took 2010 s of wall time.

The model bench's kick deck at the same cells (`python3 benches/pll.py model`, tt, from
the same clone) read q_kick +0.0013 fC at code 16 with the pfd's inputs grounded, against
the loop bench's -1.29 fC at code 21 from its own release deck (vt preset switch, the
started deck); the two decks' release differ and were not reconciled in this session.
