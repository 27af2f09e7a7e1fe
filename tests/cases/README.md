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
committed are the `params.json` of the model-bench runs made for the README's results
(runs T: a clone of commit 2f55961, whose `source` field names it; C2 now holds the vt
node's own capacitance, measured by the kick deck). They are test
inputs, kept fixed so that the logic bench needs no transistor run; regenerate them when
the cells or the decks change, and commit them with that change.

They predate the second-cut bias (ring_en, the fine gates vfn and vfp) and the start-up
deck run to 3 us: their start-up curves end at 1 us, 0.9990-0.9996 of the settled ring,
and the plant now reads a curve against the settled operating point, not renormalised to
its last sample, so those rings step to 1 after 1 us. Regenerate them from the new cells.
