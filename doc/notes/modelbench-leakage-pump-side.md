# model bench: the leakage deck did not see the hold midpoint left undriven

**Run:** `python3 benches/pll.py model --corner ff_0p735v_125c` on a copy with
tests/faults/hold_midpoint_undriven.patch applied (commit a33d50f), the leakage deck then
holding the filter with its cp pin on the real pump, off.

**Failure:** with the hold midpoint's driver removed, the held node lost 0.83 nA at vt
0.5 V (droop 1.3 mV in 10 us): no more than the intact cell at that corner (0.32-0.80 nA
over the five corners, cells/lf.sp), against 33 nA that benches/blocks/lf.sp reads for the
same fault. The planted fault could not fail `relock`.

**Cause:** the deck, not the fault. The pump, off, held its output near 0.33 V (v(cp) 0.329
V at 10 ns and 0.329 V at 10 us in a probe of the same deck) and the floating midpoint sat
at 0.34 V, so the vt-side switch had only vt - 0.34 V across it. The pump's output is
high-impedance in standby (cells/cp.sp): nothing in the design holds that level over a
standby of any length; benches/blocks/lf.sp judges the held node with cp and vf at the
rails that pull it hardest, which is what the T-switch and its driven midpoint are for
(R6).

**Fix:** the leakage deck judges the held node with cp at 0 V (vf at vdd) and with cp at
vdd (vf at 0 V), at vt 0.5 V and at the lock vt, and gives the model the largest of the
four currents; the filter on the real pump stays in the deck for the log
(`i_leak_lock_pump_off`). The same copy then read 58 and 93 nA at vt 0.5 V and 54 and
106 nA at the lock vt 0.388 V (droop up to 161 mV in 10 us), and 0.30 nA on the real pump.

**Then, at ff_0p735v_m40c (commit 10bb8bb):** the deck read 5.6 nA and 8.4 mV at vt 0.5 V
whatever cp and vf were, where benches/blocks/lf.sp reads 0.63 nA and 0.95 mV for the same
cell and corner. Its operating point had failed plainly and with gmin stepping first, and
the third try had added 1 Gohm shunts from every node: 0.5 nA from vt and as much from C1's
node at 0.5 V, the very current being measured. The operating point had failed on the
filter held on the real, off pump. **Fix:** the four bounds run in a deck of their own,
with no shunts (plain Newton, gmin stepping first, or gear); the filter on the real pump
runs apart for the log, and where it finds no operating point the deck says so in its
place (`i_leak_lock_pump_off`, not measured at ff_0p735v_m40c). The bounds then read 0.63
nA and 0.95 mV at vt 0.5 V there, as benches/blocks/lf.sp does. The kick deck, which also
reads the filter's charge, no longer falls back to shunts either.
