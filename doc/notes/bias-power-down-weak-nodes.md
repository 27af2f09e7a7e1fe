# bias: the powered-down cell had no operating point at the cold corners, and drew 19 uA

**Run.** Scratch decks of the bias alone (the pump's iref diode on iref, the stopped vco
on vbn and vbp) through `benches/lib/rundeck.py`, cells with the fast start of
doc/notes/bias-fast-start.md: the operating point with en low, then en rising in 20 ps.
Then `benches/blocks/bias_startup.sp` at the five corners.

**Failure.** The operating point with en low failed at ss_0p665v_m40c and ff_0p735v_m40c
("trouble with node xb.enb", every node NaN), with or without the fast start, and also
when reached from the converged en-high point by changing en alone. With 1 Gohm shunts on
every node (`rshunt`) it converged, and showed the cell drawing 18.6 uA from vdd while
powered down (ss_0p665v_m40c), ao at 0.51 V instead of vdd. (With the fix below in, taking
out any one group of devices, the vtok comparators, fine path, mux, boost or one-shot,
made the operating point fail again at ff_0p735v_m40c: each removal leaves a node with
nothing but capacitance on it.)

**Cause.** Two faults of the power-down state.
1. A static path: en low holds ao at vdd through Nbo, but the ladder is off, so both OTA
   inputs sit at 0 V and the pmos pair conducts: vdd - Nbo - ao - Na2 - ta - Na1 - ad -
   Na3 - vss, and Na4 (the mirror of ad) pulls ao down against Nbo.
2. Nodes between two off devices, defined only by leakage: the boost's tail and pair nodes
   (bm, tb), the fine branches (fp, fs, fe, fq, fr, fm), the comparators' tails, outputs
   and mirror diodes (tl, la, lb, th, ha, hb, pbn). BSIM-CMG here puts no gmin on its
   terminals, and at -40 C the leakage conductance of such a node is far below anything
   else in the matrix, so Newton's steps on it are huge and the device evaluation returns
   NaN. Which corner failed moved with any small change of the cell
   (doc/notes/bias-op-nan-ss-cold-high-supply.md).

**Fix (cell).** The OTA's mirror sources go to vss through an enable switch (Nas, 8
fins) and are held at vdd while en is low (Nap); every node of the list above is held at
a rail while en is low (or, for tb, while the boost is off) by a minimum device: Nbs8,
Nbs9, Nfn5, Nfn6, Nfp5, Nfp6, Nlz1-3, Nhz1-4. Each node then has a conducting path in
both states; the held nodes carry only an off device's leakage while en is high. The
operating point with en low now converges without shunts at all five corners and the
powered-down supply current is nA (figures by corner in bias-fast-start.md).

**Fix (bench).** The en edge itself still stopped the transient within the 20 ps edge at
tt_0p70v_25c and ff_0p735v_m40c with steps of up to 50 ps ("Timestep too small", NaN),
and at tt a run bounded (2 ps, then 10 ps) only to 6 ns after the edge did not finish in
4 minutes, where the same bound ran to 20 ns in 26 s and, extended to 100 ns, to 120 ns
in 86 s. A step of at most 2 ps over the first nanosecond and 10 ps to 80 ns after
the edge (a train of breakpoints) runs at all five corners. A step of 2 ps over the whole
first 7 ns ran at tt (33 s) and at ff_0p735v_m40c.

**Still open.** Which device evaluation returns the NaN on a large step was not found: the
same en edge with the shunts and every group of devices present failed, and with five
groups removed at once it ran. The step bound is a bench measure, not a property of the
cell.
