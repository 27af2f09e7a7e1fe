# lf: the forced level reached C1 through R1 (82-196 ns); a bypass alone left 37 ns

**Runs.** A force-step deck (the bias cell as vf's source, hold high, force high, fsel
00 -> 10 -> 00, 300 ns or 1.2 us a level; it is now part of `benches/blocks/lf.sp`, X4), run
through `benches/lib/rundeck.py --cells lf,bias` at the five corners, before and after each
change. "tau" below is the time C1 (or vt) takes to cover 63 % of the 0.19-0.21 V step,
the larger of the rising and falling steps; "1 mV" the time until both are within 1 mV.

**Failure 1 (first cut, N4).** With force high, vt followed vf through C2 in ~1 ns, but C1
charged through R1 (11-17 kohm with rspread) plus the force path and the bias's ladder and
mux: tau 84 (ff_0p735v_m40c) to 195 ns (ss_0p665v_125c), 1 mV after 445-1013 ns. The
trim's guard of tens of cycles counted a vt still moving (N4).

**Fix 1.** A transmission gate across R1 (lvt, 32 fins a side) closed while force is high.

**Failure 2.** With the bypass alone tau was 13-37 ns: ss_0p665v_125c 35.9 ns,
ss_0p665v_m40c 36.6 ns, over the 20-30 ns aimed at. Widening the bypass to 96 fins saved
only 2.5 ns.

**Cause 2.** C1 (8 pF x cspread, 9.9 pF at the ss corners) now charges through the bias's
ladder (Thevenin 1.3-1.5 kohm x rspread) and mux (~0.3 kohm), the force T-switch and the
bypass in series. The force path (vf side lvt 16 fins, vt side rvt 32 fins: 0.71-2.2 kohm
over the corners) had been sized beside R1, so it was now the largest part after the ladder.

**Fix 2.** Force path vf side 48 fins (its leakage lands on the driven midpoint), vt side
64 fins (rvt, for the held node's leakage): 0.29-0.97 kohm. tau 11.1-28.3 ns; vt and C1
within 1 mV of vf after 58-147 ns. The ladder's Thevenin resistance is now the floor
(~17 ns at ss_0p665v_125c); going lower needs a lower-impedance vf (a buffer, or more
ladder current), not wider switches.

**Cost, in the same bench.** Held-node leakage at vt 0.5 V 0.32-0.80 nA (was 0.19-0.62 nA),
10 us droop 0.33-1.17 mV (was 0.20-0.74 mV), both inside the 1.3 nA and 2 mV budget: the
open bypass's channel leakage lies across R1, but its gate tunnelling (and the wider vt-side
force gates') lands on the held node. R1 as the loop sees it with the bypass open is within
0.1 % of its design value at every corner.

**For the logic (N4).** The guard before each trim count must cover vt settling: 1 mV
(0.5 % of the 0.2 V step, ~0.5 % of dcount) takes up to 147 ns, i.e. 74 reference cycles at
ss_0p665v_125c, and five time constants 141 ns. 48 cycles (96 ns) is not enough there.
