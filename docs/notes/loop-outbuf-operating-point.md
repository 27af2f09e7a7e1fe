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
