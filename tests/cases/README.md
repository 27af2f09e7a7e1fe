# The logic bench's parameter files

Generated files, not edited by hand: the sampled model's parameters (`model.params.
CornerParams`) at the three corners that the logic bench (`benches/logic.py`) runs the RTL
against. Their generator is `benches/pll.py` with its block decks
(`benches/lib/blockdecks.py`, `benches/lib/modelbench.py`), in either of its two modes,
which write the same file from the same decks:

    ELAQON_JOBS=1 python3 benches/pll.py params --corner C --write tests/cases/C.json \
        --out build/rtl/params-C

or the model bench at that corner (`signoff sim signoff/elaqon.toml model --corner C`),
which writes it as `params.json` in its run folder before it runs the model.

For C in tt_0p70v_25c, ss_0p665v_125c and ff_0p735v_m40c. Each file's `source` field
names the mode, the commit its cells and decks came from, and the time. The files now
committed were written by the first command (`ELAQON_JOBS=2 python3 benches/pll.py params
--corner C --write tests/cases/C.json`) on the tree of commit 891b264 (their `source`
names it "with uncommitted changes": benches/lib/spice.py's background priority for the
duty and gate benches, a nice level only, committed next), whose cells are this release's:
the fine current from the pair against vmid with cal's short across its vmid filter, the
pump's 6-bit gain code (64 codes of 0.5 uA in `icp_up` and `icp_dn`), the bias with its
`cal` input, the output gate with its third retiming flop; and whose start-up deck samples
the ring at the logic's both-edge calibration timing (cal falls 1,103-1,162 reference
periods after en). They are test inputs, kept fixed so that the logic bench needs no
transistor run; regenerate them when the cells or the decks change, and commit them with
that change.
