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
