# model bench: the pump deck's first cuts were slow, and every seed drew the same offsets

**Runs:** the pump deck of benches/lib/blockdecks.py at tt_0p70v_25c (build/modelbench/try),
cells at commit a2e492e.

**Failure 1: 64 operating points took 107 s.** `op` for every gain code, up and down,
needed dynamic gmin stepping each time (~1.5 s a point: Newton from zero fails on the
pump's servo loops). A nested `dc` sweep of the code and the direction (B-sources
decoding swept voltages into the pins) logged 71 gmin-stepping solves in 107 s, and one
`dc` sweep along a path of small ramps between the states 118 (111 s; 558 s with
`itl2=500`).

**Fix 1:** a quasi-static transient: the pins switch with 20 ps edges, as the pfd drives
them, and each state (code, up / both off / down, output voltage) is held 20 ns; the deck
reads the mean of the last 3 ns and refuses a state whose 12-15 ns mean differs by more
than 1e-3 (not settled). With trapezoidal integration the current through the output's
ideal source rang point to point (2.3 and 8.5 uA alternating at code 2), so the deck
uses gear. Against single `op` points the held states agree to 2e-5 (code 2 up 5.10727
against 5.10729 uA, code 31 down 78.8306 against 78.8304 uA). 64 codes and 4 x 15
window states: 6555 steps, 19-22 s.

**Failure 2: thirty seeds, one draw.** `.option seed=K` written after the header gave all
thirty seeds the same mismatch (8.25 % each): ngspice keeps the first `.option seed` it
reads, and the header has `.option seed=1`. A two-line deck shows it: seeds (1, 5) and
(1, 1) draw alike, (5, 1) differently.

**Fix 2:** a deck's seed goes ahead of the header (`blockdecks.head()`). The pump is the
first instance in both the seed's screen deck and its pfd + cp transient, so a seed draws
the same offsets in both.

**Failure 3: each seed's operating point took 1.9 s of gmin stepping** (30 seeds, 308
unfolded devices).

**Fix 3:** the nominal pump's operating point, from one unfolded run, is every seed's
`.nodeset`: 0.05 s. A seed's deck now runs in 1.4-2 s in all.

**Still slow:** the pfd + cp pair transients of the two worst seeds (unfolded, 2 ps steps
after 5 ps stalled at the first edge with "trouble with node iref"): 27 and 63 s. They now
measure one cycle after one settling cycle (the nominal pair's two cycles agree to
0.005 fC).
