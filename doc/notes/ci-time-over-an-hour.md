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

**Not fixed:** the bias's DC by plain Newton at every seed (S11's last part). Newton alone
fails with NaN at vt = 0 even on two devices of the kit (an inverter driving one pmos gate
converges or not with the gate's fin count), so the bench keeps its retry ladder
(doc/notes/bias-vtok-second-stage.md).
