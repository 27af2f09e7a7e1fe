# Planted faults on the held charge: the hold path's midpoint is not visible, the force path's is

Invariant 1 (the architecture's "Held charge survives standby") is guarded by planted faults
that leave a T-switch's midpoint undriven in `cells/lf.sp` and must fail `relock`. In
standby the held node (vt, C1 through R1) is closed off by two T-switches: the hold path
(pump side) and the force path (vf side). Each has a midpoint that the follower's copy of
vt (fo) drives while the path is off.

## The hold path's midpoint (`hold_midpoint_undriven`): not caught since the keeper, three looks

1. Before the cp-node keeper (cells of 04dbdfb), the model bench's leakage deck held the
   pump side on a rail source; with the midpoint undriven the held node lost 33 nA at
   ff_0p735v_125c (48 mV in 10 us) and `relock` failed: caught.
2. With the keeper (fdac86f) the pump side sits at fo while held, and the off cp-side gate
   keeps the undriven midpoint within ~6 mV of vt: 1.08 against 1.03 mV of droop in 10 us
   at ff_0p735v_125c (deck and figures in doc/notes/lf-cp-node-floating-while-held.md,
   "The planted fault hold_midpoint_undriven with the keeper"). The CI run of ec5d022
   judged it not caught ("no item of spec:relock went from pass to fail").
3. With the driver and the keeper cut together (same note, same deck): 1.42 mV, so the rvt
   vt-side gates alone leak ~0.4 mV more in 10 us; relock cannot fail on that.

Reading: with the keeper, the hold path's midpoint driver carries no measurable share of
the held charge at any bound the bench can be judged on (a rail source on cp drags the
follower through the keeper and wrecks the good cell too). The design is not made weaker
to show it. The fault stays in `signoff/elaqon.toml`, listed in `signoff/pending` as out of
reach.

## The force path's midpoint (`force_midpoint_undriven`): caught

In standby the force path's outer side is vf, which the leakage deck bounds at either rail
(the bias's mux output, not held at vt). Its midpoint driver Nsf5/Nsf6 is what keeps the
vt-side gates (rvt, 64 fins each) at ~0 V.

**Runs.**
- A deck (benches/lib/rundeck.py on a scratch copy whose cells/lf.sp has the devices of
  6036c6f, `--corner C --cells lf,lf_ffault`, where lf_ffault is the lf renamed `lff` with
  Nsf5/Nsf6 driven from an undriven net; not committed): each cell held from t = 0 (hold high, force low), vt preset
  to 0.5 V through an ideal switch opened at 5 ns, cp pulled through 1 Gohm to the rail
  opposite vf, gear integration, 20 ns largest step (the hold-fault deck of
  doc/notes/lf-cp-node-floating-while-held.md, with the force path's driver cut in place of
  the hold path's); vt after 10 us:

  | corner | lf, vf at vdd / at 0 (V) | lf_ffault, vf at vdd / at 0 (V) | lf_ffault's midpoint (V) |
  |---|---|---|---|
  | ff_0p735v_125c | 0.498967 / 0.498866 | 0.586487 / 0.447115 | 0.727 / 0.008 |
  | tt_0p70v_25c | 0.499434 / 0.499434 | 0.499971 / 0.498847 | 0.692 / 0.004 |

  With the driver cut the midpoint goes to vf, and the vt-side gates see the whole of
  vf - vt: +86.5 mV and -51.8 mV in 10 us at ff_0p735v_125c.
- The model bench on a clone of 6036c6f with tests/faults/force_midpoint_undriven.patch
  applied (`signoff sim signoff/elaqon.toml model --corner ff_0p735v_125c`): held-node
  current 63.8 nA (without the fault -0.74 nA in the CI run of ec5d022), the relock
  scenario's standby droop -97.7 mV, its phase error up to 971 ps after the exit, and lock
  not back within 1 us: relock_ns not measured, so the row fails (40 ns without the fault).
- `ELAQON_JOBS=1 signoff run signoff/elaqon.toml --only faults` on a clone of 17228b4
  whose only [[fault]] was this one (2026-12-21, 19:48-21:05 UTC): the faulted run printed
  "fail relock: 3 of 5 runs gave no value" (ss_0p665v_125c and ff_0p735v_125c did not relock
  within 1 us, droop -41.6 and -97.2 mV; tt_0p70v_25c stopped in the jitter estimate, a
  bench failure that the clean copy met too and that is mended in 2f55961,
  doc/notes/noise-isf-kick-on-a-crossing.md). Its clean baseline (the whole spec on the
  clean copy) was stopped before it ended, to free the cores.
- The CI run of 4d88b53 (`.ci/run` on a clean clone, 2026-12-21): faults "3 of 4 items
  passed"; force_midpoint_undriven caught (its run: "fail relock: 2 of 5 runs gave no
  value", ss_0p665v_125c and ff_0p735v_125c not relocked within 1 us, standby droop -41.6
  and -97.2 mV; relock 56, 120 and 78 ns at the other three corners); hold_midpoint_undriven
  not caught ("no item of spec:relock went from pass to fail"), listed.
