# loop bench: a vt preset 1 % off left a phase tail past the judged cycles

**Run:** `python3 benches/loop.py --corner tt_0p70v_25c` (whole transistor deck, band 9),
build/loop/full4: phase_error_ps 29.0, mean offset -21 ps over the last 64 cycles, still
drifting towards zero at the end of the run (`fout_ghz` 6.99923).

**Cause:** the preset was interpolated on a straight line between vlo and vhi (0.3388 V),
but the band's curve bends: the loop settled at 0.3297 V. The 0.75 % frequency error put
-55 ps of phase on the first 10 cycles, and the loop's slow pole-zero pair (R1 C1,
~110 ns) pulled it back too slowly for 32 settling cycles. A DC check of the held and
released filter (all blocks at their operating point) showed only 6 nA into vt, so the
offset was not a static leak; the vt sawtooth was the ripple of the pump's correction.

**Fix:** the bench now interpolates piecewise through vlo, vmid and vhi and then takes one
secant step from a ring run at that estimate, so the preset lands within about a
millivolt of the lock point.
