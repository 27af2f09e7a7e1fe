# loop bench: the whole deck's operating point failed with a reference edge at t = 0

**Run:** `signoff sim signoff/elaqon.toml loop --corner tt_0p70v_25c` at 7c0a803 (from a
clone of that commit). Every block deck ran; the whole deck (`loop`) stopped before its
first point: "Transient op failed, timestep too small ... trouble with node
xpll.xrefbuf.x1" after gmin and source stepping had failed. The same deck ran at 0d8ebd4.

**Cause.** The deck places the reference so that the first comparison sees the chosen
phase error: the source's rising edge falls at t_ref0 = the first compared edge less the
source-to-refck delay, wrapped into [0.2 ns, 0.2 ns + T). What the reference does at t = 0
then follows from the restart latency and the start error, and changes from run to run. In
this run t_ref0 was 1.0327 ns, so a falling edge of the source came 33 ps after t = 0: the
operating point was solved with ref_in at 0.694 V on its way down, and refbuf's input node
found no solution. The restart deck, whose source edge is at 0.5 ns (the reference low, a
quarter period from either edge), solves at the same corner.

**Fix (benches/loop.py, `Loop.lock`).** The deck's whole timeline (ring_en, the release,
the compared edges) moves later by delta in [0, T), chosen so that the source's edge falls
at the restart deck's 0.5 ns (mod T). Every interval the comparison depends on is kept;
the deck runs at most one reference period longer.
