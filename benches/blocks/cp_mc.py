#!/usr/bin/env python3
"""cp under mismatch: mc_seeds seeds (mc = 1, vt_sigma a device instance, unfolded).

    python3 benches/blocks/cp_mc.py --corner tt_0p70v_25c [--seeds 30] [--jobs 3]

For each seed, a DC deck (cp driven by ideal pins, gain 32: 16 uA, out held at 0.25, 0.35 and
0.45 V): the up and down currents and their mismatch (up - dn)/mean.  Then the pfd + cp
pair in transient at zero input offset (both pfd inputs on one reference), nominal and for
the two seeds of the largest |mismatch| at 0.35 V: the net charge a reference cycle into
out, and the static phase offset it implies (charge over the seed's gain-32 current; a
positive offset means the loop must let fb lag, i.e. net down charge at zero error).

A seed's `.option seed` goes ahead of the corner's header (ngspice keeps the first one it
reads, benches/lib/blockdecks.py); the cp is the first instance and the pfd the second in
both decks, so a seed draws the same offsets in the screen and in the pair.  Every figure
comes from a run this script makes at the corner it is given; a run that fails, or a
measure that is missing, stops the script with a non-zero exit.
"""
import argparse
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import spice  # noqa: E402

CODE = 32               # 16 uA at 0.5 uA a code
GAIN_BITS = 6           # g0..g5
VOUTS = (0.25, 0.35, 0.45)


def head(title, hdr, net, mc, seed):
    s = f".option seed={seed}\n" if seed is not None else ""
    return f"* {title}\n{s}.include {hdr}\n.param mc={mc}\n.include {net}\n"


def bits(code):
    return [(code >> k) & 1 for k in range(GAIN_BITS)]


def dc_deck(hdr, net, seed):
    g = "".join(f"vg{k} g{k} 0 {{{b}*vdd}}\n" for k, b in enumerate(bits(CODE)))
    meas = ""
    for j, v in enumerate(VOUTS):
        meas += f"""alter vout dc = {v}
alter vu0 dc = 1
alter vd0 dc = 0
op
let iu = i(vout)
echo iu{j} = $&iu
alter vu0 dc = 0
alter vd0 dc = 1
op
let idn = -i(vout)
echo id{j} = $&idn
"""
    return head(f"cp seed {seed}: DC at gain {CODE}", hdr, net, 1, seed) + f"""
vdd vdd 0 {{vdd}}
iref vdd iref 5u
vout out 0 0.35
vu0 u0 0 1
vd0 d0 0 0
eup up 0 u0 0 {{vdd}}
eupb upb 0 vdd u0 1
edn dn 0 d0 0 {{vdd}}
ednb dnb 0 vdd d0 1
ven en 0 {{vdd}}
{g}xcp up upb dn dnb g0 g1 g2 g3 g4 g5 en iref out vdd 0 cp
* the pfd, idle: drawn after the cp as in the pair deck
xpfd 0 0 vdd pu pub pd pdb near vdd 0 pfd
.control
{meas}.endc
.end
"""


def pair_deck(hdr, net, seed):
    mc = 0 if seed is None else 1
    # 100 ohm and 2 fF on each driven pin: an ideal source straight on gates stalls trap
    g = "".join(f"vg{k} g{k}e 0 {{{b}*vdd}}\nrg{k} g{k}e g{k} 100\ncg{k} g{k} 0 2f\n"
                for k, b in enumerate(bits(CODE)))
    return head(f"cp + pfd pair, seed {seed}", hdr, net, mc, seed) + f"""
vdd vdd 0 {{vdd}}
iref vdd iref 5u
vout out 0 0.35
ven ene 0 {{vdd}}
ren ene en 100
cen en 0 2f
{g}vref0 refe 0 pulse(0 {{vdd}} 1n 20p 20p 0.98n 2n)
rref refe ref 100
cref ref 0 2f
xcp pu pub pd pdb g0 g1 g2 g3 g4 g5 en iref out vdd 0 cp
xpfd ref ref 0 pu pub pd pdb near vdd 0 pfd
.option method=trap
.control
tran 1p 7n 0 2p
meas tran q1 integ i(vout) from=3n to=5n
meas tran q2 integ i(vout) from=5n to=7n
let qcyc = (q1 + q2)/2
print q1
print q2
.endc
.end
"""


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt_0p70v_25c")
    ap.add_argument("--seeds", type=int, default=None, help="default: the corner's mc_seeds")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--pair-seeds", default="", help="design reruns: screen these seeds only "
                    "(comma-separated) and run their pairs; the full run screens all")
    a = ap.parse_args()
    wd = ROOT / "build" / "cp_mc" / a.corner
    hdr, net, par = spice.corner_files(wd, a.corner, ["cp", "pfd"])
    hdr, net = Path(hdr).resolve(), Path(net).resolve()
    nseed = a.seeds or int(par["mc_seeds"])
    t0 = time.time()

    def screen(k):
        v = spice.run(dc_deck(hdr, net, k), wd / f"seed{k:02d}", name="dc")
        out = []
        for j in range(len(VOUTS)):
            if f"iu{j}" not in v or f"id{j}" not in v:
                raise RuntimeError(f"seed {k}: iu{j}/id{j} missing")
            iu, idn = v[f"iu{j}"], v[f"id{j}"]
            if not (iu > 0 and idn > 0):
                raise RuntimeError(f"seed {k}: currents {iu:g}, {idn:g} at {VOUTS[j]} V")
            out.append((iu, idn))
        return out

    seeds = ([int(x) for x in a.pair_seeds.split(",")] if a.pair_seeds
             else list(range(1, nseed + 1)))
    with ThreadPoolExecutor(a.jobs) as ex:
        res = list(ex.map(screen, seeds))
    mid = VOUTS.index(0.35)
    mis = {}
    for k, r in zip(seeds, res):
        for j, v in enumerate(VOUTS):
            iu, idn = r[j]
            m = 200 * (iu - idn) / (iu + idn)
            print(f"cp_mc_seed{k:02d}_v{int(v * 1000)}_iup_ua = {iu * 1e6:.5g}")
            print(f"cp_mc_seed{k:02d}_v{int(v * 1000)}_idn_ua = {idn * 1e6:.5g}")
            print(f"cp_mc_seed{k:02d}_v{int(v * 1000)}_mismatch_pct = {m:.5g}")
            if j == mid:
                mis[k] = m
    icp = [(r[mid][0] + r[mid][1]) / 2 for r in res]
    mm = list(mis.values())
    allm = [200 * (r[j][0] - r[j][1]) / (r[j][0] + r[j][1]) for r in res for j in range(len(VOUTS))]
    print(f"cp_mc_mismatch_mean_pct = {statistics.mean(mm):.4g}")
    if len(mm) > 1:
        print(f"cp_mc_mismatch_sigma_pct = {statistics.stdev(mm):.4g}")
    print(f"cp_mc_mismatch_min_pct = {min(mm):.4g}")
    print(f"cp_mc_mismatch_max_pct = {max(mm):.4g}")
    print(f"cp_mc_mismatch_window_worst_pct = {max(allm, key=abs):.4g}")
    print(f"cp_mc_icp{CODE}_mean_ua = {statistics.mean(icp) * 1e6:.5g}")
    if len(icp) > 1:
        print(f"cp_mc_icp{CODE}_sigma_pct = {100 * statistics.stdev(icp) / statistics.mean(icp):.4g}")
    worst = sorted(mis, key=lambda k: -abs(mis[k]))[:2]

    # the nominal pair folds parallel units into one device (spice.fold_units: the same
    # circuit at mc = 0); unfolded it crawled (over 13 minutes at tt)
    netf = wd / "cells_folded.spice"
    netf.write_text(spice.fold_units(net.read_text())[0])

    def pair(seed):
        tag = "nominal" if seed is None else f"seed{seed:02d}"
        v = spice.run(pair_deck(hdr, netf if seed is None else net, seed),
                      wd / f"pair_{tag}", name="pair")
        for key in ("q1", "q2"):
            if key not in v:
                raise RuntimeError(f"pair {tag}: {key} missing")
        return tag, (v["q1"] + v["q2"]) / 2, v["q1"], v["q2"]

    with ThreadPoolExecutor(a.jobs) as ex:
        prs = list(ex.map(pair, [None] + worst))
    for (tag, q, q1, q2), seed in zip(prs, [None] + worst):
        r = None if seed is None else res[seeds.index(seed)]
        i = statistics.mean(icp) if seed is None else (r[mid][0] + r[mid][1]) / 2
        # i(vout) is the current from out through the source: the charge the pump puts
        # into out; net up charge at zero error makes the loop settle with fb leading
        off = -q / i * 1e12
        print(f"cp_mc_pair_{tag}_qcycle_fc = {q * 1e15:.4g}")
        print(f"cp_mc_pair_{tag}_q1_fc = {q1 * 1e15:.4g}")
        print(f"cp_mc_pair_{tag}_q2_fc = {q2 * 1e15:.4g}")
        print(f"cp_mc_pair_{tag}_static_offset_ps = {off:.4g}")
    print(f"cp_mc_worst_seeds = {worst[0]}")
    print(f"cp_mc_seconds = {time.time() - t0:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, RuntimeError) as e:
        print(f"FAILED: {e}")
        sys.exit(1)
