#!/usr/bin/env python3
"""Tuning-curve plot: all 32 bands at typical, and the band edges at the five corners.

    python3 benches/plot_tuning.py doc/plots/tuning_curves.png [--jobs 2]

Runs the osc bench (benches/osc.py) at each corner, at most --jobs corners at a time, each
in its own folder build/osc/CORNER, keeps each run's printout there (osc.out) and plots the
osc_curves.csv (the surrogate sweep) and osc_real.csv (the points rerun with the real bias
and loads, which the range and overlap figures are judged on) that each run writes. The
title names the run: the commit, the date, and any cell file that differs from it.
"""
import argparse
import csv
import datetime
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
    d.mkdir(parents=True, exist_ok=True)
    (d / "osc.out").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise RuntimeError(f"osc bench failed at {corner}:\n{p.stdout}\n{p.stderr}")
    rows = list(csv.DictReader(open(d / "osc_curves.csv")))
    real = list(csv.DictReader(open(d / "osc_real.csv")))
    figs = dict(l.split(" = ") for l in p.stdout.splitlines() if " = " in l)
    return corner, rows, real, figs


def run_name():
    git = ["git", "-C", str(ROOT)]
    head = subprocess.run(git + ["rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True).stdout.strip() or "no commit"
    dirty = subprocess.run(git + ["status", "--porcelain", "--", "cells", "benches/osc.py"],
                           capture_output=True, text=True).stdout.split("\n")
    changed = [l[3:] for l in dirty if l.strip()]
    return (f"make plots at {head}, {datetime.date.today().isoformat()}"
            + (f" (changed: {', '.join(changed)})" if changed else ""))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("out", nargs="?", default=str(ROOT / "doc/plots/tuning_curves.png"))
    ap.add_argument("--jobs", type=int, default=2, help="corners run at once")
    a = ap.parse_args()
    name = run_name()
    corners = list(spice.corners())
    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        res = list(ex.map(run_corner, corners))
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 2, figsize=(9, 4))
    for corner, rows, real, figs in res:
        by_band = {}
        for r in rows:
            by_band.setdefault(int(r["band"]), []).append((float(r["vt"]), float(r["f_ghz"])))
        if corner == "tt_0p70v_25c":
            for b, pts in sorted(by_band.items()):
                pts.sort()
                ax[0].plot([p[0] for p in pts], [p[1] for p in pts], lw=0.8,
                           color=plt.cm.viridis(b / 31))
            ax[0].plot([float(r["vt"]) for r in real], [float(r["f_real_ghz"]) for r in real],
                       "k+", ms=6, label="real bias and loads")
        lo = [min(p[1] for p in pts) for b, pts in sorted(by_band.items())]
        hi = [max(p[1] for p in pts) for b, pts in sorted(by_band.items())]
        bands = sorted(by_band)
        l, = ax[1].plot(bands, lo, lw=0.8, label=corner)
        ax[1].plot(bands, hi, lw=0.8, color=l.get_color())
        edge = [r for r in real if r["point"] != "mid"]     # at the corner's own trips
        ax[1].plot([int(r["band"]) for r in edge], [float(r["f_real_ghz"]) for r in edge],
                   "+", ms=6, color=l.get_color())
    ax[0].set_xlabel("vt (V)")
    ax[0].set_ylabel("f (GHz)")
    ax[0].set_title("32 bands at tt_0p70v_25c (+: rerun, real bias and loads)", fontsize=9)
    for y in (5.0, 7.0):
        ax[1].axhline(y, color="r", lw=0.6, ls="--")
        ax[0].axhline(y, color="r", lw=0.6, ls="--")
    ax[1].set_xlabel("band code")
    ax[1].set_ylabel("f (GHz)")
    ax[1].set_title("band edges at each corner's own vtok trips (+: rerun)", fontsize=9)
    ax[1].legend(fontsize=7)
    fig.suptitle(f"osc bench (benches/osc.py), {name}", fontsize=9)
    fig.tight_layout()
    fig.savefig(a.out, dpi=80)
    keys = ("cover_lo_ghz", "cover_hi_ghz", "overlap_pct", "cover_lo_surrogate_ghz",
            "cover_hi_surrogate_ghz", "overlap_surrogate_pct", "surrogate_dev_pct_max",
            "real_points", "bench_seconds")
    for corner, rows, real, figs in res:
        print(corner, {k: figs[k] for k in keys if k in figs})


if __name__ == "__main__":
    main()
