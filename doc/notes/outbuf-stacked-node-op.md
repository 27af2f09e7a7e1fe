# outbuf: no operating point at ss_0p665v_m40c with the enable flops in place

**Run that showed it.** The seeded duty runs (outbuf on a 7 GHz sine, en low at t = 0),
corner `ss_0p665v_m40c`: `Dynamic gmin stepping failed ... source stepping failed ...
Transient op failed, timestep too small ... trouble with node "x1.a"`. This happened for
the nominal circuit (mc=0) and for some seeds. The same deck ran at tt_0p70v_25c. With the
two flops taken out, it solved.

**Cause, in two parts.**
1. The first cut used TSPC flops, then clocked-inverter (C2MOS) flops. Both have series
   stacks, so some internal nodes sit between two off devices. A flop on its own, with
   clean clocks, failed the same way at -40 C (`trouble with node "x1.m1p"`) and solved at
   25 C: at -40 C on the slow models such a node has almost no conductance to anything.
   (TSPC also leaves its output floating while the clock is low, so the latch's pass gate
   would have shared charge with it. An output inverter was added before the stacks were
   dropped.)
2. With no input, the AC-coupled slicer rests at its own trip point. The operating point
   then puts the flops' and the latch's clocks at mid-rail, where every keeper loop is at
   its metastable point. With en low there is still no solution at ss_0p665v_m40c, even
   with pass-gate flops. With en high it solves.

**Fix.**
1. The flops and the gate latch are built of pass gates and inverters only: every node is
   driven in both clock phases, and the flops hold through a stopped ring.
2. The bench starts the flop outputs and the latch low (`.ic v(x1.q1)=0 v(x1.q2)=0
   v(x1.l)=0`). That is the state the cell reaches after any clock edge with en low, and
   the rules allow a bench to start fast this way. With it, the outbuf bench ran at
   tt_0p70v_25c and ss_0p665v_m40c, and the seeded runs at ss_0p665v_m40c all solved.
   `.option rshunt=1e9` also worked on the standalone flop, but it is a change to the
   whole deck.

**For other decks that include outbuf** (osc, duty, gate, loop): set the same three
`.ic` values on the outbuf instance, or start the ring with an `.ic` and check the log for
`gmin stepping failed`.

**Later (doc/notes/outbuf-rest-level.md):** outbuf's `ren` port (the ring's enable) now
holds the slicer's input low and clears the flops while the ring is stopped. A deck that
starts with `ren` low needs no `.ic` on q1, q2 or l. The outbuf bench now starts that way.
