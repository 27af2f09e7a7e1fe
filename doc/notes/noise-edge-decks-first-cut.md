# noise: the first edge-noise decks counted stack nodes and missed coupling currents

**Runs:** `ref_path_noise`, `div_noise` and `outbuf_noise` of `benches/lib/noise.py`
(first versions), tt_0p70v_25c (build/noise/dev).

**Failures:**
1. pfd: 1.70 ps rms a comparison, led by the nodes inside the clear stacks of its flops
   (u_j 908 fs, d_j 1252 fs), each slewed by only 4-5 uA.
2. outbuf: 552 fs an edge, led by the slicer's input `a` (548 fs), whose held current at
   its crossing was 0.8 uA.
3. divider and outbuf: the frozen decks found no operating point ("DC solution failed")
   with only the switching nodes held.

**Causes:**
1. A node inside a stack drives no gate; its crossing moves no edge downstream.
2. The held DC current is what the devices push into the node. `a` is slewed through its
   coupling capacitor from the ring node, which a DC point does not carry; the charge a
   noise current leaves on a node moves its crossing by dq/(C dV/dt) whatever drives it.
3. Left free, the keeper loops and the TSPC stages' dynamic nodes have no single DC
   state.

**Fixes:**
1. Only nodes that drive a gate count (`gate_nodes`, `drives_gate`, through the
   subcircuits' ports).
2. The slewing current is C dV/dt: C from an `.ac` at the node's crossing with every other
   node held (Im(Y)/w at 1 GHz), dV/dt from the transient. For the logic nodes it lies
   within about 6 % of the held current; for `a` it is 55 uA.
3. In a frozen deck every node that drives a gate is held at its transient value; only
   the nodes inside stacks are solved, so that a stack's noise still reaches the node it
   drives.

Result in the dev run: pfd 0.54 ps a comparison (every pfd node that switches before the
end of the reset pulse still counts, the near path's and the common reset path's
included, so the figure errs high), outbuf 64 fs an edge.
