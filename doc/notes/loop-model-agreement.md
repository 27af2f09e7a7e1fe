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
started deck); the two decks' release differ and were not reconciled.

## The pump's output node floated while held (fdac86f)

**Runs:** `signoff sim signoff/elaqon.toml loop --corner C` at the cells of 04dbdfb (five
corners): `step_error_pct` 23.0 (tt), 12.3, 13.3 (ss 125 C, -40 C), 4.1, 2.5 (ff 125 C,
-40 C); fit gain -27.3, -17.6, -33.1, +4.3, +0.5 %; fit damping -16.8, -9.8, -15.0, -7.4,
-8.0 %; `q_kick_fc` -1.23, -0.62, -0.80, -1.14, -1.60; `pump_release_excess_pct` +38.2,
+22.3, -17.8, +6.8, +38.2.

**Cause** (doc/notes/lf-cp-node-floating-while-held.md): while held, nothing set the pump's
output node; it sat at 0.128 V at tt (scratch copy of the tt run's pump deck), and cp's dmy
buffer and replica servo followed it. At the release it took ~1.2 fC from vt, and the
pump's first pulses ran strong while vbp re-settled over several ns. The whole deck has the
same: its vt fell 3.44 mV by 0.95 ns after the release (the tt run's loop/loop.dat), against
3.45 mV in the pump deck. So the pump deck measured what the deck has; the model carried
the kick but not the excess. The reading that agreement holds where the start is negative fits
this: the pump deck reads the excess with fb late (up pulses), and at the ff corners the
first pulses are down pulses.

**Fix:** in the circuit (cells/lf.sp, Nsp7/Nsp8: the cp node held at the follower's output
while hold is high). The bench, the model and what they compare are unchanged; the loop
bench retries a whole deck's operating point with 0.1 Gohm shunts where 1 Gohm finds none
(doc/notes/loop-restart-op-ss-cold.md, needed at ss_0p665v_m40c after the fix).

**Runs after the fix:** `signoff sim signoff/elaqon.toml loop --corner C --out
build/signoff/loop3_C` from clones of fdac86f (ss_0p665v_m40c: of 4482c7f, the retry), with
ELAQON_JOBS=1, the five corners at once on a shared machine (2330-2460 s each):

| corner | start ps | fit gain deck/model MHz | fit gain | fit damping | step_error_pct | release excess % | q_kick fC | icp up/dn uA | phase_error_ps | static offset ps |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | +70.5 | 16.01 / 14.96 | -6.59 % | -18.01 % | 6.46 (cycle 11) | -5.39 | -0.089 | 17.95 / 18.72 | 3.859 | -1.794 |
| ss_0p665v_125c | +70.6 | 16.79 / 14.83 | -11.68 % | -9.66 % | 5.46 (cycle 11) | -4.46 | -0.149 | 20.72 / 21.69 | 5.683 | -1.638 |
| ss_0p665v_m40c | +69.5 | 16.78 / 16.75 | -0.17 % | -1.65 % | 8.76 (cycle 38) | -3.43 | +0.285 | 30.98 / 32.01 | 13.646 | -4.848 |
| ff_0p735v_125c | -67.7 | 18.16 / 18.65 | +2.68 % | -6.66 % | 4.34 (cycle 4) | -9.43 | -0.370 | 12.14 / 12.59 | 9.976 | +4.145 |
| ff_0p735v_m40c | -70.0 | 17.37 / 17.05 | -1.87 % | -7.58 % | 2.10 (cycle 38) | -5.04 | +0.026 | 18.98 / 19.77 | 10.217 | +3.384 |

`model_agreement` is met at every corner; `model_fit_gain` misses at ss_0p665v_125c
(-11.68 %) and `model_fit_damping` at tt (-18.01 %). At ss_0p665v_m40c the restart and loop
decks ran with 0.1 Gohm shunts (the retry), and the ring at the preset ran at 7.00998 GHz
against 6.9964 GHz in the 04dbdfb run with 1 Gohm: the preset's frequency error that the
loop must integrate is then +10 MHz, and `phase_error_ps` there rose from 5.35 to 13.65 (the
model, given the same f0: 19.37); see doc/notes/loop-restart-op-ss-cold.md. What is left of the fits: the deck still corrects
a little faster than the model at tt and ss_0p665v_125c (largest difference 4.6 ps at
comparison 11 at tt). Fitted alone (`fit_loop` on the tt run's errors.csv), the deck gives
a = 0.79, b = 1.24 and the model a = 1.03, b = 0.90: the deck's integrating path looks
weaker and its proportional one stronger. Two contributions were found, neither yet in the
bench (a scratch copy of the pump deck at tt with a 0 V probe between cp and lf): (1) the
charge count C2 vt + C1 vc1 half a period after a pulse misses the charge on the vt node's
parasitic capacitance (the probe's charge exceeds the count by 0.03-0.05 fC a 0.9 fC pulse,
~10-25 fF times the vt step), so the settled currents the model gets read 2.0 % (up) and
3.3 % (down) low; (2) that capacitance itself (~21 fF) is not in the model's C2. The model
rerun on the tt run's own parameters with both (currents x 1.026, C2 + 21 fF; a scratch
analysis, not a bench run) gives step error 5.05 %, fit gain -5.4 %, fit damping -13.8 %:
it closes part of the damping gap, not all of it. The rest is open.

## The vt node's own capacitance in the bench and the model (17228b4): third attempt

**Change.** The vt node holds, beside lf's C2, the drains of the pump-path, force-path and
bypass switches, the pump's output and the wires: c_vt. The loop bench's pump deck now
measures it at its own corner: in the two edge-free periods before the settled
comparisons an ideal source puts 1 fC into vt (10 uA, 100 ps) and then takes it out; over
each period the count C2 dvt + C1 dvc1 falls short of the charge put in by c_vt dvt, and the
pair's difference cancels the node's leakage: c_vt = (2 Q - (dq+ - dq-))/(dvt+ - dvt-).
Every charge of the pump deck (currents, q_pair, kick) is then counted as (C2 + c_vt) vt +
C1 vc1, and the model's C2 is C2 + c_vt (model/params.py: `c2` is the vt node's whole
capacitance; the contract's fields are unchanged). The model bench's kick deck
(benches/lib/blockdecks.py `kick`) measures c_vt the same way after its 40 ns window and
builds C2 + c_vt (`kick.c_vt` in extra), so both benches' models hold the same capacitance;
its pump currents are DC and needed no change. Scratch checks at tt (`/tmp/loop4h`, not
bench runs): the pump deck read 25.43 fF, the kick deck 25.69 fF; the bias's vt input (not
in either deck) adds 0.92 fF (26.35 fF with a bias on vt in the pump deck, the currents
the same within 0.01 %).

**Runs:** as in doc/notes/loop-lock-corners-ff-tail.md (third attempt): `ELAQON_JOBS=1
signoff sim signoff/elaqon.toml loop --corner C --out build/signoff/loop4_C`, clones of
17228b4 (ss_0p665v_m40c: a7aa425), with the preset now the whole deck's own lock point:

| corner | c_vt fF | icp up/dn uA | fit gain deck/model MHz | fit gain | fit damping | step_error_pct |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | 25.42 | 18.58 / 19.76 (17.95 / 18.72) | 16.48 / 15.46 | -6.18 % (-6.59) | -10.90 % (-18.01) | 4.08 (cycle 10) |
| ss_0p665v_125c | 22.84 | 21.48 / 22.80 (20.72 / 21.69) | 17.05 / 15.56 | -8.77 % (-11.68) | -4.60 % (-9.66) | 3.88 (cycle 10) |
| ss_0p665v_m40c | 21.42 | 31.73 / 33.20 (30.98 / 32.01) | 16.09 / 17.08 | +6.20 % (+6.99 in the runs S) | -2.41 % (-4.44 in the runs S) | 9.10 (cycle 10) |
| ff_0p735v_125c | 30.26 | 12.75 / 13.63 (12.14 / 12.59) | 18.43 / 19.92 | +8.09 % (+2.68) | +0.66 % (-6.66) | 7.07 (cycle 6) |
| ff_0p735v_m40c | 29.88 | 19.53 / 20.84 (18.98 / 19.77) | 17.64 / 18.08 | +2.50 % (-1.87) | -3.00 % (-7.58) | 1.79 (cycle 5) |

(In brackets: the loop3 runs of fdac86f.) Counting c_vt raised the pump deck's currents by
3.5-8 % (more than the 2.0/3.3 % that the probe between cp and lf had suggested: the probe
saw only the lf side of the node). `model_fit_gain` is met at the five corners;
`model_fit_damping` misses at tt by 0.9 % (-10.90 %); `model_agreement` (step_error_pct,
at most 20) is met at the five, 1.79-9.10 %.

**What is left of the damping gap at tt** (scratch analyses of the loop4 tt run's own
files, `/tmp/loop4h/ringpart.py`, `filtpart.py`, `curvevar.py`; and pump decks of the
bench's own kind at other offsets, `pprobe.py`, tt, code 21, preset 0.348833 V; not bench
runs):
- *The ring is not it.* The model's ring (f0 + Kv x the lagged vt - preset, tau_ring 263 ps)
  driven by the deck's own vt (loop.dat) gives the deck's fb intervals within 0.28 ps a
  period, and its error builds the other way (the deck +0.73 ps slower by comparison 4).
- *The pump's charge is not straight in the offset.* The pump deck at 10, 25 and 70 ps read
  19.94, 18.14 and 18.84 uA up and 21.29, 19.98 and 19.73 uA down (18.58 and 19.76 at the
  bench's 50 ps): the charge lies 0.014 fC above the line through 0 and 50 ps at 10 ps,
  0.011 fC below it at 25 ps and 0.018 fC above it at 70 ps (up). Fed with the deck's own
  errors, the model's filter and straight pump leave the deck's vt 40-133 uV higher in
  comparisons 0-4 (errors 70-37 ps) and 25-67 uV higher in 7-10 (errors 12 to -2 ps), as
  that curve gives.
- The model with that curve (the difference from the line added at each comparison) gives
  fit damping -7.41 % and gain -6.38 % against the deck (-10.90 and -6.18 with the line),
  step error 3.88 %. The model's pump has one current per code and direction
  (model/params.py); a charge curve in the offset would be a contract change (model,
  both benches' pump decks, tests/cases), not made yet.

**The model bench with C2 + c_vt** (`ELAQON_JOBS=1 signoff sim signoff/elaqon.toml model
--corner tt_0p70v_25c --out build/signoff/model4_tt`, a clone of 2f55961): kick deck
c_vt 25.41 fF (model C2 295.41 fF), q_kick -0.111 fC; bw 26.28 / 27.68 / 25.92 MHz and
peaking 0.73 / 0.71 / 0.74 dB at N 10 / 12 / 14, cold start 2.79 us, relock 86 ns, jitter
3.898 ps, fom -226.94 dB, all met (runs S: peaking 0.71 / 0.69 / 0.71 dB, relock 88 ns,
jitter 3.85 ps). The same run from a7aa425 stopped in the noise decks' ring ISF ('series 2:
an edge is missing or doubled'), which 2f55961 (the noise decks' glitch filter) addresses.
