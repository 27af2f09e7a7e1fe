# model bench: the restart deck found no operating point at ff_0p735v_m40c

**Run:** `python3 benches/pll.py params --corner ff_0p735v_m40c` (commit f87cf62), the
restart deck: bias, vco (stopped), div2 and div567 (arm low), refbuf on the reference,
with 1 Gohm shunts from every node.

**Failure:** "Transient op failed, timestep too small ... trouble with node ref_in", with
plain Newton and with gmin stepping first (`noopiter`). The other four corners solve.

**Cause:** the dividers at -40 C on the fast models. Scratch variants of the same deck:
without div2 and div567 it solves; without div567 alone, or without refbuf, it does not;
with arm high from t = 0 it solves; a start from a supply ramp (uic, gear, 2 ps steps, the
ring and divider held) ran, but Newton from its last point (.nodeset on every node) still
failed. The stacked, near-floating nodes of the dividers' static flops
(doc/notes/div2-dc-point-at-cold.md) need more than 1 Gohm there.

**Fix (bench):** the deck's third try uses 0.1 Gohm shunts (7 nA at the rail: three orders
under the dividers' switching and preset currents, and under the bias's branch currents);
the deck prints which shunt it ran with (`restart_rshunt`). Arming the divider at t = 0
would also solve, but then no preset precedes the release, and the first edge's count is
what the deck measures.
