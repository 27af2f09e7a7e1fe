# The logic bench's parameter files

Generated files, not edited by hand: the sampled model's parameters (`model.params.
CornerParams`) at the three corners that the logic bench (`benches/logic.py`) runs the RTL
against. Each is written by the model-bench helper's generator, which runs the block decks
of `benches/lib/blockdecks.py` at that corner:

    ELAQON_JOBS=1 python3 benches/pll.py params --corner C --write tests/cases/C.json \
        --out build/rtl/params-C

for C in tt_0p70v_25c, ss_0p665v_125c and ff_0p735v_m40c. Each file's `source` field
names the command, the commit its cells and decks came from, and the time. They are test
inputs, kept fixed so that the logic bench needs no transistor run; regenerate them when
the cells or the decks change, and commit them with that change.
