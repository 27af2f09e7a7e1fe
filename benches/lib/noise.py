#!/usr/bin/env python3
"""Noise decks of Elaqon's jitter estimate, at the corner they are given.

Every function takes the corner's header and netlist (as signoff writes them, or as
spice.corner_files makes them), a work folder of its own and the circuit's state, runs its
ngspice decks there one at a time on one thread (spice.run), and returns what it measured;
each deck's steps and seconds are logged. A failed simulation or a measure that is missing
or out of its window raises: nothing is defaulted. The propagation through the loop is
model/jitter.py; `jitter_estimate()` runs every deck and then that (the model bench calls it
at typical).

The decks (nominal, mc = 0; parallel unit instances folded, spice.fold_units):

1. find_vt: vco + the real bias + the real div2 and outbuf on `out`, one transient with vt
   stepped through three levels: the vt of the band that gives 7.0 GHz (quadratic through
   the three frequencies) and Kv there; then each of the ring's four starving gates (the
   coarse vbn, vbp and the fine vfn, vfp) stepped by 5 mV in series with the ring's gate,
   between readings at the middle level: the ring's gains on them, Kvbn, Kvbp, Kvfn, Kvfp
   (R11: bias noise is oscillator noise).
2. bias_noise: the bias alone with the ring's gates as its load (ring stopped; en and
   ring_en high, cal low, so the coarse filter is in and its short open, as while locked), vt from
   an ideal source at the lock vt: its operating point (the four gates' DC, the bias's
   power), then `.noise` of Kvbn v(vbn) + Kvbp v(vbp) + Kvfn v(vfn) + Kvfp v(vfp), one
   run of the weighted sum: each device's transfer to the four gates adds with its sign
   before it is squared, so that what is common to the gates (the coarse reference under
   vbn and vbp, vt's transconductor under vfn and vfp) keeps its correlation. The coarse
   pair's and the fine pair's sums, and each gate's own PSD, are further runs for the log.
3. ring_isf: the ring, its div2 and outbuf loads and its four gates driven by sources at
   the bias's DC of deck 2 (vbn, vbp constant: filtered at the ring below 0.5 MHz; vfn,
   vfp at the bias's DC at the lock vt): a short run for the ring's period on them (the
   kicks' phases are planned on it), then one transient: a settled unkicked stretch, then
   40 charge kicks, each 3 to 4 periods after the one before: 12 of 1 fC on each ring
   node (n1, out, n3) at phases spread over the period, then 4 of 2 fC on n3 (the
   linearity check). Each kick's lasting phase shift is read from the later edges of all
   three nodes against the unkicked stretch (model.jitter.kick_shifts), and each node's
   impulse sensitivity g(phi) = dphi/dq is a periodic spline through its 12 points. The
   stages are not quite alike (stage 1 is a NAND and slower, `out` carries the div2 and
   outbuf inputs): how far apart the curves lie is printed, and each node uses its own.
   The ring's node voltages are read at 36 points over one unkicked period.
4. ring_noise: the ring frozen at those 36 points (ring nodes held by sources at their
   transient values, the four gates at deck 3's; internal nodes solved, started from
   theirs) and `.noise` of the current in each ring node's source: the cyclostationary
   noise current into each node, per device, white and flicker (BSIM-CMG's "1overf").
5. pump_noise: cp with up and down on together (the reset pulse of a locked cycle), and
   both off, output held at vt: `.noise` of the output current.
6. edge decks: refbuf + pfd (+ cp as its load), div2 + div567, and outbuf, each with ideal
   inputs at the rates they run: every node that drives a gate and switches in the edge's
   window is frozen at three points of its transition and `.noise` gives its noise
   current; the edge's time error is that charge over the node's capacitance times its
   slope (edge_noise).

ngspice `.noise` runs with the Sparse solver (`.option sparse`): KLU breaks it
(notes/toolchain.md). Checked first on one device (nmos_slvt, l 40n, 10 fins, vgs 0.45 V,
vds 0.35 V, tt, drain current through a CCVS): BSIM-CMG through OSDI gives both parts,
thermal 4.04 pA/rtHz flat to 10 GHz and flicker 214 pA/rtHz at 1 kHz falling as 1/rtf
(corner ~2.8 MHz). Per-device spectra (onoise_<dev>, onoise_<dev>_1overf, ...) come only
with the sweep's pts_per_summary argument; some source names repeat (two "_id", the first
zero), and the integrated onoise_total_<dev> lines are labelled one source off, so only
the spectra are read: a device's total and its "1overf" part, the rest thermal.
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import asdict
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
import spice  # noqa: E402
from model import jitter as J  # noqa: E402
from model import measure  # noqa: E402

NOISE_FREQ = (1e3, 2e10, 6)      # .noise sweep: from, to, points a decade
F_TARGET = 7.0e9
KICK_Q = 1e-15                   # C: ~1/60 of a ring node's C Vswing (~90 fF x 0.65 V);
                                 # linear: 2 fC kicks are checked against it
KICK_W = 1e-12                   # s: half base of the triangular kick
SPACING = 3                      # whole periods between kicks (plus the phase step)
SETTLE = 1.3                     # periods after a kick before its edges are read
STEP_ISF = 0.7e-12               # max step of the ISF run: 200 a period (toolchain notes)
STEP_FREQ = 2e-12                # 70 a period: frequency only (toolchain notes: 50)
T_START = 1.5e-9                 # the ring's start, before the first level
SEG_SETTLE = 1.6e-9              # a level's settling (find_vt docstring)
N_FROZEN = 36                    # bias points over the ring's period
F_CAP = 1e9                      # the edge decks' node capacitance, Im(Y)/w at this frequency
F_WHITE = 1e9                    # the edge decks' white level: above every flicker corner,
                                 # below the nodes' own poles
DV = 5e-3                        # step on each starving gate for its gain
GATES = ("vbn", "vbp", "vfn", "vfp")   # the ring's starving gates: coarse nmos, pmos;
                                       # fine nmos, pmos
T_OB_START = 2.5e-9              # outbuf deck: the edge read after its slicer has settled


class NoiseError(RuntimeError):
    """A noise deck that cannot give its figure."""


# ---------------------------------------------------------------- helpers -------------

class Log:
    """Each deck's name, transient steps and seconds."""

    def __init__(self):
        self.rows = []

    def run(self, text, rundir, name):
        t0 = time.time()
        vals = spice.run(text, rundir, name=name)
        pts, sec = spice.rusage((Path(rundir) / f"{name}.log").read_text())
        self.rows.append({"deck": name, "steps": pts, "seconds": round(time.time() - t0, 1)})
        print(f"noise: {name}: {pts if pts is not None else '-'} steps, "
              f"{time.time() - t0:.1f} s", flush=True)
        return vals

    def total(self):
        return sum(r["seconds"] for r in self.rows)


def header_values(hdr):
    """vdd, temperature and the corner's .param values from a header."""
    text = Path(hdr).read_text()
    out = {}
    m = re.search(r"(?im)^\s*\.temp\s+(\S+)", text)
    if not m:
        raise NoiseError(f"{hdr}: no .temp line")
    out["temp"] = float(m.group(1))
    for k, v in re.findall(r"(?im)^\s*\.param\s+(\w+)\s*=\s*(\S+)", text):
        out[k.lower()] = v
    if "vdd" not in out:
        raise NoiseError(f"{hdr}: no .param vdd")
    out["vdd"] = float(out["vdd"])
    return out


def cells_text(netlist, need):
    """The netlist's subcircuits, parallel units folded (nominal runs), with a check that
    every block in `need` is there with the ports this module wires."""
    text = Path(netlist).read_text()
    subs = spice.subckts(text)
    ports = {"vco": "vbn vbp vfn vfp b0 b1 b2 b3 b4 en out vdd vss",
             "bias": "vt en ring_en cal fsel0 fsel1 vf iref vbn vbp vfn vfp vtok vdd vss",
             "div2": "ck arm q vdd vss", "div567": "ck arm s0 s1 out vdd vss",
             "outbuf": "ck en ren out vdd vss", "refbuf": "in out vdd vss",
             "pfd": "ref fb rst up upb dn dnb near vdd vss",
             "cp": "up upb dn dnb g0 g1 g2 g3 g4 g5 en iref out vdd vss"}
    for b in need:
        if b not in subs:
            raise NoiseError(f"block {b} is not in {netlist}")
        head = subs[b].splitlines()[0].split()[2:]
        if " ".join(head).lower() != ports[b]:
            raise NoiseError(f"{b}: ports '{' '.join(head)}', this deck wires '{ports[b]}'")
    folded, _, _ = spice.fold_units(text)
    return folded, subs


def subckt_nodes(sub_text):
    """Local node names of a subcircuit (every net on a device line but its ports)."""
    lines = sub_text.splitlines()
    ports = set(lines[0].split()[2:])
    nodes = set()
    for l in lines[1:]:
        f = l.split("$")[0].split()
        if not f or f[0][0] in "*.+":
            continue
        k = f[0][0].upper()
        n = {"N": 4, "M": 4, "R": 2, "C": 2, "L": 2, "X": 0}.get(k, 0)
        if k == "X":
            n = len([x for x in f[1:] if "=" not in x]) - 1
        nodes.update(f[1:1 + n])
    return sorted(nodes - ports - {"0", "vss", "vdd"})


def gate_nodes(name, subs, _memo=None):
    """Nodes of subcircuit `name` that drive a transistor gate, in it or in the
    subcircuits it instantiates (through their ports)."""
    memo = {} if _memo is None else _memo
    if name in memo:
        return memo[name]
    memo[name] = set()
    out = set()
    for l in subs[name].splitlines()[1:]:
        f = [x for x in l.split("$")[0].split() if "=" not in x]
        if not f or f[0][0] in "*.+":
            continue
        if f[0][0] in "nNmM" and len(f) >= 5:
            out.add(f[2])
        elif f[0][0] in "xX":
            child = f[-1].lower()
            if child in subs:
                ports = subs[child].splitlines()[0].split()[2:]
                g = gate_nodes(child, subs, memo)
                out.update(pin for pin, port in zip(f[1:-1], ports) if port in g)
    memo[name] = out
    return out


def drives_gate(path, name, subs):
    """Whether the hierarchical node `path` (e.g. 'x1.m') of subcircuit `name` drives a
    transistor gate."""
    parts = path.split(".")
    if len(parts) == 1:
        return parts[0] in gate_nodes(name, subs)
    for l in subs[name].splitlines()[1:]:
        f = [x for x in l.split("$")[0].split() if "=" not in x]
        if f and f[0].lower() == parts[0].lower() and f[-1].lower() in subs:
            return drives_gate(".".join(parts[1:]), f[-1].lower(), subs)
    return False


def block_nodes(prefix, name, subs, extra=()):
    """candidates(node) for edge_noise: the nodes of instance `prefix` (of subcircuit
    `name`) that drive a gate, and the top-level nodes `extra`. A node in a stack, which
    drives no gate, carries no edge: its crossing moves nothing downstream."""
    def cand(n):
        if n in extra:
            return True
        return n.startswith(prefix + ".") and drives_gate(n[len(prefix) + 1:], name, subs)
    return cand


def read_raw(path):
    """An ASCII ngspice raw file: (names, values[points, vars]) of its first plot."""
    lines = Path(path).read_text().splitlines()
    try:
        nvar = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        npt = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        iv = next(i for i, l in enumerate(lines) if l.startswith("Variables:"))
        ival = next(i for i, l in enumerate(lines) if l.startswith("Values:"))
    except StopIteration as e:
        raise NoiseError(f"{path}: not an ASCII raw file") from e
    names = [lines[iv + 1 + i].split()[1] for i in range(nvar)]
    tok = " ".join(lines[ival + 1:]).split()
    if len(tok) != npt * (nvar + 1):
        raise NoiseError(f"{path}: {len(tok)} values, {npt * (nvar + 1)} expected")
    a = np.array([float(x.split(",")[0]) for x in tok]).reshape(npt, nvar + 1)
    return names, a[:, 1:]


def noise_by_device(path):
    """A noise1 plot written as ASCII raw: frequencies, the total output PSD and, per
    device, its total and flicker PSD (V^2/Hz of the output; ngspice writes densities)."""
    names, a = read_raw(path)
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise NoiseError(f"{path}: not a noise spectrum")
    f = a[:, 0]
    col = {}
    for i, n in enumerate(names):
        col.setdefault(n, i)          # ngspice repeats some source names; the first wins
    tot = a[:, names.index("onoise_spectrum")] ** 2
    devs = {}
    pre = [n[len("onoise_"):] for n in names if n.startswith("onoise_") and n != "onoise_spectrum"]
    parents = set()                   # every name that some other name extends by "_..."
    for o in pre:
        parents.update(o[:i] for i, ch in enumerate(o) if ch == "_")
    for d in pre:
        if d in parents:
            s = a[:, col["onoise_" + d]] ** 2
            k = "onoise_" + d + "_1overf"
            fl = a[:, col[k]] ** 2 if k in col else 0 * s
            devs[d] = (s, np.minimum(fl, s))
    if not devs:
        raise NoiseError(f"{path}: no per-device noise (pts_per_summary missing?)")
    return f, tot, devs


CODE_BITS = {"b": 5, "g": 6}   # the vco's band pins b0..b4, the pump's gain pins g0..g5


def code_lines(code, vdd, prefix="b"):
    n = CODE_BITS[prefix]
    if not 0 <= code < 1 << n:
        raise NoiseError(f"code {code} outside 0..{(1 << n) - 1}")
    return "\n".join(f"v{prefix}{b} {prefix}{b} 0 {vdd if (code >> b) & 1 else 0}"
                     for b in range(n))


def run_variants(log, texts, rundir, name):
    """Run the first deck variant that runs (operating-point fallbacks); raise the last
    error if none does."""
    err = None
    for t in texts:
        try:
            return log.run(t, rundir, name)
        except spice.SimError as e:
            err = e
    raise err


def need(vals, keys, where):
    miss = [k for k in keys if k not in vals]
    if miss:
        raise NoiseError(f"{where}: missing measures {miss}")
    return [vals[k] for k in keys]


# ---------------------------------------------------------------- ring decks ----------

def _ring_deck(hdr, cells, subs, hv, band, vt_pwl=None, steps=None, gates=None, kicks="",
               ctrl="", opt=""):
    """The ring with its div2 and outbuf loads on `out`, en rising at 20-30 ps. Its four
    starving gates come either from the real bias (vt_pwl: vt's source; steps: gate ->
    pwl of a source in series with the ring's gate, 0 V where not given) or from ideal
    sources (gates: gate -> DC volts; no bias in the deck)."""
    vdd = hv["vdd"]
    if (gates is None) == (vt_pwl is None):
        raise NoiseError("ring deck: the real bias (vt_pwl) or gate sources (gates), one")
    if gates is None:
        steps = steps or {}
        drive = f"""vvt vt 0 {vt_pwl}
* the bias's en high from the operating point: the bias has settled before the ring starts
* (its coarse gates' filter, 0.5-1 us, holds its DC); ring_en is the ring's en, as at the
* top level, so that the bias sees the ring start as it does there; cal low (after PLACE)
xb vt vddb en 0 0 vddb vf iref vbn_b vbp_b vfn_b vfp_b vtok vddb 0 bias
* the pump's iref diode stand-in (iref does not reach the ring's gates)
nload iref iref 0 0 nmos_rvt l=20n nfin=2 delvtrand=0
* series steps on the ring's gates (their gains); 0 V otherwise
""" + "\n".join(f"vs{g} {g} {g}_b {steps.get(g, '0')}" for g in GATES)
    else:
        miss = [g for g in GATES if g not in gates]
        if miss:
            raise NoiseError(f"ring deck: no DC for gates {miss}")
        drive = ("* the ring's gates from sources at the bias's DC\n"
                 + "\n".join(f"v{g} {g} 0 dc {J._num(g, gates[g]):.6f}" for g in GATES))
    return f"""* Elaqon noise: ring, div2 and outbuf loads, band {band}
.include {hdr}
.param mc=0
{cells}
vdd vdd 0 {{vdd}}
vddb vddb 0 {{vdd}}
vddl vddl 0 {{vdd}}
ven en 0 pwl(0 0 20p 0 30p {{vdd}})
{code_lines(band, vdd)}
{drive}
xv {" ".join(GATES)} b0 b1 b2 b3 b4 en out vdd 0 vco
xld2 out vddl q2 vddl 0 div2
* outbuf's ren follows the ring's enable: at rest while the ring is stopped
xlob out vddl en ob vddl 0 outbuf
clob ob 0 {{cload}}
{kicks}
.option method=trap
{opt}
.control
{ctrl}
.endc
.end
"""


def _variants(deck_fn, subs, vdd):
    """The deck, then with gmin stepping first (Newton from zero can meet a NaN in a
    BSIM-CMG evaluation: doc/notes/loop-operating-point.md), then with 10 Gohm shunts from
    every node (as the osc bench's band decks and the duty bench: the ring-stopped start,
    ring_en low at t = 0, leaves div2's stacked nodes and the bias's enable nodes without
    a well-posed operating point; ~70 pA at the rail, a part in 1e5 of the smallest bias
    current; doc/notes/noise-find-vt-op.md)."""
    return [deck_fn(""), deck_fn(".option noopiter\n"), deck_fn(".option rshunt=1e10\n")]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def find_vt(hdr, netlist, workdir, band, f_target=F_TARGET, vts=(0.25, 0.35, 0.45),
            log=None):
    """vt at which `band` runs at f_target, and the ring's gains on its four starving
    gates, from one transient: vt stepped through `vts` (quadratic through the three
    frequencies), then at the middle level vbn, vbp, vfn and vfp each stepped by +DV in
    series with the ring's gate, each read against the mean of the middle level just
    before and just after it.

    Each level settles for SEG_SETTLE: a step of a series source moves the ring's side at
    once and is first absorbed by the bias's node (the coarse gates' filter capacitor,
    which the ring's gate charge moves by far less than DV; the fine gates' ns-fast
    nodes). Each level is read in two windows of NCYC periods,
    the second SEG_SETTLE/2 after the first: their difference is printed (settle_err).
    Raises when the band does not hold f_target between the first and last level."""
    log = log or Log()
    hdr, netlist = Path(hdr).resolve(), Path(netlist).resolve()
    hv = header_values(hdr)
    vdd = hv["vdd"]
    cells, subs = cells_text(netlist, ["vco", "bias", "div2", "outbuf"])
    ncyc, read = 6, (6 + 1.3) / (0.88 * f_target)   # up to 7 periods from a window start
    # vt low, high, then the middle as the base; the gains' steps between three readings of
    # the base, so that the slow tail of the last vt step (bank plates, ~8 ns) cancels to
    # first order: K = (f_step - mean of the bases beside it)/DV
    levels = gain_levels(vts)
    seg = SEG_SETTLE + read
    t0s = [T_START + i * seg for i in range(len(levels))]
    tstop = t0s[-1] + seg

    def steps(k):
        pts = [(0.0, levels[0][k])]
        for t, lv, prev in zip(t0s[1:], levels[1:], levels[:-1]):
            pts += [(t, prev[k]), (t + 20e-12, lv[k])]
        return pwl(pts)
    ctrl = [f"tran {STEP_FREQ:.3e} {tstop:.6e}"]
    for i, t in enumerate(t0s):
        for w, tw in (("a", t + SEG_SETTLE / 2), ("b", t + SEG_SETTLE)):
            ctrl += [f"meas tran fv{i}{w}0 when v(out)={vdd / 2} rise=1 td={tw:.6e}",
                     f"meas tran fv{i}{w}1 when v(out)={vdd / 2} rise={ncyc + 1} td={tw:.6e}"]
    ctrl += ["rusage time tranpoints"]
    wd = Path(workdir) / "find_vt"

    def deck(opt):
        return _ring_deck(hdr, cells, subs, hv, band, vt_pwl=steps(0),
                          steps={g: steps(k + 1) for k, g in enumerate(GATES)},
                          ctrl="\n".join(ctrl), opt=opt)
    vals = run_variants(log, _variants(deck, subs, vdd), wd, "find_vt")
    f, settle_err = [], 0.0
    for i, t in enumerate(t0s):
        fw = []
        for w, tw in (("a", t + SEG_SETTLE / 2), ("b", t + SEG_SETTLE)):
            a, b = need(vals, [f"fv{i}{w}0", f"fv{i}{w}1"], "find_vt")
            if not (tw < a < b <= tw + read + 20e-12):
                raise NoiseError(f"find_vt: level {i} measure outside its window")
            fw.append(ncyc / (b - a))
        f.append(fw[1])
        settle_err = max(settle_err, abs(fw[1] / fw[0] - 1))
    fl = [f[0], f[2], f[1]]                      # at lo, mid, hi
    c = np.polyfit(vts, fl, 2)
    roots = [r.real for r in np.roots(c - np.r_[0, 0, f_target]) if abs(r.imag) < 1e-12]
    roots = [r for r in roots if vts[0] <= r <= vts[-1]]
    if not roots:
        raise NoiseError(f"find_vt: band {band} runs {min(fl) / 1e9:.3f}-{max(fl) / 1e9:.3f}"
                         f" GHz over vt {vts[0]}-{vts[-1]} V: no {f_target / 1e9} GHz")
    vt = min(roots, key=lambda r: abs(r - vts[1]))
    return {"vt": float(vt), "f_levels": fl, "vt_levels": list(vts),
            "kvt": float(np.polyval(np.polyder(c), vt)), "settle_err": settle_err,
            **{"k" + g: kg for g, kg in gate_gains(f).items()}}


def gain_levels(vts):
    """find_vt's levels, (vt, step on each of GATES): vt low, high, then the middle as the
    base, and each gate's +DV step between two readings of the base."""
    lo, mid, hi = vts
    base = (mid,) + (0.0,) * len(GATES)
    levels = [(lo,) + base[1:], (hi,) + base[1:], base]
    for k in range(len(GATES)):
        levels += [tuple(DV if i == k + 1 else v for i, v in enumerate(base)), base]
    return levels


def gate_gains(f):
    """The ring's gain on each gate (Hz/V) from the frequencies at gain_levels: a step's
    reading less the mean of the base's readings before and after it, over DV (the slow
    tail of the last vt step then cancels to first order)."""
    if len(f) != 3 + 2 * len(GATES):
        raise NoiseError(f"gate_gains: {len(f)} levels, {3 + 2 * len(GATES)} expected")
    return {g: (f[3 + 2 * k] - 0.5 * (f[2 + 2 * k] + f[4 + 2 * k])) / DV
            for k, g in enumerate(GATES)}


def edge_series(t, v, level, period, glitch=0.125):
    """A ring node's rising and falling crossings of `level`, with every glitch taken out:
    a kick that lands on a crossing can push the node back across for a fraction of a ps
    (fall, rise, fall within 0.4 ps at tt_0p70v_25c:
    doc/notes/noise-isf-kick-on-a-crossing.md), which would count one edge three times.
    Two neighbouring crossings of opposite sense less than glitch x period apart are both
    dropped, until none is left; the edge that remains is the node's last crossing (the kick fit leaves edges next to a kick out anyway, model.jitter.kick_shifts'
    guard and settle)."""
    up = measure.crossings(t, v, level, True)
    dn = measure.crossings(t, v, level, False)
    ev = sorted([(x, 1) for x in up] + [(x, -1) for x in dn])
    while True:
        drop = next((i for i in range(len(ev) - 1)
                     if ev[i][1] != ev[i + 1][1] and ev[i + 1][0] - ev[i][0] < glitch * period),
                    None)
        if drop is None:
            break
        del ev[drop:drop + 2]
    return (np.array([x for x, d in ev if d > 0]), np.array([x for x, d in ev if d < 0]))


def _kick_plan(period):
    """The kicks: (node, charge, phase in periods), in order of phase. 12 phases on each
    ring node, interleaved (each node's own sensitivity), then 4 on n3 at twice the charge
    (linearity): 40 kicks."""
    nodes = ("xv.n3", "out", "xv.n1")
    plan = [(nodes[k], KICK_Q, (j + k / 3) / 12) for j in range(12) for k in range(3)]
    plan += [("xv.n3", 2 * KICK_Q, (j + 0.5) / 4) for j in range(4)]
    return plan


def kick_times(plan, period, t0):
    """The kicks' times: the first at its phase after t0, each next SPACING whole periods
    and its phase step after the one before (phases in periods, from _kick_plan)."""
    times, prev_ph, t = [], 0.0, t0
    for i, (_, _, ph) in enumerate(plan):
        t += (SPACING + (ph - prev_ph) % 1.0) * period if i else ph * period
        times.append(t)
        prev_ph = ph
    return times


def ring_isf(hdr, netlist, workdir, band, vt, gates, f_est=F_TARGET, log=None):
    """The ring's impulse sensitivity and its state over one period (see the module
    docstring), its four gates from sources at `gates` (gate -> V: the bias's DC at the
    lock vt `vt`, which is only recorded). Returns a dict: the kicks and their phase
    shifts, g(phi) of each ring node, the checks, the nodes' phase offsets, the frozen
    states, f and the ring's power."""
    log = log or Log()
    hdr, netlist = Path(hdr).resolve(), Path(netlist).resolve()
    hv = header_values(hdr)
    vdd = hv["vdd"]
    cells, subs = cells_text(netlist, ["vco", "div2", "outbuf"])
    vco_nodes = subckt_nodes(subs["vco"])
    for n in ("n1", "n3"):
        if n not in vco_nodes:
            raise NoiseError(f"vco has no node {n}: the kicks and holds name it")
    t_ref = 1.5e-9                       # the start has settled
    t_k0 = t_ref + 1.0e-9                # unkicked stretch, then the kicks
    # the kicks' phases step by 1/36 of a period from kick to kick, so a period that errs
    # by e moves the 40th kick's phase by ~120 e periods: at 0.23 % (the ring on the
    # bias's DC from sources against 7.0 GHz) each node's 12 phases covered 4.4 of 2 pi
    # rad, and the spline across the gap missed the 2 fC check by 20 %. The period is
    # therefore measured first, on the same circuit without kicks.
    pre = [f"tran {STEP_ISF:.3e} {t_ref + 10.5 / f_est:.6e}",
           f"meas tran fp_a when v(out)={vdd / 2} rise=1 td={t_ref:.6e}",
           f"meas tran fp_b when v(out)={vdd / 2} rise=9 td={t_ref:.6e}",
           "rusage time tranpoints"]
    vals = run_variants(log, [_ring_deck(hdr, cells, subs, hv, band, gates=gates,
                                         ctrl="\n".join(pre), opt=o)
                              for o in ("", ".option noopiter\n", ".option rshunt=1e10\n")],
                        Path(workdir) / "ring_period", "ring_period")
    a, b = need(vals, ["fp_a", "fp_b"], "ring_period")
    T = (b - a) / 8
    if not (0.5 < T * f_est < 2 and t_ref < a):
        raise NoiseError(f"ring_period: period {T:g} s against {1 / f_est:g} s expected")
    plan = _kick_plan(T)
    times = kick_times(plan, T, t_k0)
    t_end_k = times[-1] + (SPACING + 1) * T
    tstop = t_end_k
    src = {}
    for (node, q, _), tk in zip(plan, times):
        src.setdefault(node, [(0.0, 0.0)])
        src[node] += [(tk - KICK_W, 0.0), (tk, q / KICK_W), (tk + KICK_W, 0.0)]
    kicks = "\n".join(f"ik{i} 0 {node} {pwl(p)}" for i, (node, p) in enumerate(src.items()))

    save_nodes = ["xv.n1", "out", "xv.n3"]
    ctrl = [f"tran {STEP_ISF:.3e} {tstop:.6e}",
            "wrdata isf_edges.dat " + " ".join(f"v({n})" for n in save_nodes),
            # the frozen points: one unkicked period from an out rising crossing
            f"meas tran fz_ta when v(out)={vdd / 2} rise=1 td={t_ref + 0.3e-9:.6e}",
            f"meas tran fz_tb when v(out)={vdd / 2} rise=2 td={t_ref + 0.3e-9:.6e}",
            "let fz_per = fz_tb - fz_ta",
            "echo fz_per = $&fz_per"]
    frozen_nodes = ["xv.n1", "out", "xv.n3"] + [
        f"xv.{n}" for n in vco_nodes if n not in ("n1", "n3")]
    for j in range(N_FROZEN):
        ctrl.append(f"let fz_t{j} = fz_ta + {j}*fz_per/{N_FROZEN}")
        for k, n in enumerate(frozen_nodes):
            ctrl.append(f"meas tran fz{j}_{k} find v({n}) at=$&fz_t{j}")
    ctrl += [f"meas tran i_ring avg i(vdd) from={t_ref:.6e} to={t_k0:.6e}",
             "rusage time tranpoints"]
    ctrl = "\n".join(ctrl)
    wd = Path(workdir) / "ring_isf"

    def deck(opt):
        return _ring_deck(hdr, cells, subs, hv, band, gates=gates, kicks=kicks, ctrl=ctrl,
                          opt=opt)
    vals = run_variants(log, _variants(deck, subs, vdd), wd, "ring_isf")
    # edges of all three nodes, both directions; out rising first (phase 0)
    tw, cols = spice.read_wrdata(wd / "isf_edges.dat")
    series = []
    for k in (1, 0, 2):
        series += list(edge_series(tw, cols[k], vdd / 2, T))
    t_kicked = [s[s < t_end_k] for s in series]
    kr = J.kick_shifts(t_kicked, times, t_ref, settle=SETTLE, ref_series=0,
                       guard=2 * KICK_W)
    q = np.array([p[1] for p in plan])
    g = kr.dphi / q
    # the nodes' phase offsets against out (rising crossings, unkicked stretch)
    per = float(np.median(np.diff(series[0][(series[0] > t_ref) & (series[0] < t_k0)])))
    f_isf = 1 / per
    r0 = series[0][(series[0] > t_ref) & (series[0] < t_k0)][0]
    offs = {}
    for name, si in (("xv.n1", 2), ("out", 0), ("xv.n3", 4)):
        s = series[si]
        r = s[(s > r0 - 0.5 * per) & (s < t_k0)][0]
        offs[name] = float(2 * np.pi * ((r - r0) / per % 1.0))
    curves = {}
    for node in ("xv.n1", "out", "xv.n3"):
        ii = [i for i, p in enumerate(plan) if p[0] == node and p[1] == KICK_Q]
        curves[node] = (kr.phase[ii], g[ii])

    def g_node(node):
        return lambda ph: J.periodic_spline(ph, *curves[node])
    grid = np.linspace(0, 2 * np.pi, 360, endpoint=False)
    rms_g = float(np.sqrt(np.mean(g_node("xv.n3")(grid) ** 2)))
    lin = [i for i, p in enumerate(plan) if p[0] == "xv.n3" and p[1] != KICK_Q]
    lin_err = float(np.sqrt(np.mean((g[lin] - g_node("xv.n3")(kr.phase[lin])) ** 2)) / rms_g)
    # how far the stages are from alike: each node's curve against n3's, shifted by the
    # nodes' rising crossings (information; each node uses its own curve)
    alike = {}
    for node in ("out", "xv.n1"):
        d = offs[node] - offs["xv.n3"]
        diff = g_node(node)(grid) - g_node("xv.n3")(grid - d)
        alike[node] = float(np.sqrt(np.mean(diff ** 2)) / rms_g)
    # frozen states
    fz_per, ta = need(vals, ["fz_per", "fz_ta"], "ring_isf")
    if abs(fz_per * f_isf - 1) > 1e-3 or not (t_ref + 0.3e-9 < ta and ta + fz_per < t_k0) \
            or np.min(np.abs(series[0] - ta)) > 0.1e-12:
        raise NoiseError(f"ring_isf: frozen period {ta:g} + {fz_per:g} is not an unkicked "
                         f"period of out (edges' period {per:g})")
    frozen = []
    for j in range(N_FROZEN):
        v = need(vals, [f"fz{j}_{k}" for k in range(len(frozen_nodes))], "ring_isf")
        frozen.append(dict(zip(frozen_nodes, v), **{g: float(gates[g]) for g in GATES}))
    # slopes at the frozen points (for the node capacitance that normalises Gamma)
    tf = ta + np.arange(N_FROZEN) * fz_per / N_FROZEN
    slope = {n: np.interp(tf, tw, np.gradient(cols[k], tw))
             for k, n in enumerate(["xv.n1", "out", "xv.n3"])}
    swing = {n: (float(cols[k][(tw > t_ref) & (tw < t_k0)].min()),
                 float(cols[k][(tw > t_ref) & (tw < t_k0)].max()))
             for k, n in enumerate(["xv.n1", "out", "xv.n3"])}
    i_ring, = need(vals, ["i_ring"], "ring_isf")
    return {"f": f_isf, "vt": vt, "band": band, "plan": plan, "kick_times": times,
            "kicks": kr, "g": g, "curves": curves, "g_node": g_node, "offsets": offs,
            "lin_err": lin_err, "alike_err": alike, "frozen": frozen,
            "frozen_phase": 2 * np.pi * np.arange(N_FROZEN) / N_FROZEN,
            "slope": slope, "swing": swing, "gates": dict(gates),
            "p_ring": -i_ring * vdd}


def _noise_sweep(out, src, extra=""):
    lo, hi, n = NOISE_FREQ
    return f"noise v({out}) {src} dec {n} {lo:g} {hi:g} 1{extra}"


def ring_noise(hdr, netlist, workdir, band, isf, log=None):
    """The frozen ring's noise current into each ring node at the ISF run's frozen points:
    a model.jitter.RingNoise, plus the nodes' held currents and the per-device check."""
    log = log or Log()
    hdr, netlist = Path(hdr).resolve(), Path(netlist).resolve()
    hv = header_values(hdr)
    vdd = hv["vdd"]
    cells, subs = cells_text(netlist, ["vco"])
    wd = Path(workdir) / "ring_noise"
    wd.mkdir(parents=True, exist_ok=True)
    held = ["xv.n1", "out", "xv.n3"]
    fz = isf["frozen"]
    lines = [f"* Elaqon noise: the ring frozen at {len(fz)} points of its period, band {band}",
             f".include {hdr}", ".param mc=0", cells, ".option sparse",
             "vdd vdd 0 {vdd}", "ven en 0 {vdd}", code_lines(band, vdd),
             f"xv {' '.join(GATES)} b0 b1 b2 b3 b4 en out vdd 0 vco"]
    internal = [n for n in fz[0] if n not in held and n not in GATES]
    # one deck a point: its .nodeset starts the operating point from the transient's
    # internal nodes (the stacks' middle nodes), which are then solved, not held
    vals = {}
    for j, st in enumerate(fz):
        body = lines + [f"v{g} {g} 0 dc {st[g]:.6f}" + (" ac 1" if g == "vbn" else "")
                        for g in GATES]
        for i, n in enumerate(held):
            body += [f"vh{i} {n} 0 dc {st[n]:.6f}", f"hs{i} s{i} 0 vh{i} 1"]
        body.append(".nodeset " + " ".join(f"v({n})={st[n]:.5f}" for n in internal))
        ctrl = ["set filetype=ascii", "op"]
        ctrl += [f"let ih_{j}_{i} = i(vh{i})" for i in range(3)]
        ctrl += [f"echo ih_{j}_{i} = $&ih_{j}_{i}" for i in range(3)]
        for i in range(3):
            ctrl += [_noise_sweep(f"s{i}", "vvbn"), f"setplot noise{2 * i + 1}",
                     f"write ../fz{j}_{i}.raw"]
        text = "\n".join(body) + "\n.control\n" + "\n".join(ctrl) + "\n.endc\n.end\n"
        vals.update(log.run(text, wd / f"p{j:02d}", f"ring_noise_{j:02d}"))
    phase = np.asarray(isf["frozen_phase"])
    freq = None
    white = {n: np.zeros(len(fz)) for n in held}
    fl = {n: {} for n in held}
    tot_mean = {}
    ih = np.zeros((len(fz), 3))
    f0 = isf["f"]
    for j in range(len(fz)):
        ih[j] = need(vals, [f"ih_{j}_{i}" for i in range(3)], "ring_noise")
        for i, n in enumerate(held):
            f, tot, devs = noise_by_device(wd / f"fz{j}_{i}.raw")
            if freq is None:
                freq = f
            elif len(f) != len(freq) or np.any(np.abs(f / freq - 1) > 1e-9):
                raise NoiseError("ring_noise: frequency grids differ")
            th = sum(s - flk for s, flk in devs.values())
            white[n][j] = float(np.exp(np.interp(np.log(f0), np.log(f),
                                                 np.log(np.maximum(th, 1e-60)))))
            for d, (s, flk) in devs.items():
                fl[n].setdefault(d, np.zeros((len(fz), len(f))))
                fl[n][d][j] = flk
                tot_mean.setdefault(d, {}).setdefault(n, 0.0)
                tot_mean[d][n] += float(np.interp(np.log(f0), np.log(f), s)) / len(fz)
    # each device's flicker is counted at the node where its noise lands (one node: a
    # ring device's drain is on one ring node); how much lands elsewhere is reported
    flick, elsewhere, everywhere = {n: {} for n in held}, 0.0, 0.0
    for d, per_node in tot_mean.items():
        n = J.dominant_node(per_node)
        flick[n][d] = fl[n][d]
        everywhere += sum(per_node.values())
        elsewhere += sum(v for k, v in per_node.items() if k != n)
    rn = J.RingNoise(phase=phase, freq=freq, white=white, flicker=flick)
    return {"rn": rn, "i_held": ih, "spill": elsewhere / everywhere}


def weighted_sum(out, weights):
    """Netlist lines that make v(out) = sum of w v(node) over weights {node: w}: a chain
    of voltage-controlled voltage sources from out down to ground."""
    if not weights:
        raise NoiseError(f"weighted_sum {out}: no term")
    nodes = [out] + [f"{out}_{i}" for i in range(1, len(weights))] + ["0"]
    return [f"e{out}{i} {nodes[i]} {nodes[i + 1]} {n} 0 {J._num(n, w):.6g}"
            for i, (n, w) in enumerate(weights.items())]


# the bias's .noise runs: output node, the gates it weighs (their gains), its label
BIAS_SUMS = (("fn", GATES, "all four gates"), ("fc", ("vbn", "vbp"), "the coarse pair"),
             ("ff", ("vfn", "vfp"), "the fine pair"))


def bias_noise(hdr, netlist, workdir, band, vt, k, log=None):
    """The ring's frequency noise from the bias (R11), the bias loaded by the ring's gates
    (ring stopped; en and ring_en high from the operating point, cal low: the coarse filter
    in and its short open) and the iref diode stand-in, vt from an ideal source at the lock vt.
    k: gate -> the ring's gain on it (Hz/V; find_vt).

    The gates' DC and the bias's supply current from `op`; then `.noise` of the weighted
    sum Kvbn v(vbn) + Kvbp v(vbp) + Kvfn v(vfn) + Kvfp v(vfp), built by controlled sources
    in one output node: ngspice takes each device's transfer to that node, so its parts
    at the four gates add with their signs before the square (the correlation is kept:
    one run, not four added in power). The same for the coarse pair and the fine pair
    alone, and each gate's own PSD (V^2/Hz), for the log. Returns f, s_freq (Hz^2/Hz) and
    its split by device, s_coarse and s_fine (Hz^2/Hz), s_gate, the DC and p_bias."""
    log = log or Log()
    hdr, netlist = Path(hdr).resolve(), Path(netlist).resolve()
    hv = header_values(hdr)
    vdd = hv["vdd"]
    cells, subs = cells_text(netlist, ["vco", "bias"])
    miss = [g for g in GATES if g not in k]
    if miss:
        raise NoiseError(f"bias_noise: no gain for gates {miss}")
    wd = Path(workdir) / "bias_noise"
    sums = []
    for out, gs, what in BIAS_SUMS:
        sums.append(f"* {what}: " + " + ".join(f"K{g} v({g})" for g in gs) + " (GHz)")
        sums += weighted_sum(out, {g: k[g] / 1e9 for g in gs})
    runs = [(out, f"{out}.raw") for out, _, _ in BIAS_SUMS] + [(g, f"{g}.raw") for g in GATES]
    ctrl = ["set filetype=ascii", "op"]
    ctrl += [f"let dc_{g} = v({g})" for g in GATES] + ["let i_bias = i(vddb)"]
    ctrl += [f"echo dc_{g} = $&dc_{g}" for g in GATES] + ["echo i_bias = $&i_bias"]
    for r, (node, raw) in enumerate(runs):
        ctrl += [_noise_sweep(node, "vvt"), f"setplot noise{2 * r + 1}", f"write {raw}"]
    sums = "\n".join(sums)
    ctrl = "\n".join(ctrl)
    body = f"""* Elaqon noise: the bias's noise through the ring's gains on its four gates
.include {hdr}
.param mc=0
{cells}
.option sparse
vdd vdd 0 {{vdd}}
vddb vddb 0 {{vdd}}
vvt vt 0 dc {vt:.6f} ac 1
* en and ring_en high, cal low (the locked state), vf unused
xb vt vddb vddb 0 0 vddb vf iref {" ".join(GATES)} vtok vddb 0 bias
nload iref iref 0 0 nmos_rvt l=20n nfin=2 delvtrand=0
ven en 0 0
{code_lines(band, vdd)}
xv {" ".join(GATES)} b0 b1 b2 b3 b4 en out vdd 0 vco
{sums}
.control
{ctrl}
.endc
.end
"""
    vals = run_variants(log, [body, body.replace(".option sparse", ".option sparse noopiter"),
                              body.replace(".option sparse", ".option sparse rshunt=1e10")],
                        wd, "bias_noise")
    dc = dict(zip(GATES, need(vals, [f"dc_{g}" for g in GATES], "bias_noise")))
    i_bias, = need(vals, ["i_bias"], "bias_noise")
    f, s_fn, devs = noise_by_device(wd / "fn.raw")
    res = {"f": f, "s_freq": s_fn * 1e18,
           "by_device": {d: sd * 1e18 for d, (sd, _) in devs.items()},
           "dc": dc, "p_bias": -i_bias * vdd, "s_gate": {}}
    for out, name in (("fc", "s_coarse"), ("ff", "s_fine")):
        fx, sx, _ = noise_by_device(wd / f"{out}.raw")
        if len(fx) != len(f) or np.any(np.abs(fx / f - 1) > 1e-9):
            raise NoiseError("bias_noise: frequency grids differ")
        res[name] = sx * 1e18
    for g in GATES:
        res["s_gate"][g] = noise_by_device(wd / f"{g}.raw")[1]
    return res


def pump_noise(hdr, netlist, workdir, vt, gain, log=None):
    """The pump's output current noise, output held at vt: up and down on together (the
    reset pulse of a locked cycle) and both off. Iref is an ideal 5 uA: its noise is common
    to up and down and leaves the output while both are on. Returns f and the white and
    flicker PSDs (A^2/Hz) on and off."""
    log = log or Log()
    hdr, netlist = Path(hdr).resolve(), Path(netlist).resolve()
    hv = header_values(hdr)
    vdd = hv["vdd"]
    cells, subs = cells_text(netlist, ["cp"])
    wd = Path(workdir) / "pump_noise"
    g = code_lines(gain, vdd, prefix="g")
    body = f"""* Elaqon noise: pump output current, up and down on (reset pulse) and off
.include {hdr}
.param mc=0
{cells}
.option sparse
vdd vdd 0 {{vdd}}
Iref vdd iref 5u
vout out 0 dc {vt:.6f} ac 1
hs s 0 vout 1
vup up 0 {{vdd}}
vupb upb 0 0
vdn dn 0 {{vdd}}
vdnb dnb 0 0
ven en 0 {{vdd}}
{g}
xcp up upb dn dnb g0 g1 g2 g3 g4 g5 en iref out vdd 0 cp
.control
set filetype=ascii
op
let i_on = i(vout)
echo i_on = $&i_on
{_noise_sweep("s", "vout")}
setplot noise1
write on.raw
alter vup dc=0
alter vupb dc={vdd}
alter vdn dc=0
alter vdnb dc={vdd}
op
let i_off = i(vout)
echo i_off = $&i_off
{_noise_sweep("s", "vout")}
setplot noise3
write off.raw
.endc
.end
"""
    vals = run_variants(log, [body, body.replace(".option sparse", ".option sparse noopiter"),
                              body.replace(".option sparse", ".option sparse rshunt=1e10")],
                        wd, "pump_noise")
    out = {}
    for k in ("on", "off"):
        f, tot, devs = noise_by_device(wd / f"{k}.raw")
        flk = sum(fl for _, fl in devs.values())
        out[k + "_white"] = np.maximum(tot - flk, 0)
        out[k + "_flicker"] = flk
        out["f"] = f
    out["i_on"], out["i_off"] = need(vals, ["i_on", "i_off"], "pump_noise")
    return out


# ---------------------------------------------------------------- edge decks ----------

def read_tran(path):
    """Node voltages of an ASCII transient raw file: (t, {node: v})."""
    names, a = read_raw(path)
    if names[0] != "time":
        raise NoiseError(f"{path}: not a transient")
    out = {}
    for i, n in enumerate(names[1:], 1):
        m = re.fullmatch(r"v\((.*)\)", n)
        node = m.group(1) if m else n
        if "#" in node or node.endswith("branch") or re.match(r"i\(", n):
            continue
        out[node.lower()] = a[:, i]
    return a[:, 0], out


def switching_nodes(t, wave, names, vdd, t_a, t_b, reach=100e-12):
    """Nodes of `names` that cross vdd/2 inside (t_a, t_b]: for each its first crossing
    there, the start of that transition (the last time before it beyond 10 % / 90 % of
    the supply, at most `reach` before) and the direction."""
    out = {}
    for n in names:
        v = wave[n]
        for rising in (True, False):
            c = measure.crossings(t, v, vdd / 2, rising)
            c = c[(c > t_a) & (c <= t_b)]
            if not len(c):
                continue
            tx = float(c[0])
            far = (v <= 0.1 * vdd) if rising else (v >= 0.9 * vdd)
            before = np.nonzero(far & (t < tx))[0]
            t0 = float(t[before[-1]]) if len(before) else t_a
            t0 = max(t0, tx - reach)
            if n not in out or tx < out[n][0]:
                out[n] = (tx, t0, rising)
    return out


def edge_noise(hdr, cells, subs, workdir, name, body, frozen_body, inputs, tstop, step,
               parts, vdd, log, op_opt=""):
    """The time noise that blocks add to their edges (module docstring, point 6).

    body        the transient deck's circuit: sources, instances and loads
    frozen_body the same instances and loads without the input sources (supplies kept)
    inputs      nodes that body's sources drive (held at their values when frozen)
    parts       {label: (candidates, window)}: candidates(node) -> bool picks a block's
                own nodes; window(t, wave) -> (t_a, t_b) is its edge's window

    Every candidate node that switches in its window is frozen at three points of its
    transition (its start, the middle, its crossing): it, the inputs and every other node
    that drives a gate are held at their transient values there, and the nodes inside
    stacks are solved (started from theirs), so that a stack's noise reaches the node it
    drives. At each point `.noise` gives the node's short-circuit noise current, per
    device. A charge dq on the node moves its voltage by dq/C and its crossing by
    dq/(C dV/dt), C the node's capacitance with every other node held (an `.ac` at the
    crossing, Im(Y)/w) and dV/dt its slope there in the transient: I = C dV/dt. The noise
    charge counts over the transition (a rectangular impulse sensitivity 1/I):
        sigma^2 = (1/2) int S_w dt / I^2                           (white, one-sided S_w)
        S_dt(f) = sum_dev (int sqrt(S_fl,dev(t, f)) dt)^2 / I^2     (flicker: slow)
    summed over the nodes (their devices are independent). Every switching node counts,
    on the edge's path or not: the estimate errs high. Returns, per part, sigma (s), the
    slow PSD (s^2/Hz) on the .noise grid and the nodes; and the transient (t, wave)."""
    wd = Path(workdir) / name
    text = (f"* Elaqon noise: {name} transient\n.include {hdr}\n.param mc=0\n{cells}\n"
            f"{body}\n.option method=trap\n{op_opt}.control\ntran {step:.3e} {tstop:.6e}\n"
            "set filetype=ascii\nwrite tran.raw\nrusage time tranpoints\n.endc\n.end\n")
    log.run(text, wd, name)
    t, wave = read_tran(wd / "tran.raw")
    for n in inputs:
        if n not in wave:
            raise NoiseError(f"{name}: input {n} not in the transient")
    allnodes = [n for n in wave if n not in ("vdd", "0")]
    # frozen, every node that drives a gate is held (latches, keepers and dynamic nodes
    # then have their state); only the nodes inside stacks are solved
    inst = {}
    for l in frozen_body.splitlines():
        f = [x for x in l.split("$")[0].split() if "=" not in x]
        if f and f[0][0] in "xX" and f[-1].lower() in subs:
            inst[f[0].lower()] = f[-1].lower()

    def is_logic(m):
        if "." not in m:
            return True
        top, rest = m.split(".", 1)
        return top in inst and drives_gate(rest, inst[top], subs)
    # nodes that frozen_body's own sources drive stay with them
    driven = {l.split()[1].lower() for l in frozen_body.splitlines()
              if l.strip()[:1] in ("v", "V") and len(l.split()) > 2}
    logic = [m for m in allnodes if is_logic(m) and m not in driven]
    allnodes = [m for m in allnodes if m not in driven]
    out = {"t": t, "wave": wave}
    for label, (candidates, window) in parts.items():
        t_a, t_b = window(t, wave)
        cand = [n for n in wave if candidates(n) and n not in inputs]
        sw = switching_nodes(t, wave, cand, vdd, t_a, t_b)
        if not sw:
            raise NoiseError(f"{name} {label}: no node switches in its window")
        nodes, freq, sig2, slow = {}, None, 0.0, None
        for k, (n, (tx, t0, rising)) in enumerate(sorted(sw.items(), key=lambda x: x[1][0])):
            s_w, s_fl, i_x = [], [], None
            for j, tj in enumerate((t0, 0.5 * (t0 + tx), tx)):
                hold = ([m for m in inputs if m not in driven]
                        + [m for m in logic if m != n and m not in inputs] + [n])
                val = {m: float(np.interp(tj, t, wave[m])) for m in allnodes}
                lines = [f"* Elaqon noise: {name} {label}, node {n} frozen at {tj:.4e} s",
                         f".include {hdr}", ".param mc=0", cells, ".option sparse",
                         frozen_body]
                nh = len(hold) - 1                             # the node's own source
                for i, m in enumerate(hold):
                    lines.append(f"vh{i} {m} 0 dc {val[m]:.6f}" + (" ac 1" if i == nh else ""))
                lines.append(f"hs ns_out 0 vh{nh} 1")
                free = [m for m in allnodes if m not in hold]
                if free:
                    lines.append(".nodeset " + " ".join(f"v({m})={val[m]:.5f}" for m in free))
                ctrl = ["set filetype=ascii", _noise_sweep("ns_out", f"vh{nh}"),
                        "setplot noise1", "write n.raw"]
                if j == 2:     # the node's capacitance, everything else held: Im(Y)/w
                    ctrl += [f"ac lin 1 {F_CAP:g} {F_CAP:g}",
                             f"let cx = abs(imag(i(vh{nh})))/(2*pi*{F_CAP:g})",
                             "echo cx = $&cx"]
                deck = "\n".join(lines) + "\n.control\n" + "\n".join(ctrl) + "\n.endc\n.end\n"
                rd = wd / f"{label}_{k:02d}_{j}"
                vals = run_variants(log, [deck, deck.replace(".option sparse",
                                                             ".option sparse noopiter"),
                                          deck.replace(".option sparse",
                                                       ".option sparse rshunt=1e10")],
                                    rd, f"{name}_{label}_{k:02d}_{j}")
                f, tot, devs = noise_by_device(rd / "n.raw")
                if freq is None:
                    freq = f
                flk = {d: fl for d, (_, fl) in devs.items()}
                s_w.append(float(np.interp(np.log(F_WHITE), np.log(f),
                                           np.maximum(tot - sum(flk.values()), 0))))
                s_fl.append(flk)
                if j == 2:
                    c_x = need(vals, ["cx"], f"{name} {label}")[0]
                    i_x = c_x * abs(float(np.interp(tx, t, np.gradient(wave[n], t))))
            if not i_x or not math.isfinite(i_x):
                raise NoiseError(f"{name} {label}: node {n} has no slewing current")
            tau = tx - t0
            w = np.array([0.25, 0.5, 0.25]) * tau          # trapezoid over the transition
            s2 = 0.5 * float(np.dot(w, s_w)) / i_x ** 2
            sl = np.zeros_like(freq)
            for d in set().union(*[set(x) for x in s_fl]):
                sl += sum(wj * np.sqrt(x.get(d, 0 * freq)) for wj, x in zip(w, s_fl)) ** 2
            sl /= i_x ** 2
            slow = sl if slow is None else slow + sl
            sig2 += s2
            nodes[n] = {"t_cross": tx, "tau": tau, "rising": rising, "i": i_x, "c": c_x,
                        "sigma": math.sqrt(s2)}
        out[label] = {"sigma": math.sqrt(sig2), "f": freq, "s_slow": slow, "nodes": nodes,
                      "window": (t_a, t_b)}
    return out


def _edge_pwl(t_rise, ramp, vdd, high, t_end, v0=0.0):
    """One rising edge at t_rise (start of its ramp), high for `high`, then back."""
    return pwl([(0, v0), (t_rise, v0), (t_rise + ramp, vdd), (t_rise + ramp + high, vdd),
                (t_rise + 2 * ramp + high, v0), (t_end, v0)])


def _last_before(c, t):
    c = c[c < t]
    if not len(c):
        raise NoiseError("no crossing before the edge")
    return float(c[-1])


def ref_path_noise(hdr, netlist, workdir, vt, gain, log=None):
    """refbuf and pfd: the reference edge through ref_rs and ref_cwire with ref_edge 10-90 %
    into refbuf, the feedback edge at the same time as refck (a locked cycle), the pfd
    loaded by the pump (output held at vt). Returns each block's edge noise (edge_noise),
    and the time that up and down are both on (the reset pulse)."""
    log = log or Log()
    hdr, netlist = Path(hdr).resolve(), Path(netlist).resolve()
    hv = header_values(hdr)
    vdd = hv["vdd"]
    cells, subs = cells_text(netlist, ["refbuf", "pfd", "cp"])
    ramp = spice.si(hv["ref_edge"]) / 0.8
    t1, fb_ramp = 0.3e-9, 20e-12
    # refbuf's delay first (its own short run), so that fb crosses with refck
    pre = f"""* Elaqon noise: refbuf delay
.include {hdr}
.param mc=0
{cells}
vdd vdd 0 {{vdd}}
vrs ref_src 0 {_edge_pwl(t1, ramp, vdd, 0.9e-9, 2e-9)}
rrs ref_src ref_in {{ref_rs}}
crs ref_in 0 {{ref_cwire}}
xrb ref_in refck vdd 0 refbuf
cl refck 0 1f
.option method=trap
.control
tran 0.5p 0.8n
meas tran t_refck when v(refck)={vdd / 2} rise=1
rusage time tranpoints
.endc
.end
"""
    vals = log.run(pre, Path(workdir) / "refbuf_delay", "refbuf_delay")
    t_refck = need(vals, ["t_refck"], "refbuf_delay")[0]
    if not t1 < t_refck < t1 + 0.3e-9:
        raise NoiseError(f"refbuf_delay: refck crossing {t_refck:g} outside its window")
    t_fb = t_refck - fb_ramp / 2
    g = code_lines(gain, vdd, prefix="g")
    circuit = f"""xrb ref_in refck vdd 0 refbuf
rrs ref_src ref_in {{ref_rs}}
crs ref_in 0 {{ref_cwire}}
rfb fb_src fb 100
cfb fb 0 2f
xpfd refck fb 0 up upb dn dnb near vdd 0 pfd
Iref vdd iref 5u
vcpo cpo 0 {vt:.6f}
ven en 0 {{vdd}}
{g}
xcp up upb dn dnb g0 g1 g2 g3 g4 g5 en iref cpo vdd 0 cp
vdd vdd 0 {{vdd}}"""
    body = (circuit + f"\nvrs ref_src 0 {_edge_pwl(t1, ramp, vdd, 0.9e-9, 2e-9)}\n"
            f"vfbs fb_src 0 {_edge_pwl(t_fb, fb_ramp, vdd, 0.9e-9, 2e-9)}\n")
    up_like = ("up", "upb", "dn", "dnb")

    def w_refbuf(t, wave):
        t_in = measure.crossings(t, wave["ref_in"], vdd / 2, True)
        t_out = measure.crossings(t, wave["refck"], vdd / 2, True)
        return float(t_in[0]) - 1e-12, float(t_out[0])

    def w_pfd(t, wave):
        t_out = float(measure.crossings(t, wave["refck"], vdd / 2, True)[0])
        ends = [measure.crossings(t, wave[n], vdd / 2, False) for n in ("up", "dn")]
        ends = [e[e > t_out] for e in ends]
        if not all(len(e) for e in ends):
            raise NoiseError("pfd: up or dn did not end its pulse")
        return t_out, max(float(e[0]) for e in ends)
    parts = {"refbuf": (block_nodes("xrb", "refbuf", subs, ("ref_in", "refck")), w_refbuf),
             "pfd": (block_nodes("xpfd", "pfd", subs, up_like), w_pfd)}
    res = edge_noise(hdr, cells, subs, workdir, "refpath", body, circuit,
                     ["ref_src", "fb_src", "fb"], 1.2e-9, 0.5e-12, parts, vdd, log)
    # both on: up and dn high together (the reset pulse of a locked comparison)
    t, wv = res["t"], res["wave"]
    both = (wv["up"] > vdd / 2) & (wv["dn"] > vdd / 2) & (t > t1) & (t < t1 + 0.5e-9)
    t_on = float(np.trapezoid(both.astype(float), t))
    if not 0 < t_on < 0.3e-9:
        raise NoiseError(f"refpath: up and dn both on for {t_on:g} s")
    res["t_on"] = t_on
    return res


def div_noise(hdr, netlist, workdir, f0, t_edge, ratio=2, log=None):
    """div2 + div567 clocked by a ring-like clock (f0, edges of t_edge 0-100 %), fb loaded
    by a pfd: the noise of the first fb edge after release (N ring cycles on; the release
    flops have long settled, and the counter reaches it by the same path as every later
    one), from the ring edge that clocks it. ratio as the top pins (0: N 10, 1: N 12,
    2: N 14)."""
    log = log or Log()
    hdr, netlist = Path(hdr).resolve(), Path(netlist).resolve()
    hv = header_values(hdr)
    vdd = hv["vdd"]
    cells, subs = cells_text(netlist, ["div2", "div567", "pfd"])
    n_div = {0: 10, 1: 12, 2: 14}[ratio]
    per = 1 / f0
    pw = per / 2 - t_edge
    s0, s1 = (vdd if ratio == 1 else 0), (vdd if ratio == 2 else 0)
    circuit = f"""xd2 ck arm ck2 vdd 0 div2
xd5 ck2 arm s0 s1 fb vdd 0 div567
rck ck_src ck 100
vrl refl 0 0
xpl refl fb 0 lup lupb ldn ldnb lnear vdd 0 pfd
vdd vdd 0 {{vdd}}
vs0 s0 0 {s0}
vs1 s1 0 {s1}"""
    t_arm = 0.1e-9
    tstop = t_arm + (n_div + 3) * per
    body = (circuit + f"\nvck ck_src 0 pulse(0 {vdd} {per / 4:.6e} {t_edge:.6e} {t_edge:.6e} "
            f"{pw:.6e} {per:.6e})\nvarm arm 0 pwl(0 0 {t_arm:.4e} 0 {t_arm + 20e-12:.4e} "
            f"{vdd})\n")

    def w_div(t, wave):
        fb = measure.crossings(t, wave["fb"], vdd / 2, True)
        if len(fb) != 1:
            raise NoiseError(f"div: {len(fb)} fb edges, one expected")
        t_q = _last_before(measure.crossings(t, wave["ck2"], vdd / 2, True), fb[0])
        t_ck = _last_before(measure.crossings(t, wave["ck"], vdd / 2, True), t_q)
        return t_ck, float(fb[0])
    c2, c5 = block_nodes("xd2", "div2", subs, ("ck2", "fb")), block_nodes("xd5", "div567", subs)
    parts = {"div": (lambda n: c2(n) or c5(n), w_div)}
    return edge_noise(hdr, cells, subs, workdir, "divider", body, circuit,
                      ["ck_src", "ck", "arm", "refl"], tstop, 1e-12, parts, vdd, log)


def outbuf_noise(hdr, netlist, workdir, f0, t_edge, log=None):
    """outbuf on a ring-like clock (f0, edges of t_edge 0-100 %, starting from its mean so
    that the AC-coupled slicer starts centred), ren rising with the clock's start and
    out_en high, into cload: the noise of the first rising output edge after T_OB_START
    (the slicer's input returns to its trip point through Rf within about a nanosecond)."""
    log = log or Log()
    hdr, netlist = Path(hdr).resolve(), Path(netlist).resolve()
    hv = header_values(hdr)
    vdd = hv["vdd"]
    cells, subs = cells_text(netlist, ["outbuf"])
    per = 1 / f0
    pw = per / 2 - t_edge
    circuit = f"""xob ck oen ren clk_out vdd 0 outbuf
rck ck_src ck 100
cl clk_out 0 {{cload}}
voen oen 0 {{vdd}}
vdd vdd 0 {{vdd}}"""
    t_on = T_OB_START
    tstop = t_on + 2 * per
    body = (circuit + f"\nvren ren 0 pwl(0 0 20p 0 30p {vdd})\n"
            + f"vck ck_src 0 pwl(0 {vdd / 2} 30p {vdd / 2} "
            + " ".join(f"{30e-12 + k * per + a:.6e} {v}" for k in range(int(tstop / per) + 1)
                       for a, v in ((t_edge / 2, vdd), (per / 2, vdd),
                                    (per / 2 + t_edge, 0), (per, 0)))
            + ")\n")

    def w_ob(t, wave):
        out = measure.crossings(t, wave["clk_out"], vdd / 2, True)
        out = out[out > t_on]
        if not len(out):
            raise NoiseError(f"outbuf: no output edge after {t_on:g} s")
        t_ck = _last_before(measure.crossings(t, wave["ck"], vdd / 2, True), out[0])
        return t_ck - 1e-12, float(out[0])
    parts = {"outbuf": (block_nodes("xob", "outbuf", subs, ("clk_out",)), w_ob)}
    return edge_noise(hdr, cells, subs, workdir, "outbuf", body, circuit,
                      ["ck_src", "ck", "ren"], tstop, 0.5e-12, parts, vdd, log)


# ---------------------------------------------------------------- the estimate --------

def _on_grid(f, fp, sp):
    """A PSD given at fp, at the offsets f (log-log; zero where it is zero)."""
    return J._loglog(np.asarray(f, float), np.asarray(fp, float), np.asarray(sp, float))


def ring_edge(isf, vdd):
    """The ring node's 0-100 % edge time at its steepest slope (for the divider's and
    outbuf's clock): the swing over the peak slope of `out`."""
    lo, hi = isf["swing"]["out"]
    return float((hi - lo) / np.max(np.abs(isf["slope"]["out"])))


def jitter_estimate(hdr, netlist, workdir, params, loop_point, band, gain=32, vt=None,
                    transfer=None, power_w=None, plot=None, run="", delay_from_div=False,
                    kv_from_ring=False, loops=None, vt_model=None, jobs=1):
    """Every noise deck at this corner, then the jitter at the output by source.

    params      None, or a mapping/CornerParams whose fields are printed beside the deck's
                own figures (the decks measure everything the estimate uses)
    loop_point  model.linear.LoopPoint (or model.jitter.LoopPointCT): icp, r1, c1, c2, kv,
                n, fref, t_delay
    band, gain  the band that holds 7.0 GHz and the trimmed pump code
    vt          the vt at which the decks run, or None: find_vt's, where the ring on the
                real bias runs at 7.0 GHz (find_vt runs in any case: it gives the ring's
                gains on its four gates)
    vt_model    the model's locked vt, only printed beside the decks' (vt_model_v): the
                model's band curves and the transistor ring need not put 7.0 GHz at quite
                the same vt, and the estimate's carrier is the transistors' 7.0 GHz
    transfer    callable(lp, f) -> dict of |H|^2 (vco, icp, r1, ref); default
                model.linear.noise_transfer (an ImportError then fails the estimate)
    power_w     total power of the block decks at 7.0 GHz (the model bench's), for the FOM
    plot        path of the phase-noise PNG; its title names `run`
    delay_from_div  take the loop delay (t_delay) from the divider deck: the ring edge to
                the fb edge
    kv_from_ring    take Kv from find_vt's curve at the locked vt
    loops       None, or {label: loop point} of further loops through which the same
                sources are propagated (the pump code one lower and one higher than the
                trimmed code, D1: label code_lo, code_hi): figure jitter_<label>_ps;
                delay_from_div and kv_from_ring apply to them alike
    jobs        decks run at once besides the calling thread's (each one ngspice process
                on one thread, in a folder of its own)
    Returns a dict of figures (SI units unless the name says), the Estimate (and those of
    `loops`), the bias's devices by jitter (largest first) and the deck log."""
    log = Log()
    t0 = time.time()
    wd = Path(workdir)
    hdr, netlist = Path(hdr).resolve(), Path(netlist).resolve()
    hv = header_values(hdr)
    vdd, temp = hv["vdd"], hv["temp"]
    if transfer is None:
        from model.linear import noise_transfer as transfer   # contract E
    lp = loop_point
    for k in ("icp", "r1", "c1", "c2", "kv", "n", "fref"):
        J._num(f"loop_point.{k}", getattr(lp, k), positive=True)
    loops = dict(loops or {})
    for name, alt in loops.items():
        for k in ("icp", "r1", "c1", "c2", "kv", "n", "fref"):
            J._num(f"loops[{name}].{k}", getattr(alt, k), positive=True)
    fv = find_vt(hdr, netlist, wd, band, log=log)
    vt_run = fv["vt"] if vt is None else J._num("vt", vt, positive=True)
    # the decks after find_vt, `jobs` at a time, each in its own folder: the pump's and the
    # reference path's need only vt; the ring's chain (bias DC and noise, ISF, ring noise)
    # runs in order, and the divider's and outbuf's decks follow the ISF's edge
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max(1, int(jobs))) as ex:
        f_pn = ex.submit(pump_noise, hdr, netlist, wd, vt_run, gain, log=log)
        f_rp = ex.submit(ref_path_noise, hdr, netlist, wd, vt_run, gain, log=log)
        bn = bias_noise(hdr, netlist, wd, band, vt_run, {g: fv["k" + g] for g in GATES},
                        log=log)
        isf = ring_isf(hdr, netlist, wd, band, vt_run, bn["dc"], log=log)
        if abs(isf["f"] / F_TARGET - 1) > 0.01:
            raise NoiseError(f"ring_isf: the ring runs at {isf['f'] / 1e9:.4f} GHz on the "
                             f"bias's DC at vt {vt_run:.4f} V, not within 1 % of "
                             f"{F_TARGET / 1e9} GHz")
        t_edge = ring_edge(isf, vdd)
        f_dv = ex.submit(div_noise, hdr, netlist, wd, isf["f"], t_edge, log=log)
        f_ob = ex.submit(outbuf_noise, hdr, netlist, wd, isf["f"], t_edge, log=log)
        rn = ring_noise(hdr, netlist, wd, band, isf, log=log)
        pn, rp, dv, ob = f_pn.result(), f_rp.result(), f_dv.result(), f_ob.result()
    deck_seconds = time.time() - t0

    # ---- spectra at the offsets
    f = np.logspace(math.log10(J.F_LO), math.log10(J.F_HI), 81)
    f0 = lp.n * lp.fref
    held = ["xv.n1", "out", "xv.n3"]
    g_of_node = {n: isf["g_node"](n) for n in held}
    s_ring_w, s_ring_fl = J.ring_phase_noise(f, g_of_node, rn["rn"])
    s_bias = J.s_phi_from_freq_noise(f, _on_grid(f, bn["f"], bn["s_freq"]))
    duty = rp["t_on"] * lp.fref
    s_cp = J.pump_current_noise(_on_grid(f, pn["f"], pn["on_white"]),
                                _on_grid(f, pn["f"], pn["on_flicker"]), duty,
                                _on_grid(f, pn["f"], pn["off_white"]),
                                _on_grid(f, pn["f"], pn["off_flicker"]))
    s_r1 = np.full_like(f, J.thermal_voltage_noise(lp.r1, temp))
    w_ref = (2 * np.pi * lp.fref) ** 2
    src = {"ring": s_ring_w + s_ring_fl, "bias": s_bias, "cp": s_cp, "r1": s_r1}
    for name, res in (("refbuf", rp["refbuf"]), ("pfd", rp["pfd"]), ("div", dv["div"])):
        src[name] = w_ref * J.sampled_timing_noise(f, res["sigma"], lp.fref,
                                                   _on_grid(f, res["f"], res["s_slow"]))
    src["outbuf"] = (2 * np.pi * f0) ** 2 * J.sampled_timing_noise(
        f, ob["outbuf"]["sigma"], isf["f"], _on_grid(f, ob["outbuf"]["f"],
                                                     ob["outbuf"]["s_slow"]))
    t_div = dv["div"]["window"][1] - dv["div"]["window"][0]

    def measured(x):                     # the loop with the decks' delay and Kv, if asked
        if delay_from_div:
            x = dataclasses.replace(x, t_delay=t_div)
        if kv_from_ring:
            x = dataclasses.replace(x, kv=fv["kvt"])
        return x
    lp = measured(lp)
    loops = {name: measured(alt) for name, alt in loops.items()}
    tr = transfer(lp, f)
    est = J.propagate(f, src, tr, f0)
    alt_est = {name: J.propagate(f, src, transfer(alt, f), f0) for name, alt in loops.items()}
    vco = np.asarray(tr["vco"], float)

    def bias_jitter(s_freq):
        return J.jitter_of(f, J.s_phi_from_freq_noise(f, _on_grid(f, bn["f"], s_freq)) * vco,
                           f0)
    # the bias's devices one by one (independent: their squares sum to the bias's)
    bias_dev = sorted(((d, bias_jitter(sd)) for d, sd in bn["by_device"].items()),
                      key=lambda x: -x[1])
    ring_w = J.jitter_of(f, s_ring_w * vco, f0)
    ring_fl = J.jitter_of(f, s_ring_fl * vco, f0)
    # Gamma of n3, normalised by q_max = C (swing / 2), C its held current over its slope
    # where it slews fastest
    sl = np.abs(isf["slope"]["xv.n3"])
    fast = sl > 0.5 * sl.max()
    c_n3 = float(np.median(np.abs(rn["i_held"][fast, 2]) / sl[fast]))
    lo, hi = isf["swing"]["xv.n3"]
    q_max = c_n3 * (hi - lo) / 2
    g_rms, g_dc = J.isf_stats(*isf["curves"]["xv.n3"], q_max)
    out = {
        "f_ghz": isf["f"] / 1e9, "band": band, "vt_v": vt_run, "vt_found_v": fv["vt"],
        **({"vt_model_v": J._num("vt_model", vt_model)} if vt_model is not None else {}),
        "kvt_ghz_per_v": fv["kvt"] / 1e9,
        **{f"k{g}_ghz_per_v": fv["k" + g] / 1e9 for g in GATES},
        **{f"dc_{g}_v": bn["dc"][g] for g in GATES},
        "settle_err": fv["settle_err"],
        "kick_resid_fs": isf["kicks"].resid_rms * 1e15, "isf_lin_err": isf["lin_err"],
        "isf_alike_err_out": isf["alike_err"]["out"],
        "isf_alike_err_n1": isf["alike_err"]["xv.n1"],
        "noise_spill": rn["spill"], "c_n3_ff": c_n3 * 1e15, "q_max_fc": q_max * 1e15,
        "gamma_rms": g_rms, "gamma_dc": g_dc,
        "p_ring_mw": isf["p_ring"] * 1e3, "p_bias_mw": bn["p_bias"] * 1e3,
        # the bias's coarse pair and fine pair alone (each keeps its own pair's
        # correlation; the two are not independent, so they need not add to the bias's)
        "bias_coarse_ps": bias_jitter(bn["s_coarse"]) * 1e12,
        "bias_fine_ps": bias_jitter(bn["s_fine"]) * 1e12,
        "t_on_ps": rp["t_on"] * 1e12, "cp_duty": duty,
        "sigma_refbuf_fs": rp["refbuf"]["sigma"] * 1e15,
        "sigma_pfd_fs": rp["pfd"]["sigma"] * 1e15,
        "sigma_div_fs": dv["div"]["sigma"] * 1e15,
        "sigma_outbuf_fs": ob["outbuf"]["sigma"] * 1e15,
        "ring_white_ps": ring_w * 1e12, "ring_flicker_ps": ring_fl * 1e12,
        "t_div_ps": t_div * 1e12, "loop_icp_ua": lp.icp * 1e6, "loop_r1_kohm": lp.r1 / 1e3,
        "loop_c1_pf": lp.c1 * 1e12, "loop_c2_ff": lp.c2 * 1e15, "loop_kv_ghz_per_v": lp.kv / 1e9,
        "loop_n": lp.n, "loop_t_delay_ps": lp.t_delay * 1e12, "pump_gain_code": gain,
        "deck_seconds": deck_seconds, "deck_steps": sum(r["steps"] or 0 for r in log.rows),
    }
    for name in J.SOURCES:
        out[f"jitter_{name}_ps"] = est.jitter[name] * 1e12
    out["jitter_ps"] = est.total * 1e12
    for name, e in alt_est.items():
        out[f"jitter_{name}_ps"] = e.total * 1e12
        out[f"loop_icp_{name}_ua"] = loops[name].icp * 1e6
    if power_w is not None:
        out["power_mw"] = power_w * 1e3
        out["fom_db"] = J.fom_db(est.total, power_w)
    if params is not None:
        p = params if isinstance(params, dict) else asdict(params)
        out["params_source"] = str(p.get("source", ""))
    title = (f"Elaqon phase noise by source (an estimate), {f0 / 1e9:.1f} GHz, band {band}, "
             f"code {gain}, vt {vt_run:.3f} V\n{run}")
    if plot:
        J.plot(est, plot, title, others=alt_est)
    return {"figures": out, "estimate": est, "others": alt_est, "log": log.rows, "isf": isf,
            "ring_noise": rn, "find_vt": fv, "bias_noise": bn, "bias_devices": bias_dev,
            "title": title}


# what each printed jitter figure holds (one figure a source; the estimate's rss of them)
HOLDS = {
    "ring": "the ring's own devices (starving, inverters, bank switches; white and flicker), "
            "through the loop's high pass",
    "bias": "the bias's devices at the ring's four gates (vbn, vbp, vfn, vfp, correlation "
            "kept), through the loop's high pass",
    "cp": "the pump's output current noise (on for the reset pulse, off otherwise)",
    "r1": "R1's 4kTR in series with the filter's zero",
    "refbuf": "refbuf's edge noise on refck", "pfd": "the pfd's edge noise on up and dn",
    "div": "div2 and div567's edge noise on fb", "outbuf": "outbuf's edge noise on clk_out",
}


def report_lines(res, n_dev=5):
    """Log lines: what each jitter figure holds, and the bias's largest devices."""
    out = ["jitter by source (ps, an estimate; rss into jitter_ps): "
           + "; ".join(f"jitter_{k}_ps {HOLDS[k]}" for k in J.SOURCES)]
    if res.get("others"):
        out.append("jitter at other pump codes (same sources, that code's loop): "
                   + ", ".join(f"jitter_{k}_ps {e.total * 1e12:.3f}"
                               for k, e in sorted(res["others"].items())))
    out.append(f"bias devices by jitter (largest {n_dev}, ps): "
               + ", ".join(f"{d} {j * 1e12:.3f}" for d, j in res["bias_devices"][:n_dev]))
    return out


def main():
    ap = argparse.ArgumentParser(description="Elaqon's jitter estimate at one corner")
    ap.add_argument("--corner", default="tt_0p70v_25c")
    ap.add_argument("--band", type=int, help="the band that holds 7.0 GHz (required "
                    "unless --replot)")
    ap.add_argument("--params", default=None, metavar="JSON",
                    help="a CornerParams file (a model bench's params.json): the loop's "
                         "R1, C1, C2, fref, tau_ring and the pump's current at --gain and "
                         "at --gain -1 and +1 from it, in place of --icp, --r1, --c1, --c2")
    ap.add_argument("--gain", type=int, default=32, help="the pump code (0..63, 0.5 uA a code)")
    ap.add_argument("--vt", type=float, default=None)
    ap.add_argument("--icp", type=float, help="A, at the trimmed code (required unless "
                    "--params or --replot is given)")
    ap.add_argument("--icp-lo", type=float, default=None,
                    help="A, at the trimmed code - 1: jitter_code_lo_ps (D1)")
    ap.add_argument("--icp-hi", type=float, default=None,
                    help="A, at the trimmed code + 1: jitter_code_hi_ps (D1)")
    ap.add_argument("--r1", type=float)
    ap.add_argument("--c1", type=float)
    ap.add_argument("--c2", type=float)
    ap.add_argument("--kv", type=float, default=None,
                    help="Hz/V at the locked vt; default: the ring's, from find_vt")
    ap.add_argument("--n", type=int, default=14)
    ap.add_argument("--fref", type=float, default=500e6)
    ap.add_argument("--t-delay", type=float, default=None,
                    help="s; default: the divider deck's ring edge to fb edge")
    ap.add_argument("--transfer", choices=["linear", "ct"], default="linear",
                    help="linear: model.linear (sampled loop); ct: model.jitter's "
                         "continuous-time loop")
    ap.add_argument("--power", type=float, default=None, help="W, for the FOM")
    ap.add_argument("--plot", default=None)
    ap.add_argument("--run", default="", help="the run named in the plot's title")
    ap.add_argument("--replot", default=None, metavar="JSON",
                    help="only draw --plot again from a run's jitter_estimate.json (its "
                         "spectra; --run, when given, replaces the run named in the title)")
    ap.add_argument("--out", default=None, help="work folder")
    ap.add_argument("--commit", default=None,
                    help="take cells/*.sp as committed at this revision, not the working tree")
    a = ap.parse_args()
    if a.replot:
        if not a.plot:
            ap.error("--replot needs --plot")
        data = json.loads(Path(a.replot).read_text())
        est, others = J.estimate_from_json(data)
        title = data.get("title", "")
        if a.run:
            title = title.rsplit("\n", 1)[0] + "\n" + a.run
        J.plot(est, a.plot, title, others=others)
        print(f"plot written: {a.plot} (from {a.replot})")
        return 0
    tau_ring = 0.0
    if a.params:
        from model.params import CornerParams
        cp = CornerParams.load(a.params)
        ncode = min(len(cp.icp_up), len(cp.icp_dn))
        if not 0 <= a.gain < ncode:
            ap.error(f"--gain {a.gain} outside the params' codes 0..{ncode - 1}")

        def icp_of(c):                  # the mean of up and down, as model.linear's
            return 0.5 * (cp.icp_up[c] + cp.icp_dn[c]) if 1 <= c < ncode else None
        a.icp, a.r1, a.c1, a.c2, a.fref = icp_of(a.gain), cp.r1, cp.c1, cp.c2, cp.fref
        a.icp_lo = a.icp_lo if a.icp_lo is not None else icp_of(a.gain - 1)
        a.icp_hi = a.icp_hi if a.icp_hi is not None else icp_of(a.gain + 1)
        tau_ring = cp.tau_ring
        print(f"loop from {a.params} ({cp.source}): code {a.gain} icp {a.icp * 1e6:.3f} uA, "
              f"r1 {a.r1:g}, c1 {a.c1:g}, c2 {a.c2:g}, tau_ring {tau_ring:g}")
    miss = [k for k in ("band", "icp", "r1", "c1", "c2") if getattr(a, k) is None]
    if miss:
        ap.error("required: " + ", ".join("--" + k for k in miss))
    corner = os.environ.get("SIGNOFF_CORNER", a.corner)
    wd = Path(a.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "noise" / corner)
    hdr, net, _ = spice.corner_files(wd, corner)
    if a.commit and not os.environ.get("SIGNOFF_NETLIST"):
        rev = subprocess.run(["git", "rev-parse", a.commit], cwd=spice.ROOT, text=True,
                             capture_output=True, check=True).stdout.strip()
        net = Path(wd) / f"cells_{rev[:10]}.spice"
        net.write_text("".join(subprocess.run(
            ["git", "show", f"{rev}:cells/{b}.sp"], cwd=spice.ROOT, text=True,
            capture_output=True, check=True).stdout + "\n" for b in spice.BLOCKS))
        print(f"cells from commit {rev}")
    t_delay = 0.0 if a.t_delay is None else a.t_delay
    kv = 1.0 if a.kv is None else a.kv          # replaced by the measured one when not given
    if a.transfer == "ct":
        def mk(icp):
            return J.LoopPointCT(icp, a.r1, a.c1, a.c2, kv, a.n, a.fref, t_delay)
        tr = J.noise_transfer_ct
    else:
        from model.linear import LoopPoint, noise_transfer

        def mk(icp):
            return LoopPoint(icp=icp, r1=a.r1, c1=a.c1, c2=a.c2, kv=kv, n=a.n, fref=a.fref,
                             t_delay=t_delay, tau_ring=tau_ring)
        tr = noise_transfer
    lp = mk(a.icp)
    loops = {name: mk(i) for name, i in (("code_lo", a.icp_lo), ("code_hi", a.icp_hi))
             if i is not None}
    try:
        res = jitter_estimate(hdr, net, wd, None, lp, a.band, a.gain, a.vt, tr, a.power,
                              a.plot, a.run, delay_from_div=a.t_delay is None,
                              kv_from_ring=a.kv is None, loops=loops)
    except (spice.SimError, NoiseError, J.JitterError) as e:
        print(f"FAILED: {e}")
        return 1
    print(f"jitter estimate at {corner}, transfer {a.transfer} (an estimate, not a "
          "transient figure):")
    for k, v in res["figures"].items():
        print(f"{k} = {v:.6g}" if isinstance(v, (int, float)) else f"{k}: {v}")
    for line in report_lines(res):
        print(line)
    print("deck log: " + ", ".join(f"{r['deck']} {r['seconds']} s" for r in res["log"]
                                   if not re.search(r"_\d\d(_\d)?$", r["deck"])))
    (wd / "jitter_estimate.json").write_text(json.dumps(
        {"figures": res["figures"], "log": res["log"], "title": res["title"],
         "bias_devices": [(d, j) for d, j in res["bias_devices"]],
         **J.estimate_json(res["estimate"], res["others"])}, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
