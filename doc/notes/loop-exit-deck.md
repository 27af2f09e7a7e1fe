# exit deck: the hold switch's kick on vt had not relaxed at the exit

**Run:** benches/loop.py's exit mode at ss_0p665v_125c (band 2, code 53, preset
0.32861 V), its exit deck run with 12 and then 20 comparisons after the exit from a
script outside the project that called the bench's own functions on one run's block
decks (the bench itself always runs 80), with EXIT_HOLD 3 and then 7.

**Failure.** With the exit decided three refck edges after the ring's stop (the ring
stopped for four periods), vt stood 0.126 mV above C1's node at the release after the
exit, and vt had fallen 1.45 mV from the hold's start to the exit against the 0.737 mV
droop applied. The model's relock starts from vt = vc1 (run_loop presets both), as after
a real standby of 10 us, so the deck did not start its relock from the state it claims.

**Cause.** At the standby entry the hold switch opens (hold high, pfd_rst high, pump off
on the falling refck edge) and its channel charge lands on vt: +1.4 mV on the vt node
(C2 270 fF and the node's own 23 fF), about 0.42 fC, which then flows into C1 through R1
with tau2 = R1 C1 C2/(C1 + C2): 4.7 ns at this corner (rspread and cspread 1.2). Four
periods of hold are under two tau2. The 1.45 mV was vt's decay from that kick plus the
droop, not the droop: the figure read vt alone, not the held charge.

**Fix (benches/loop.py).** EXIT_HOLD 7: the ring is stopped for eight periods (16 ns)
and the exit comes 20 ns after the hold switch opened, over four tau2; vt then stands
-0.005 mV from C1's node at the release. The deck's droop (`droop_deck_mv`) is the held
charge's change across the vt step over the held node's capacitance, (C2 + c_vt) vt + C1
vc1 before and after, over C1 + C2 + c_vt: 0.738 mV against the 0.737 mV applied. The
transient grows by 8 ns, about 4 %.

**What the short hold does not give.** The bias's gate filters (pole at or below BW/50,
~0.5 us) do not settle in the hold: the ring's stop and restart step the charge on the
starving gates, and in a 10 us standby the stop's step has decayed before the restart,
while here part of it is still on the gates at the restart (design review P3). The
deck's relock therefore carries the restart's step with part of the stop's beside it; the
model carries neither, and the rows judge the difference. The 10 us droop is applied as
charge (the leakage deck's i_leak over 10 us on C1 + C2 + c_vt), not by running 10 us.

**Runs.** The shorter runs (20 comparisons after the exit, EXIT_HOLD 7): first edge
after the exit 208.2 ps (the restart deck's t_restart 157 ps plus T_PIN), start error
0.90 ps, the four locked cycles within 1.75 ps. The bench's run, `signoff sim
signoff/elaqon.toml exit --corner ss_0p665v_125c` at 2c59d7c (35 min 28 s of wall time,
2,242 CPU seconds; the exit transient 198,994 steps, 1,844 s): both rows met.
exit_edge_err_ps 2.408 (at comparison 10; 3.20 ps at most over comparisons 1-9, 0.52 ps
from comparison 20 on, 0.26 ps from 30 on: the deck corrects the 208 ps a little faster
than the model through comparisons 4-15 and the two meet by 17), exit_relock_err_pct 3.45
(the deck 56 ns, the model 58 ns, each from the exit to within 10 ps and held; both
undershoot to -16.7 and -17.0 ps at comparison 18-19 and return through -10 ps one
comparison apart, the model's comparison 27 at -10.02 ps), droop 0.737 mV applied (0.738
on the deck's held charge), vt 0.005 mV under C1's node at the release, the error -3.6 ps
(deck) and -3.4 ps (model) at comparison 80.

**At the five corners** (`make exit-corners`' runs by `signoff sim` on the code of b7fc752,
`doc/exit_corners.md`): edge error 2.97 / 2.41 / 2.17 / 2.13 / 2.15 ps and relock error
2.56 / 3.45 / 2.33 / 0.00 / 2.38 % at tt / ss_0p665v_125c / ss_0p665v_m40c /
ff_0p735v_125c / ff_0p735v_m40c; all met, tt's edge error 0.03 ps inside its 3 ps.
