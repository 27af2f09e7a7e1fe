# Loop sizing with the ring's lag on vt

**Status:** the sizing of doc/notes/loop-sizing.md (pump LSB 1.0 uA, G0 912, W 256, R1
12.6 kohm, C1 8 pF, C2 270 fF) still holds with the lag: bandwidth 16.1-29.0 MHz against
15-30 MHz, peaking at most 1.00 dB against 1.5 dB. Nothing in cells/lf.sp or in the
logic's trim constants needs to move for it.

## The lag

The ring's frequency follows vt through the bias's fine path to vbn and vbp with a
first-order lag (doc/notes/loop-model-agreement.md, cause 2). The model now carries it
(`tau_ring`, model/params.py; doc/model.md): in model.linear it is a fourth pole of L(z).

**What was run.** The model bench's ringlag deck (`benches/lib/blockdecks.py`, `ringlag`:
the bias, en high, driving the vco at the lock band, its output loaded by 0.69 fF, vt held
at the lock point -20 mV, then stepped to the lock point, +20 mV and back, 20 ps ramps; a
first-order fit, `model.measure.step_lag`, to the ring's periods after each step) at each
corner, from a clone of commit 0923c61, by a scratch script (not committed) that ran the
levels deck and then the ringlag deck: band and vt the N 14 landing point nearest vmid on
the osc bench's curves below, the load the loads deck's tt figure (tests/cases), not the
corner's own. The three steps of each run agree within 5 %.

| corner | band, vt (V) | tau_ring (ps): mean of the three steps | the steps |
|---|---|---|---|
| tt_0p70v_25c | 9, 0.329 | 262 | 261, 259, 266 |
| ss_0p665v_125c | 2, 0.301 | 316 | 316, 313, 318 |
| ss_0p665v_m40c | 7, 0.363 | 228 | 227, 224, 232 |
| ff_0p735v_125c | 16, 0.385 | 288 | 291, 289, 284 |
| ff_0p735v_m40c | 21, 0.362 | 220 | 217, 217, 226 |

At tt the loop bench's own band run at the lock point (signoff sim ... loop, 7c0a803) read
264 ps with the same fit (247 ps with the log-slope fit it used at 0d8ebd4, which took the
settled frequency from a window that had not quite settled).

## The sweep

`python3 -m model.linear` (model/linear.py at 0923c61) with `--curves CORNER=...` for the
five osc-bench curve files of doc/notes/loop-sizing.md
(build/signoff/model-osc-CORNER/spec/osc/CORNER/osc_curves.csv), its defaults (loop delay
100 ps) and `--tau-ring CORNER=` the lags above. At `--tau-ring 0` it reprints the table of
doc/notes/loop-sizing.md line for line.

| corner | N | bands | code | bw (MHz), no lag | bw (MHz), lag | peaking (dB), lag |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | 10 | 18 | 22-23 | 24.3-25.5 | 24.8-26.1 | 0.71-0.73 |
| tt_0p70v_25c | 12 | 13 | 21-22 | 24.0-25.3 | 24.5-25.8 | 0.72-0.74 |
| tt_0p70v_25c | 14 | 9-10 | 21-23 | 22.7-27.5 | 23.2-28.1 | 0.68-0.76 |
| ss_0p665v_125c | 10 | 9 | 31 | 20.2 | 20.7 | 0.65 |
| ss_0p665v_125c | 12 | 5 | 31 | 23.7 | 24.2 | 0.62 |
| ss_0p665v_125c | 14 | 2-3 | 31 | 15.7-22.2 | 16.1-22.6 | 0.63-0.75 |
| ss_0p665v_m40c | 10 | 13-14 | 31 | 18.5-27.6 | 18.8-28.1 | 0.70-0.89 |
| ss_0p665v_m40c | 12 | 10 | 31 | 19.8 | 20.2 | 0.85 |
| ss_0p665v_m40c | 14 | 7 | 31 | 20.4 | 20.8 | 0.83 |
| ff_0p735v_125c | 10 | 27 | 25-27 | 25.2-27.3 | 25.8-28.0 | 0.71-0.74 |
| ff_0p735v_125c | 12 | 20-21 | 25-27 | 23.3-26.8 | 23.9-27.4 | 0.71-0.77 |
| ff_0p735v_125c | 14 | 15 | 25-26 | 26.0-27.1 | 26.6-27.7 | 0.71-0.73 |
| ff_0p735v_m40c | 10 | 31 | 16 | 28.5 | 29.0 | 0.89 |
| ff_0p735v_m40c | 12 | 26-27 | 17-18 | 23.6-25.4 | 24.0-25.8 | 0.96-1.00 |
| ff_0p735v_m40c | 14 | 20-21 | 17-18 | 24.1-26.3 | 24.5-26.8 | 0.94-0.99 |

The lag adds phase inside the loop, so the closed loop's -3 dB point moves up by about
2 % (0.3-0.6 MHz) and the peaking by 0.01-0.03 dB. The margin at the top falls from
1.5 MHz to 1.0 MHz (ff_0p735v_m40c, N 10, the slowest band at vt 0.288 V, code 16); at the
bottom it grows from 0.7 to 1.1 MHz. Twice every lag (the same run with the lags doubled)
gives 16.4-29.8 MHz and 1.02 dB: the top margin then shrinks to 0.2 MHz. These are the
model's design figures from the osc bench's curves; the rows are the model bench's, from
the logic's own trim in the cosimulation at each corner, with the lag the bench measures
there.

## What this leaves open

- The lags were run on cells/bias.sp as committed at b501893. The bias helper's fast start
  and OTA changes (uncommitted when this was run) touch the reference and the coarse path,
  not the fine transconductor that sets the lag; the model bench measures it again at
  every corner from its own ringlag deck.
- The two ends are not set by G0: the same sweep with G0 880 and 895 (and the lags above)
  gives the same 16.1-29.0 MHz and 1.00 dB, since the top case (ff_0p735v_m40c, N 10)
  still rounds to code 16 and the bottom case (ss_0p665v_125c, N 14) is clamped at 31.
  What would move them is the landing zone's local slope (the ring's bent curves), as
  doc/notes/loop-sizing.md says.
