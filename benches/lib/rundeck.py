#!/usr/bin/env python3
"""Run a plain bench deck at one corner, outside signoff, as signoff would run it.

    python3 benches/lib/rundeck.py benches/blocks/pfd.sp --corner tt_0p70v_25c --cells pfd
    python3 benches/lib/rundeck.py benches/blocks/bias_span.sp --corner C --cells bias,vco --fold

The deck names the cells it instantiates; this puts the corner's header (models,
temperature, .param vdd and the corner's params) and cells/NAME.sp ahead of it, runs
ngspice on one thread in build/rundeck/DECK/CORNER/, and prints the log's 'name = value'
lines.  --fold folds parallel unit instances (spice.fold_units: the same circuit at mc = 0)
for transient decks, which run many times slower unfolded.  It is for designing one
block; the signoff benches are in signoff/elaqon.toml.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt_0p70v_25c")
    ap.add_argument("--cells", default="", help="comma-separated; default all of cells/")
    ap.add_argument("--param", action="append", default=[], help="NAME=VALUE, overrides")
    ap.add_argument("--fold", action="store_true", help="fold unit instances (mc = 0 only)")
    a = ap.parse_args()
    deck = Path(a.deck)
    rundir = spice.ROOT / "build" / "rundeck" / deck.stem / a.corner
    cells = [c for c in a.cells.split(",") if c] or None
    hdr, net, _ = spice.corner_files(rundir, a.corner, cells)
    if a.fold:
        if any(p.split("=")[0].strip() == "mc" and p.split("=")[1].strip() != "0"
               for p in a.param):
            print("FAILED: --fold needs mc = 0")
            return 1
        folded, before, after = spice.fold_units(Path(net).read_text())
        net = Path(net).with_name("cells_folded.spice")
        net.write_text(folded)
        print(f"(folded {before} devices into {after})")
    body = deck.read_text().split("\n", 1)
    text = (body[0] + "\n" + f".include {hdr}\n" + "".join(f".param {p}\n" for p in a.param)
            + f".include {net}\n" + (body[1] if len(body) > 1 else ""))
    try:
        vals = spice.run(text, rundir, name=deck.stem)
    except spice.SimError as e:
        print(f"FAILED: {e}")
        return 1
    for k, v in vals.items():
        print(f"{k} = {v:g}")
    print(f"(log: {rundir / (deck.stem + '.log')})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
