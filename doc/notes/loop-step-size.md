# loop bench: whole-deck runs too slow, and larger steps stall the solver

**Runs:** `python3 benches/loop.py` with one block at a time in transistors and the rest
behavioural (`--behav`), tt_0p70v_25c; then the oscillator deck of the same bench (vco,
bias, div2 and outbuf in transistors) with `.tran` steps of 1, 2 and 3 ps.

**Failure 1:** a loop run of 324 ns took 340 to 490 s with only the pfd, div2 or outbuf in
transistors (2 to 2.7 ms a step); the device evaluations of BSIM-CMG through OSDI cost
about 6 us a device and Newton iteration, so the whole deck of ~870 device lines would take
over an hour, against the 15 minutes that R14 budgets.

**Fix 1:** the run is phase-aligned (R14), so 32 settling cycles before the 64 judged ones
suffice (192 ns, not 324 ns); and for the nominal run (mc = 0) the bench folds parallel
unit instances into one device of their summed fins (`fold_units` in benches/lib/spice.py).
That is the same circuit: a FinFET's currents and charges scale with its fin count, and
tests/test_fold.py shows an inverter of unit instances and its folded copy equal to 1e-6.
The cells keep their unit instances for the mismatch benches, which must not fold.

**Failure 2:** with a maximum step of 2 or 3 ps (50 steps a 7 GHz cycle) the ring-and-bias
deck stalled ("Timestep too small ... trouble with node xbias.enb") or took more time than
at 1 ps through rejected steps: 4195 steps in 146 s at 2 ps against 5014 steps in 32 s
at 1 ps.

**Fix 2:** the loop decks step at 1 ps with `.option rshunt=1e9` (1 Gohm from each node to
ground, 0.7 nA at the rail: it gives the near-floating nodes of the stacks at -40 C a DC
path, as the divider benches found, and moves vt by no more than the pump corrects in a
few femtoseconds of pulse).

**Still open:** with both fixes and a 2 ps maximum step (1 ps where the solver needs it)
the judged loop transient takes 97,000 steps and 1,200 s at tt_0p70v_25c and about
1,560 s at the two slow corners (by-hand runs of `benches/loop.py`, build/loop/full4 and
build/loop/ss_*), over the 15 minutes that R14 budgets; the whole bench adds about three
minutes of band search, preset and restart runs. 502 devices are simulated after folding
(872 device lines). The next cut trims device counts (pfd's near detector, div567, the
pump's gain switches) and the settling cycles.
