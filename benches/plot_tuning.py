#!/usr/bin/env python3
"""Tuning-curve plot: all 32 bands at typical, and the band edges at the five corners.

    python3 benches/plot_tuning.py doc/plots/tuning_curves.png

Runs the osc bench (benches/osc.py) at each corner, one process a corner, each in its own
folder build/osc/CORNER, and plots the osc_curves.csv that each run writes. The title names
the run.
"""
import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import spice  # noqa: E402


def run_corner(corner):
    d = ROOT / "build" / "osc" / corner
    p = subprocess.run([sys.executable, str(ROOT / "benches" / "osc.py"), "--corner", corner],
                       cwd=ROOT, capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"osc bench failed at {corner}:\n{p.stdout}\n{p.stderr}")
    rows = list(csv.DictReader(open(d / "osc_curves.csv")))
    figs = dict(l.split(" = ") for l in p.stdout.splitlines() if " = " in l)
    return corner, rows, figs


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else str(ROOT / "doc/plots/tuning_curves.png")
    corners = list(spice.corners())
    with ThreadPoolExecutor(max_workers=5) as ex:
        res = list(ex.map(run_corner, corners))
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 2, figsize=(9, 4))
    for corner, rows, figs in res:
        by_band = {}
        for r in rows:
            by_band.setdefault(int(r["band"]), []).append((float(r["vt"]), float(r["f_ghz"])))
        if corner == "tt_0p70v_25c":
            for b, pts in sorted(by_band.items()):
                pts.sort()
                ax[0].plot([p[0] for p in pts], [p[1] for p in pts], lw=0.8,
                           color=plt.cm.viridis(b / 31))
        lo = [min(p[1] for p in pts) for b, pts in sorted(by_band.items())]
        hi = [max(p[1] for p in pts) for b, pts in sorted(by_band.items())]
        bands = sorted(by_band)
        l, = ax[1].plot(bands, lo, lw=0.8, label=corner)
        ax[1].plot(bands, hi, lw=0.8, color=l.get_color())
    ax[0].set_xlabel("vt (V)")
    ax[0].set_ylabel("f (GHz)")
    ax[0].set_title("32 bands at tt_0p70v_25c", fontsize=9)
    for y in (5.0, 7.0):
        ax[1].axhline(y, color="r", lw=0.6, ls="--")
        ax[0].axhline(y, color="r", lw=0.6, ls="--")
    ax[1].set_xlabel("band code")
    ax[1].set_title("band edges at the vtok trips, five corners", fontsize=9)
    ax[1].legend(fontsize=7)
    fig.suptitle("osc bench (benches/osc.py), make plots", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    for corner, rows, figs in res:
        print(corner, {k: figs[k] for k in ("cover_lo_ghz", "cover_hi_ghz", "overlap_pct")
                       if k in figs})


if __name__ == "__main__":
    main()
