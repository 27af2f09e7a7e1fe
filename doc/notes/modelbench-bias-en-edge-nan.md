# model bench: the bias's en edge met a NaN unless the pump's own diode loads iref

**Run:** `python3 benches/pll.py model --corner tt_0p70v_25c` (the start-up deck,
build/modelbench/run1/tt/startup/bias_tran), cells at commit fac85c9.

**Failure:** the start-up deck's transient (bias from its operating point with en low, en
rising in 10 ps at 10 ns, the vco's gates as load) stopped 3-30 ps after the en edge:
"Timestep too small ... trouble with node xb.enb", the whole matrix NaN. The same deck had
run an hour before. In between, iref's load had been changed from the pump cell (its
reference diode) to an ideal source at the diode's voltage, to save the pump's devices.
Scratch variants of that deck: a 100 ps en edge, 62 kohm from iref to ground, or a 2-fin
nmos diode on iref all stopped the same way; the pump cell on iref ran (2066 steps).
A supply ramp from zero with uic (en held low) stopped the same way at vdd ~0.5 V.

**Cause:** not isolated. It is the family of doc/notes/bias-op-nan-ss-cold-high-supply.md:
a device evaluation in the bias returns NaN at some bias point that the circuit passes
through, and which one moves with any small change of the deck.

**Fix (bench):** the start-up deck keeps the real pump cell (pump off, gain 0) as iref's
load, and its operating point is tried plainly, then with `.option noopiter`, then with
1 Gohm shunts. The force and restart decks, whose bias does not switch en, take iref into
a source at the diode's voltage (the levels deck measures it) and run at every corner
tried so far. The bias cell itself is unchanged (not this bench's block).

**Again at ff_0p735v_m40c (commit d3992ff), with the pump's diode on iref:** the en edge
stopped the run 2-30 ps after it ("trouble with node xb.enb"), with 1 Gohm shunts (the
operating point needs them there) and with every variant tried on a copy of the deck:
gear, a 1 ns edge, an RC-shaped edge, the edge 0.37 ns later, 0.1 Gohm shunts, gmin
1e-11, reltol 1e-4, trtol 1, itl4 100, tighter vntol and abstol, and 60 fF in place of the
vco's gates. Steps of at most 10 ps got past it but took over 300 s.

**Fix (bench), second part:** where every try at the en edge fails, the deck starts the
bias with en high and its coarse filter node (xb.cg) held at vdd, the level en low leaves
it at, by an ideal switch that opens at the time en would rise: the coarse current's rise
from cut-off, the slow part that N3 is about, without the few nanoseconds of the rest of
the bias turning on (and without any fast start fired by en's edge). The deck prints
which start it ran (`startup_method`). At ff_0p735v_m40c vbn then rose from 0.194 V to
within 1 mV of its settled 0.338 V by 500 ns. The bias's own fault stays open for its
owner: a transient of the cell turning on does not run at ff_0p735v_m40c.
