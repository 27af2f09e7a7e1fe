# CI over two hours: the benches queued behind slots, the faults reran the model bench

**Runs:** a clean-clone CI of 0ab7c17 (design review S11) took 8,303 s against CI's limit of
7,200 s: the spec check 4,825 s, the faults 3,446 s, pytest 11 s (two other runs shared the
machine for its first 45 minutes). The CI run of a87cedf before it: 6,570 s (spec 3,663 s,
faults 2,890 s).

**Failure 1: the faults reran the model bench at every corner.** The two held-charge faults
(`hold_midpoint_undriven`, `force_midpoint_undriven`) named `fails = "spec:relock"`, and a
fault simulates its row at every corner: the whole model bench five times each, with the
noise decks at typical (59 minutes there). Most of that work (the bias's 30 mismatch seeds,
the cold starts at N 10 and 12, the noise decks) has nothing to do with the held charge.

**Fix 1:** each fault runs `benches/pll.py relock --corners ff_0p735v_125c`: every block
deck but the bias's mismatch deck, then the model with the logic in the relock scenario
alone, judged against the relock row's 200 ns, at the corner of the most droop (fast and
hot, cspread 0.8). It prints `FAIL relock at CORNER` where the loop does not relock within
200 ns. Scratch runs on copies of 2e0c3d3 at ff_0p735v_125c, the machine shared: clean,
relock_ns 96 (as the model bench there in the CI run of a87cedf), droop 0.84 mV, 792 s;
`force_midpoint_undriven` applied, droop -97.0 mV, no relock, `FAIL relock at
ff_0p735v_125c`, exit 1, 759 s.

**Failure 2: slots.** `signoff run` starts at most as many runs as it has cores (8), in an
order of its own: in a run of 2e0c3d3 it started osc at five corners, the model bench at
tt and ss_0p665v_125c and the loop at tt; the loops at the other four corners started
27-42 minutes later. A loop is one transient of ~35 minutes on one core, so the spec check
could not end before the last loop's start plus ~45 minutes.

**Fix 2:** `make signoff` runs `signoff run -j 16`, so that all 16 runs (five loops, five
model benches, five osc benches, the logic bench) start at once, and the osc bench and the
model bench away from typical lower their own priority (nice 10, benches/lib/spice.py
`background`): the five loop transients and the model bench at typical (its noise decks)
keep their cores, and the rest fill the others. Nothing that a run computes changes.

**Failure 3: work done twice or one piece at a time.** The drift bench repeated the osc
bench's bias DC and 32-band sweep at every corner, then ran its 30 trip seeds two at a
time and the four temperature and supply conditions one after another (ss_0p665v_m40c: 37
minutes on one core, started at minute 43). The noise decks at typical ran one at a time.

**Fix 3:** one osc bench runs the drift case beside its real runs (the drift rows now read
`osc.drift_margin_*`); the trip seeds run on 2 ELAQON_JOBS workers and the four conditions
in parallel, each in its own folder; the noise decks after find_vt run in parallel (the
pump's and the reference path's beside the bias, ISF and ring chain; the divider's and
outbuf's once the ISF gives the edge). A drift figure that the decks cannot give (a trip
seed whose vtok never falls) is not printed, with a line that says why, and the range
figures, from runs of their own, stand. The same figures as the CI run of a87cedf came
out at tt, ss_0p665v_125c, ff_0p735v_125c and ff_0p735v_m40c (range, overlap, drift).

**Failure 4: a pump seed that stalled.** In the model bench at tt the pump deck took 1,899 s
of wall time for 318 s of analysis: seed 24's held-state run stalled ('timestep too small')
at 0.5, 0.2 and 0.1 ns of largest step, about 14 minutes on the shared machine, before the
fourth try, the pins driven through 100 ohm and 2 fF, ran in 3 s.

**Fix 4:** the mismatch seeds try the RC-driven pins first. On a held state they move the
currents by ~2e-6 of their value (seed 1 at tt both ways: 16.14328 against 16.14324 uA up,
15.93134 against 15.93138 uA down).

**Failure 5: the relock check still ran the bias's start-up, and a fault reran it.** As a
command of its own, each held-charge fault first ran the relock check on the clean copy,
then on the faulted one, one after the other (the clean-clone run of b9d7f2b); and of the
check's ~600 s of decks at ff_0p735v_125c, 460 s were the bias + vco start-up deck (one
transient of the bias and ring alone, 188,000 steps), which neither fault touches.

**Fix 5:** the check is signoff's bench `relock` with a row of its own, `relock_held`
(relock_ns at most 200 ns at ff_0p735v_125c), which both faults name (`fails =
"spec:relock_held"`), so the clean figure comes from the spec stage. The bench leaves out
the bias's mismatch and start-up decks, and the cold start before the standby runs on a
settled bias (startup ratio 1 from en). Scratch runs on copies of 7488707 with it, each by
`signoff sim signoff/elaqon.toml relock` at ff_0p735v_125c, the machine shared: clean,
relock_ns 68 (96 with the start-up deck, as the model bench; the locked state at the
standby entry differs), 162 s wall, 279 s of CPU (was 484 s and 755 s);
`force_midpoint_undriven` applied: the standby droop -97.0 mV, no relock, relock_ns not
printed, so the row fails.

**Failure 6: the trip seeds solved the whole bias.** Each of the 30 trip seeds swept vt over
the whole supply on the whole bias (729 transistors and resistors), most of whose devices
(the coarse and fine references, Iref's amplifier) do not reach vtok at DC, and two seeds
in 30 needed retries of the whole sweep (ss_0p665v_m40c: ~10 minutes of the osc bench's
14.7 on 4 workers, ~1,300 of its 2,366 s of CPU).

**Fix 6:** the seeds run the bias's vtok cone (benches/osc.py `dc_cone`): every transistor
and resistor with a channel or resistor terminal on a node of vtok's DC fan-in, the fan-in
growing through each kept device's nodes (gates included, so what drives a kept gate is
kept) and ending at the ports driven by ideal sources; what is left out touches the cone by
gates only, and the capacitors go. At DC its vtok is the bias's: the cone's nominal sweep
must give the whole bias's nominal trips within 0.2 mV or the bench fails (at
ss_0p665v_m40c: 0.0006 mV). Newton starts from the whole bias's nominal operating point at
vt = 0 on the cone's inner nodes (a `.nodeset`; from the all-zero start the cone met the
kit's NaN at that corner). Each seed draws every device of the cone. A scratch run of the
30 seeds alone at ss_0p665v_m40c (2 workers): 66 s wall, 125 s of CPU, every seed solved by
the first try, sigma 5.84 / 6.52 mV low / high (the whole bias's seeds: 5.69 / 6.54 mV;
the draws differ, since each seed now draws fewer devices).

**Partly fixed:** the bias's DC by plain Newton at every seed (S11's last part). The trip
seeds now solve by plain Newton, each from the nominal start (the osc bench at
ss_0p665v_m40c by `signoff sim signoff/elaqon.toml osc` on a copy of the work tree: 30 of 30
seeds by the first try, the cone's nominal trips 0.0035 mV from the bias's, sigma 5.841 /
6.522 mV, 4.4 minutes of wall time and 661 s of CPU for the whole bench, was 14.7 minutes and
2,366 s). The whole bias's nominal DC and the model bench's bias seeds keep the retry
ladder: from the all-zero start Newton meets NaN at vt = 0 even on two devices of the kit
(an inverter driving one pmos gate converges or not with the gate's fin count;
doc/notes/bias-vtok-second-stage.md).

**Failure 7: a cell change that the bias's DC could not start.** A clean-clone CI run of
48f8943 (the bias's `cal` input merged, `doc/notes/bias-cal-short.md`), started 06:43 UTC,
was stopped after 51 minutes, not green: the osc bench at ss_0p665v_m40c stopped at its
real-load deck's first operating point ("initial timepoint: trouble with node vbn"), and
at three drift conditions (-40 C / 0.735 V at tt, both -40 C conditions at
ss_0p665v_125c) the whole bias's DC failed its first tries ("trouble with node xb.enb")
and retried for 15 to over 30 minutes on one core each, while the rest of the machine
idled. Its other benches by then: the five loops 19-21 minutes, the model benches 13.5
(tt) and 35-43 minutes (niced), the relock bench 17.5 minutes (niced, under the full
load), the osc benches at the other corners 25-45 minutes. A `.nodeset` of enb at 0 V
(en is tied high in those decks) solved two of the three conditions by plain Newton in
25-32 s in scratch runs, not the third.

**Fix 7:** the change was taken out of the cells (kept as a candidate with its diff); the
release's cells are those of 1d61251 again.

**The clean-clone run of daa747e** (the cells of 1d61251, started 07:34:40 UTC): 2,469 s in
all, SIGNOFF OPEN; the spec check 2,337 s (19 of 33 items passed, every failure on the
pending list), the faults 121 s (both held-charge faults on the relock bench at once,
`force_midpoint_undriven` caught), pytest 9 s. The five loops ended 18-21 minutes in, the
relock bench at 16 minutes (niced, under the full load), the model benches by 35 minutes;
the last bench was the osc bench at ss_0p665v_125c, whose two -40 C drift conditions
failed their first tries and retried the bias's DC (try 4 at -40 C / 0.665 V), ~15 minutes
on one core with the rest of the machine idle: the whole bias's DC by plain Newton is what
is left of S11. The `.ci/run` wrapper of that run was stopped 40 s after its start by a
`pkill` meant for the run of 48f8943; the `make test` it had started ran on to its end in
the same clone and environment, and the times above are its logs' (build-ci.log,
build-signoff.log); the wrapper's last lines (the pending list, the verdict, its own
timer) were not printed.

**Fix 7, second part:** neither of 48f8943's failures was the bias's: div2's ring-stopped
operating point is ill-posed at ss_0p665v_m40c (microvolts decide it), and the drift
conditions' bias DC at -40 C met NaN from the all-zero start. The osc bench now runs the
decks with div2 at 10 Gohm shunts and starts each drift condition's sweep from the bias's
shunted operating point, and the cal input is back in the cells
(`doc/notes/osc-ring-stopped-op-and-drift-start.md`).

**The clean-clone run of 8861c03** (the cells with `cal`, started 10:06:53 UTC): 2,559 s in
all; the spec check 2,432 s (21 of 35 items passed), the faults 124 s; pytest did not run,
since `make test` stops at a failing signoff, which failed only because lock_corners and
cold_start were met at every corner while still listed in `signoff/pending`. Every drift
condition's bias DC solved at its first try; the osc benches took 1,613-1,973 s, the model
benches 863 s (tt) and 2,109-2,431 s (niced), the relock bench 1,110 s of its 20-minute
time-out (niced, under the full load), which is now 45 minutes. For most of the run two
loop benches of another branch, un-niced, shared the machine.
