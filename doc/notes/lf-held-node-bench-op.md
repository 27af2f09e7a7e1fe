# lf: the held-filter bench had no operating point at ss_0p665v_m40c

**Run that showed it.** `benches/blocks/lf.sp` (first cut), corner `ss_0p665v_m40c`:
`DC solution failed` on the operating points, then `Transient solution failed` for the
10 us hold; the `.meas` lines of the droop failed and two of the nine on-resistance
points kept stale values. The same deck ran at tt_0p70v_25c and ff_0p735v_125c.

**Cause.** The second instance, the held filter, had `vt` and the R1-C1 node joined to the
rest of the circuit only through off switches and gate oxide. At -40 C on the slow models
those paths conduct ~1e-15 S, so the matrix is close to singular wherever that node sits.
An `.ic` on it did not help, because the first operating-point sweeps ran with the held
instance already in the circuit.

**Fix.** The bench precharges the held `vt` to 0.5 V through an ideal switch (1 ohm on,
1e16 ohm off: 50 aA at 0.5 V, nothing beside the 0.2-0.6 nA that is measured), which opens
at 5 ns. Every operating point now has a defined held node. The forced-vt points read their
currents from voltage sources instead of current sources, so no node hangs on 1e12 ohm.
The bench then ran at all five corners.

This changed only the bench, not the cell. The cell's held node is floating in the loop
too, so a deck that holds the filter from t = 0 needs a preset (`.ic`, or this switch).
