# loop bench: no operating point for the whole deck with the ring stopped

**Run:** the restart deck of `benches/loop.py` (whole transistor deck, ring_en low, divider
armed, loop held), tt_0p70v_25c, after the bias and outbuf first cuts were final.

**Failure:** "DC solution failed", every node NaN; gmin and source stepping failed; the
log's last nodes were in `xpll.xoutbuf.x1` (the enable flops). Each block alone, and the
ring with bias, div2 and outbuf, solved.

**Cause:** with the ring stopped, outbuf's AC-coupled slicer rests at its own trip point,
so the two enable flops and the latch are clocked by a mid-rail signal: their DC state
is undefined, and with the whole deck around them Newton found none.

**Fix (bench):** the loop decks give a first guess (`.nodeset`) of the enable path's state,
en having been high: q1, q2 and the latch high. The operating point then resolves.

**Fix (design, open):** the slicer should come to a defined level when the ring stops, which
also saves the ~42 uW it draws at its trip point in standby; the gate bench, when built,
checks entry and exit with it.

## Again at ss_0p665v_m40c: the CI of 9db5362 timed out

**Run:** `.ci/run` of 9db5362 (the submission's CI): the loop bench at ss_0p665v_m40c
spent 13 and 9.5 minutes finding the restart and loop decks' operating points (the DC
sweeps of the supply from 0.3, 0.2 and 0.4 V all failed with 'Transient op failed,
timestep too small'; the one from 0.25 V solved), and the judged transient then ran past
the bench's 40 minutes: signoff failed the `spur` row at that corner as a time-out.

**Finding the block:** the same restart deck's DC sweep at ss_0p665v_m40c (scratch runs
under /tmp, sweeps from 0.0, 0.05, 0.25 and 0.3 V, with itl1 = 400 or itl2 = 200), and
then with one block at a time taken from behav/: every sweep failed near vdd = 0.2 V,
except the one with outbuf behavioural, which solved in 44 s. The `.nodeset` on q1, q2 and
the latch is only a first guess, which Newton leaves.

**Fix (bench):** the loop decks hold outbuf's enable path at its out_en-high state with
`.ic` (x1.m, q1, x2.m, q2 and l high, x1.s, x2.s and lb low; `outbuf_state()` in
benches/loop.py). ngspice holds `.ic` nodes only while it solves the transient's operating
point; the transient then runs free. With it, plain Newton solved the restart deck's
operating point at all five corners in 4-8 s (two reference phases each, scratch runs).
The loop bench now tries that first and keeps the DC sweep of the supply only for a deck
whose operating point still fails.

**Fix (design, still open):** as above: a slicer that comes to a defined level when the
ring stops, which the gate bench will check.

## Fixed in the design

outbuf now has the ring's enable as a port. While the ring is stopped, it holds the
slicer's input low and clears the enable flops, so the clocks stand at the rails and the
stopped deck has one operating point. The loop decks start from a supply ramp with the
resets held (doc/notes/outbuf-rest-level.md). The `.ic` hold (`outbuf_state()`) and the
DC-sweep fallback are gone from benches/loop.py.
