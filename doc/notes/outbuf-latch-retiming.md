# outbuf: the gate's latch held by ~5 ps (design review D7)

**Run that showed it.** The third design review's runs on copies of the cell (tt, nominal;
no corner, seed or doubled-load run), recorded as D7 in the design review: the gate's latch
held its input by about 5 ps.

**Cause.** en reached the latch through two flops on rising s2, and the latch (open while
s2 is low) closed on that same rising s2 edge. So the second flop launched its new value
on the very edge that closed the latch, and the latch's hold margin was the flop's
clock-to-q less the latch's closing time. Worse, the flops took their clock's inverse from
s1, which is I2's input and runs ahead of s2 by I2's delay: each slave's pmos pass gate
(gated by s1) opened as s1 fell, before s2 rose. The slave could pass its value to q before
the latch had closed. A latch that catches a half-changed q2 while s2 rises lets the NAND
cut its own pulse, which is the runt the gate exists to prevent.

**Fix (cells/outbuf.sp).**
- A third flop, X3, on the falling edge of s2 now feeds the latch. It launches q3 while s2
  is low, when the latch is open and the NAND is held (gb high, out low). The latch's input
  then changes only in that half, half a period away from the rising s2 edge that closes
  the latch. The rising edge that closes the latch finds q3 settled for half a period, and
  q3 next changes half a period after that edge. X1 and X2 still give en two rising edges
  to resolve (R7). The first pulse still comes 2.2-3.1 periods after en: X3 and the latch
  act within the same low half.
- Each flop, and the latch, takes s2's inverse from a local inverter of its own (lvt, 1 fin
  a side), not from s1. A slave now opens only after its own clock edge. s1 drives I2
  alone, and the enable path's 14 fins of clock gates are off it.
- X3's clock (s2's inverse) stands high while the ring is stopped, so its master holds and
  its slave is open at rest. The slave-node clear of the other two flops would fight the
  open slave gate there. X3 is an `outbuf_dffn`: the same flop with its clear on the
  master instead (2 lvt fins from m to vss, gated by ren's inverse). The rest level keeps
  one operating point: clocks at the rails, q1 = q2 = q3 = l = 0, out low.

**What was run.**

`python3 benches/lib/rundeck.py benches/blocks/outbuf.sp --cells outbuf` (outbuf on a
0.25 V sine):

| figure | tt_0p70v_25c before / after | ss_0p665v_m40c before / after |
|---|---|---|
| duty at 5 / 6 / 7 GHz (%) | 50.28 / 50.17 / 50.05 -> 50.26 / 50.14 / 49.99 | 50.22 / 50.11 / 49.99 -> 50.15 / 50.03 / 49.90 |
| power at 7 GHz (uW) | 107.2 -> 113.4 | 90.6 -> 95.1 |
| rest power (uW) | 1.75 -> 1.75 | 1.92 -> 1.92 |
| en at 8 phases: crossings at 10 / 50 / 90 % | 58 / 58 / 58 -> 57 / 57 / 57 (no runt) | 58 / 58 / 58 -> 57 / 57 / 57 (no runt) |
| narrowest pulse (% of period) | 49.6 -> 49.9 | 49.6 -> 49.7 |
| entry latency (periods) | 2.21-3.09 -> 2.20-3.07 | 2.25-3.13 -> 2.24-3.11 |

The gate bench (`benches/duty.py gate`: vco + bias + outbuf, out_en falling and rising at
16 phases of a 7 GHz period around a ring stop and restart) and the planted fault that
bypasses the retiming (`tests/faults/gate_retiming_bypassed.patch`) are reported in
`doc/notes/duty-gate-benches.md`.

The latch's margins with the fix, read from a gate bench deck (phase 5 of
`benches/duty.py gate`, nominal, the 7 GHz band, periods of 140.7 ps at tt and 139.6 ps
at ss_0p665v_m40c), each out_en edge on entry and exit, crossings at vdd/2:

| | tt_0p70v_25c | ss_0p665v_m40c |
|---|---|---|
| q3 changes after falling s2 (ps) | 12.8-17.7 | 14.9-20.8 |
| q3 changes after the latch's last closing edge, rising s2 (hold, ps; ~5 before) | 83.8-87.4 | 85.1-89.6 |
| q3 changes before the next closing edge (setup, ps) | 53.6-56.6 | 50.2-54.3 |
| l settled before the next rising s2, while the NAND is held (ps) | 39.7-41.1 | 35.0-37.2 |

No corner but these two, no seed and no doubled wire load were run for the margins.
