# loop bench: the damping fit at ff_0p735v_m40c, the whole deck's 2 ps steps

**Status: in the bench** since commit a0864ba (`benches/loop.py`: MAXSTEP 1 ps; the runs
below of 6a98e50 are of the same change on the cells without the fine pair). Each loop
bench's loop deck takes ~1.6 times as long. In the clean-clone CI run of a0864ba (the
fine pair in the cells, G0 770: `doc/notes/bias-fine-pair.md`) the damping fit read
-3.68 / -3.33 / -4.17 / -5.83 / -9.30 % at tt_0p70v_25c / ss_0p665v_125c / ss_0p665v_m40c /
ff_0p735v_125c / ff_0p735v_m40c, so `model_fit_damping` is met at all five, narrowly at
the fast cold corner; the cause left in the model (below) stays.

**Failure.** `model_fit_damping` (loop.fit_damping_err_pct, +-10 %) read -14.84 % at
ff_0p735v_m40c in the clean-clone CI run of daa747e: deck damping 3.570, model 3.040; fit
gain +4.93 %, step error 2.81 %; band 20, code 12, icp up/dn 13.99/14.98 uA, q_pair
0.0523 fC, start -69.7 ps. The other four corners were met (-5.52 tt_0p70v_25c, -3.42
ss_0p665v_125c, -6.62 ss_0p665v_m40c, -5.67 ff_0p735v_125c). The deck's own fit left an
rms residual of 0.116 ps there, against 0.03-0.06 ps at the other corners.

**Where the gap lies** (scratch analyses of that run's own files: loop/loop.dat,
errors.csv, model_params.json; not bench runs):
- The charge that each comparison put into the filter, read from the deck's vt (vc1
  rebuilt through R1 C1 from vt, counted as (C2 + c_vt) vt + C1 vc1 between the middles
  of the periods), against the model's straight pump (q0 + Icp e with each direction's
  current, q0 = q_pair + (up - dn) t_reset): in the tail (comparisons 11-78, errors -1 to
  +5 ps) the deck lay 0.027 fC peak to peak off the line, in steps that followed the
  error, not the time. Per comparison that is up to a quarter of the tail's ~0.1 fC.
- The model (model.zloop.run_loop, the bench's inputs) given that difference as an extra
  charge at each comparison reads, against the deck: fit damping -1.64 %, gain +1.19 %,
  step error 0.84 % at ff_0p735v_m40c (tt: -1.09 %, -0.60 %, 0.51 %). So the ring, the
  filter and the fit are not it; the gap is the charge a comparison.

**Cause 1: the whole deck's 2 ps step** (the bench measures wrongly). The whole deck ran
on a fixed 2 ps grid (81,436 of its 81,489 steps exactly 2 ps; MAXSTEP), the reference
edges at one place on it. The loop bench's pump deck (benches/loop.py `Loop.pump` at
8861c03, scratch copy with the offsets list and the largest step replaced) on that CI
run's own netlist at ff_0p735v_m40c, code 12, fb at -4 to +6 ps in 0.25 ps steps, read
the charge of each comparison at four largest steps:

| largest step | off the 0.25 ps run, -4..+6 ps (fC) | wall time (s) |
|---|---|---|
| 2 ps | -0.0016 .. +0.0177 | 102 |
| 1 ps | -0.0007 .. +0.0018 | 181 |
| 0.5 ps | -0.0007 .. +0.0007 | 419 |
| 0.25 ps | (reference) | 732 |

At 2 ps the charge has flats and steep runs in the offset (flat over 1.0-1.75 ps and over
4.0-4.75 ps, 20-23 uA a ps between), where the 0.5 and 0.25 ps runs agree within
0.0007 fC: the integration's error, not the circuit. The pump deck itself runs at 1 ps
(PUMP_STEP), so the model's currents were read clean; the loop deck was not. It weighs
most at the fast cold corner (the smallest code, 12: ~0.1 fC a comparison in the tail). At
tt the CI run's deck charge in the tail lies within 0.0024 fC of a cubic in the error
(0.0008 fC rms); the pump sweeps were not run there.

**Fix** (benches/loop.py, 6a98e50): MAXSTEP 1 ps for the whole deck (restart, restart_preset
and loop decks), as the band and pump decks. The preset's correction stays: at 1 ps the
whole deck's ring runs at the band decks' frequency within 0.05 MHz (f0_lockdeck 6.99995
GHz, was 6.99618 with 2 ps: the trapezoidal frequency error of
doc/notes/loop-lock-corners-ff-tail.md). The model, the fit and the limit are unchanged.

**Runs** (`ELAQON_JOBS=1 nice -n 10 signoff sim signoff/elaqon.toml loop --corner C --out
/tmp/fitd/loop_C`, tree of 6a98e50, cells of 8861c03, two at once on a machine shared with
a CI run), against the clean-clone CI run of daa747e (cells of 1d61251; pump, pfd and lf
the same):

| figure | ff_0p735v_m40c: daa747e | 6a98e50 | tt_0p70v_25c: daa747e | 6a98e50 |
|---|---|---|---|---|
| fit_damping_err_pct (deck / model) | -14.84 (3.570 / 3.040) | -9.90 (3.384 / 3.049) | -5.52 (4.064 / 3.839) | -5.24 (4.061 / 3.848) |
| fit_gain_err_pct | +4.93 | +3.62 | -0.91 | -0.76 |
| fit_rms_deck_ps | 0.116 | 0.045 | 0.046 | 0.032 |
| step_error_pct | 2.81 | 1.50 | 2.31 | 2.14 |
| phase_error_ps | 5.005 | 5.720 | 6.667 | 6.735 |
| static_offset_ps | 1.175 | 1.582 | 3.219 | 3.336 |
| icp up / dn (uA), code | 13.99 / 14.98, 12 | 13.99 / 14.98, 12 | 15.38 / 16.47, 17 | 15.37 / 16.46, 17 |
| loop deck: steps, seconds | 81,492, 800 | 162,943, 1254 | 81,494, 719 | 162,945, 1222 |

`model_fit_damping` is met at ff_0p735v_m40c, narrowly. The deck's charge in the tail now
lies 0.013 fC peak to peak off the line (0.027 before). The loop deck takes ~1.6 times the
time; the whole bench 1551 s at ff_0p735v_m40c, 1504 s at tt.

**Cause 2, still in the model: the pump's charge is not straight in the offset.** The
1 ps pump deck above, over -70 to +50 ps, lies off the model's line through 0 and +-50 ps
by -0.011 fC at -4 ps and +0.010 fC at +4 ps: within +-5 ps the pair delivers ~16.2 uA a
ps, against the 14.0 / 15.0 uA of its +-50 ps chords (the pfd's set-second timing,
doc/notes/cp-up-down-match.md). The model given that curve (the deviation added at each
comparison) reads fit damping -8.37 % and gain +3.78 % against itself without it; against
the deck of 6a98e50 it reads -1.67 % and -0.16 %. So what is left of the -9.90 % is that
curve. Carrying it is a contract change (a charge curve a code in model/params.py, the
loop bench's and the model bench's pump decks, model.zloop and model.linear,
tests/cases), not made here.

**Not run:** the loop bench at 1 ps at ss_0p665v_125c, ss_0p665v_m40c and ff_0p735v_125c
(their fits, and lock_corners at ss_0p665v_125c, 10.199 ps with 2 ps steps); the pump
sweeps at tt.
