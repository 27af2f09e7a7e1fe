# The noise decks' ring-stopped operating point after the vmid short and the third gate flop

**Failure.** In a clean-clone CI run of 1414959 (started 02:48 UTC, stopped by hand at
50 minutes once it had failed) the model bench at tt_0p70v_25c stopped in the noise
estimate's first deck, `find_vt` (the ring with the real bias, div2's and outbuf's
inputs, ring_en rising at 20-30 ps): "initial timepoint: trouble with node xb.enb", both
variants (Newton from zero, then gmin stepping first, `.option noopiter`) failed; dynamic
and true gmin stepping and source stepping failed too. The same deck had solved in the
CI run of bb86676, before cal's short across the vmid gate's Rmg (cells/bias.sp Nsh5,
Nsh6) and the outbuf's third enable flop (cells/outbuf.sp X3).

**Cause.** The deck's operating point is the ring-stopped state (ring_en low at t = 0),
in which div2's stacked nodes and the bias's enable and short nodes sit between off
devices: the point is ill-posed to microvolts, as the osc bench met at ss_0p665v_m40c
(`doc/notes/osc-ring-stopped-op-and-drift-start.md`), and two more such devices tipped
Newton and both steppings into the kit's NaN.

**Fix.** The noise decks' fallbacks (benches/lib/noise.py `_variants`, the .noise decks' own lists and the ISF
deck's period run) add a third variant with 10 Gohm shunts from every node
(`.option rshunt=1e10`), as the osc bench's band decks and the duty bench use: ~70 pA at
the rail, a part in 1e5 of the smallest bias current. It is tried only after the plain
deck and gmin stepping have failed, so a deck that solved before runs as it did.

**Run.** The failing deck of that run, copied and run by hand at tt_0p70v_25c: the
operating point alone solves with the shunts (xb.enb 1.07 uV) and fails without them;
the whole deck with them runs in 75 s and gives every measure (fv0a0 2.311 ns ... fv3b1
12.409 ns). The whole model bench with it is the next clean-clone CI run's.
