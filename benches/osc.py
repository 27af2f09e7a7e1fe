#!/usr/bin/env python3
"""Oscillator bench: the 32 tuning bands of vco + bias, loaded by the div2 and outbuf inputs.

    python3 benches/osc.py --corner tt_0p70v_25c [--drift] [--no-real]   (by hand; in
                                                                build/osc/CORNER)
    SIGNOFF_DIR=... SIGNOFF_HEADER=... SIGNOFF_NETLIST=... python3 benches/osc.py --drift

Method, one ngspice process at a time (the trip seeds: ELAQON_JOBS, default 2), one
thread, method=trap, step 1 ps:
1. bias DC: the bias cell alone (en and ring_en high), vt swept from 0 to vdd in 1 mV
   (from vmid outwards where vt = 0 has no operating point):
   the corner's own vtok trips (trip_lo, trip_hi: where vtok crosses vdd/2), the coarse
   gates vbn and vbp (they do not follow vt: read once, at vmid; their span over the
   window is printed) and the fine gates vfn and vfp at each vt; the force levels vlo,
   vmid and vhi (vf at fsel 00, 01, 10).  A band's three points are the corner's trip_lo,
   vmid and trip_hi.  The surrogate ring sees the four gates from ideal sources through
   1 kohm each, about the diodes' 1/gm (the coarse gates' filter capacitor sits in the
   bias: in the surrogate a small resistance stands for it).
2. loads: the real div2 and outbuf inputs on `out` at code 0, vmid, against 0 and 4 fF
   give their equivalent capacitance (`load_ceq_ff`).
3. surrogate sweep: for each code a ring transient driven by those gates and loaded by
   that capacitance, one segment per point, the frequency over NCYC cycles after a
   settling time; code 0 adds a segment at vt = vdd (fmax).  It is ten times faster than
   the real circuit, and it only picks the bands that set the judged figures.
4. the band for each N (5.0, 6.0, 7.0 GHz) whose vt is nearest vmid.  At the 7 GHz band:
   vmid, vmid +- 20 mV (kvt), then DV in series with each of vbn, vbp, vfn and vfp (their
   gains), vlo and vhi, and the ring's power; at the 5 and 6 GHz bands vlo, vmid, vhi.
   The fine span (f(vhi) - f(vlo))/f(vmid) and the gain trim's ideal code at each N:
   dcount = (f(vhi) - f(vlo))/N W Tref, code = G0/dcount, G0 and W the logic's parameters
   (rtl/elaqon_ctrl.sv, read by benches/lib/modelbench.py), printed with the widest ratio
   of the codes over N.
5. real runs: the ring with the real bias (vt from an ideal source, the four gates from
   the bias cell, its ring_en on the ring's en as in the top cell, no shortcut) and the
   real div2 and outbuf inputs (cload on outbuf's output) at the points that set
   cover_lo_ghz, cover_hi_ghz and overlap_pct, first the ones the surrogate names, then
   every point that could take a figure over (below), at most MAX_POINTS.  Each point
   settles SETTLE_REAL (doc/notes/osc-real-bias-settling.md), and the frequency of NPRE
   cycles must agree with that of the NCYC measured ones within SETTLE_TOL (else the band
   reruns with twice the settling, once).  The 7 GHz band at vmid is run the same way for
   the bias's power.  These decks fold parallel unit instances into one device
   (spice.fold_units, as the loop bench does): at mc = 0 it is the same circuit
   (tests/test_fold.py).
   Takeover: a point not rerun is predicted as its surrogate value times the real/surrogate
   ratio of the nearest rerun band at the same point, and bounded by +-delta, delta the
   largest deviation met so far (at least DELTA_MIN); a pair whose overlap could fall
   below the judged least (or to zero), or a band whose edge could pass a judged end of the
   range, is rerun too.  Judged figures are taken only from rerun points; contenders left
   over at MAX_POINTS make the bench fail (undecided).
6. drift (only with --drift, beside step 5's real runs in threads of its own; --no-real
   leaves step 5 out): the comparators' offset, the vtok trips of
   the bias alone at mc = 1 over mc_seeds seeds at the corner (vtok_lo_sigma_mv,
   vtok_hi_sigma_mv); then at this corner's process, rspread and cspread, each of
   -40/125 C x 0.665/0.735 V with its own bias DC; the band for 7.0 GHz whose vt is
   nearest that condition's own vmid (as PLACE picks) is held at the other three, and the
   vt it needs there is judged against that condition's own trips less 3 sigma:
   drift_margin_low_mv = min (vt - (trip_lo + 3 sigma_lo)), drift_margin_high_mv =
   min ((trip_hi - 3 sigma_hi) - vt), over the twelve pairs; drift_vt_min_v and
   drift_vt_max_v are printed for the log.  A vt outside a band's three points is
   extrapolated linearly from the nearer two.  The trip seeds and the four conditions
   run in parallel workers (ELAQON_JOBS each), one folder each; so do the bands of each
   batch of step 5's real runs.  A drift figure that the
   decks cannot give (a seed whose vtok never falls) is not printed, with a line that says
   why (the drift rows then fail), and the range figures, from runs of their own, stand.
Figures: cover_lo/hi_ghz are the ends of the continuous union of the bands' [f(trip_lo),
f(trip_hi)] that holds 6.0 GHz; overlap_pct the least, over adjacent pairs, of their
overlap over the step between their centres (f at vmid).  The surrogate's own figures and
its deviation from the real runs are printed beside them (`*_surrogate_*`,
`dev_pct_bNN_PT` = (surrogate / real - 1) x 100 for each rerun point, PT lo, mid or hi,
`surrogate_dev_pct_max`).  osc_curves.csv (band, vt, f_ghz, point: the surrogate sweep) and
osc_real.csv (the rerun points) are written in the work folder.  Any failed simulation or
missing measure exits non-zero.
"""
import argparse
import csv
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import spice  # noqa: E402
import modelbench  # noqa: E402  (rtl_constants, corner_values)

DVT = 0.02                       # vt step for kvt, either side of vmid
NCYC = 5                         # cycles measured per segment
SETTLE = 0.35e-9                 # after a step of a gate: ~6 time constants of 1 k and its gates
DV = 5e-3                        # offset on vbn, vbp, vfn, vfp for their gains
# surrogate: the source resistance on each of the ring's gates.  The fine gates vfn, vfp
# are the bias's diodes: ~1 kohm, about their 1/gm.  The coarse gates vbn, vbp carry the
# bias's 5 pF filter capacitors (~5 ohm at 7 GHz): a small resistance stands for them.
RS = {"vbn": "5", "vbp": "5", "vfn": "1k", "vfp": "1k"}
SETTLE_REAL = 2.0e-9             # real bias: ~0.3 ns time constant, 2 ns leave ~0.01 %
NPRE = 3                         # cycles of the settling check before the NCYC measured
SETTLE_TOL = 5e-4                # check: NPRE cycles' frequency within 0.05 % of NCYC's
DELTA_MIN = SETTLE_TOL            # least bound on a point not rerun: what a point resolves
MAX_POINTS = 30                  # most vt points run with the real bias and loads
DC_STEP = 1e-3                   # bias DC: vt swept from 0 to vdd in 1 mV steps
# bias DC tries in order (option line, start): see bias_levels
TRIES = [("", "from 0"), ("rshunt=1e9 noopiter", "from vmid"),
         ("noopiter", "from 0"), ("rshunt=1e9", "from 0"), ("rshunt=1e9 noopiter", "from 0"),
         ("", "from vmid"), ("noopiter", "from vmid"), ("rshunt=1e9", "from vmid")]
NS = (10, 12, 14)                # divide ratios: 5.0, 6.0 and 7.0 GHz from FREF
FREF = 500e6                     # the specification's reference
PT = ("lo", "mid", "hi")         # a band's three points: the low trip, vmid, the high trip
JOBS = int(os.environ.get("ELAQON_JOBS", "2"))   # ngspice runs at once (the trip seeds)


class BenchError(RuntimeError):
    pass


def has_cell(net_text, name):
    return re.search(rf"(?im)^\s*\.subckt\s+{name}\s", net_text) is not None


def _ports(net_text, cell):
    m = re.search(rf"(?im)^\s*\.subckt\s+{cell}\s+(.*(?:\n\+.*)*)", net_text)
    if not m:
        raise BenchError(f"{cell}: no .subckt {cell} in the netlist")
    return m.group(1).replace("\n+", " ").split()


def _instance(net_text, cell, inst, conn):
    ports = _ports(net_text, cell)
    unknown = [q for q in ports if q.lower() not in conn]
    if unknown:
        raise BenchError(f"{cell}: ports unknown to the osc bench: {' '.join(unknown)}")
    return f"{inst} " + " ".join(conn[q.lower()] for q in ports) + f" {cell}"


def bias_line(net_text, vt="vt", en="en", ring_en=None, vdd="vdd", fsel0="0", fsel1=None,
              cell="bias", cal="0"):
    """The bias instance, its ports connected by name: fsel 10 unless told (vf = vhi,
    unused in the ring runs), vf, iref and vtok on nets of their own, ring_en on en unless
    told, cal low unless told (the coarse filters' short open, as after the calibration).
    A port the bench does not know fails."""
    conn = {"vt": vt, "en": en, "ring_en": ring_en or en, "cal": cal, "fsel0": fsel0,
            "fsel1": fsel1 or vdd, "vf": "vf", "iref": "iref", "vbn": "vbn", "vbp": "vbp",
            "vfn": "vfn", "vfp": "vfp", "vtok": "vtok", "vdd": vdd, "vss": "0"}
    return _instance(net_text, cell, "xb", conn)


# the bias's ports that the DC decks drive from ideal sources (and its rails): the cone of
# vtok stops at them
DRIVEN = ("vdd", "vss", "vt", "en", "ring_en", "cal", "fsel0", "fsel1")


def dc_cone(net_text, cell, outputs, stops=DRIVEN):
    """The DC fan-in of `outputs` inside `cell`: a copy of the subckt, named CELL_cone, with
    the same ports, that keeps every transistor and resistor with a channel or resistor
    terminal on a node of the cone, the cone growing by every node of each one kept (a
    kept device's gate is an input, so what drives it is kept), until nothing changes;
    ports in `stops` (driven by ideal sources) end it.  What is left out touches the cone
    by gates only, which carry only the kit's gate tunnelling current, and the capacitors
    go (DC), so at DC the cone's outputs are the cell's but for that current (trip_sigma
    checks the cone's nominal trips against the cell's).  Returns (text, kept, of_all)."""
    m = re.search(rf"(?ims)^\s*\.subckt\s+{cell}\s.*?^\s*\.ends\b[^\n]*", net_text)
    if not m:
        raise BenchError(f"{cell}: no .subckt {cell} in the netlist")
    lines = m.group(0).strip().replace("\n+", " ").splitlines()
    head_line, devs = lines[0], []
    for ln in lines[1:]:
        t = ln.split()
        if not t or t[0].startswith("*") or t[0].startswith("."):
            continue
        kind = t[0][0].lower()
        if kind == "n":            # d g s b model ...
            devs.append((ln, [t[1], t[3], t[4]], t[1:5]))
        elif kind == "r":
            devs.append((ln, t[1:3], t[1:3]))
        elif kind == "c":
            continue
        else:
            raise BenchError(f"{cell}: dc_cone reads transistors, resistors and capacitors "
                             f"only, not '{t[0]}'")
    stop = {q.lower() for q in stops}
    cone = {q.lower() for q in outputs}
    kept = [False] * len(devs)
    grew = True
    while grew:
        grew = False
        for i, (ln, chan, nodes) in enumerate(devs):
            if not kept[i] and any(n.lower() in cone for n in chan):
                kept[i], grew = True, True
                cone |= {n.lower() for n in nodes if n.lower() not in stop}
    name = f"{cell}_cone"
    text = "\n".join([re.sub(rf"(?i)(\.subckt\s+){cell}\b", rf"\g<1>{name}", head_line, 1)]
                     + [d[0] for d, k in zip(devs, kept) if k] + [f".ends {name}"]) + "\n"
    return text, sum(kept), len(devs)


def vco_line(net_text, vdd="vdd"):
    """The ring, its ports connected by name: the coarse gates vbn, vbp, the fine gates
    vfn, vfp, the code b0..b4, en and out.  A port the bench does not know fails."""
    conn = {"vbn": "vbn", "vbp": "vbp", "vfn": "vfn", "vfp": "vfp", "en": "en", "out": "out",
            "vdd": vdd, "vss": "0"}
    conn.update({f"b{k}": f"b{k}" for k in range(5)})
    return _instance(net_text, "vco", "xv", conn)


def loads(net_text):
    """Load lines on `out`: the real div2 and outbuf inputs where the netlist has them."""
    lines, notes = [], []
    if has_cell(net_text, "div2"):
        lines.append("xld2 out vddl q2 vddl 0 div2")
    else:
        lines.append("cld2 out 0 1.5f")
        notes.append("load: div2 missing, 1.5 fF stand-in on out")
    if has_cell(net_text, "outbuf"):
        # outbuf's ren on the ring's enable: its slicer rests at a defined level while the
        # ring is stopped (doc/notes/outbuf-rest-level.md)
        lines += ["xlob out vddl en ob vddl 0 outbuf", "clob ob 0 {cload}"]
    else:
        lines.append("clob out 0 1.5f")
        notes.append("load: outbuf missing, 1.5 fF stand-in on out")
    return "\n".join(lines), notes


def head(hdr, net, mc=0, seed=None):
    """Title, header, mc and the cells.  A seed goes ahead of the header: ngspice keeps the
    first `.option seed` it reads, and the header has its own."""
    s = f".option seed={seed}\n" if seed is not None else ""
    return f"* osc bench\n{s}.include {hdr}\n.param mc={mc}\n.include {net}\n"


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"


def steps(vals, seg, t0=0.0):
    """PWL of values held for `seg` each, 20 ps ramps between."""
    pts, t = [], t0
    for i, v in enumerate(vals):
        if i:
            pts.append((t + 20e-12, v))
        else:
            pts.append((0.0, v))
        t += seg[i]
        pts.append((t, v))
    return pwl(pts)


def code_lines(code, vdd):
    return "\n".join(f"vb{b} b{b} 0 {vdd if (code >> b) & 1 else 0}" for b in range(5))


def crossings(x, y, level, rising):
    """x where y crosses level (linear between points), rising or falling."""
    out = []
    for i in range(len(x) - 1):
        a, b = y[i] - level, y[i + 1] - level
        if (a < 0 <= b) if rising else (a >= 0 > b):
            out.append(x[i] + (x[i + 1] - x[i]) * a / (a - b))
    return out


def bias_levels(hdr, net, wd, vdd, name="bias_dc", mc=0, seed=None, levels=True,
                first=None, cell="bias", nodeset=""):
    """The bias alone at DC (en and ring_en high, iref into a diode): a sweep of vt from 0
    to vdd in DC_STEP (vtok, vbn, vbp, vfn, vfp, vf at fsel 01, supply current; where no
    operating point is found at vt = 0, sweeps from vmid down to 0 and up to vdd); then,
    from the fsel-01 state, sweeps of fsel0 down (fsel 00: vlo) and of fsel1 up (fsel 10:
    vhi), each point started from the one before.  The trips are where vtok crosses vdd/2,
    rising (trip_lo) and falling (trip_hi); exactly one of each, or the bench fails.
    levels=False (the trip seeds): the vt sweep alone.  first: a try (one of TRIES) to put
    ahead of the others (the trip seeds: the one that solved the nominal bias DC).
    cell: the subckt to run, "bias" or bias_cone (dc_cone's vtok cone, in net: the sweep
    then writes vtok alone, and the other arrays are None).  nodeset: a .nodeset line (the
    first point's Newton start, not a constraint).
    Returns a dict; "how" names the try that solved it, "try" is that try."""
    v0, vtop = 0.0, round(vdd / DC_STEP) * DC_STEP
    vs = round(0.5 * vdd / DC_STEP) * DC_STEP     # the outward sweeps' start: vmid's grid
    body = head(hdr, net, mc, seed) + f"""vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vvt vt 0 VT_DC
vc0 c0 0 0
vc1 c1 0 0
bs0 fsel0 0 v=v(vdd)-v(c0)-v(c1)
bs1 fsel1 0 v=v(c1)
{bias_line(Path(net).read_text(), fsel0="fsel0", fsel1="fsel1", cell=cell)}
nload iref iref 0 0 nmos_rvt l=20n nfin=2 delvtrand=0
{nodeset}
.control
set noaskquit
VT_SWEEPS"""
    cone = cell != "bias"
    if cone and levels:
        raise BenchError(f"{name}: the vtok cone gives the trips alone (levels=False)")
    wr = ("wrdata sweep_{}.dat v(vtok)\n" if cone else
          "wrdata sweep_{}.dat v(vtok) v(vbn) v(vbp) v(vfn) v(vfp) v(vf) i(vdd)\n")
    starts = {   # (vt's DC value, the sweeps): from 0 up; from vmid down, then up
        "from 0": (f"{0.5 * vdd:.4f}",
                   f"dc vvt {v0:.4f} {vtop:.4f} {DC_STEP}\n" + wr.format("up")),
        "from vmid": (f"{vs:.4f}", f"dc vvt {vs:.4f} {v0:.4f} {-DC_STEP}\n" + wr.format("dn")
                      + f"dc vvt {vs:.4f} {vtop:.4f} {DC_STEP}\n" + wr.format("up"))}
    if levels:
        # fsel0 = vdd - c0 - c1, fsel1 = c1: c0 up takes fsel 01 to 00, c1 up takes 01 to 10
        body += f"""dc vc0 0 {vdd} {vdd / 20:.5f}
wrdata vf00.dat v(vf)
dc vc1 0 {vdd} {vdd / 20:.5f}
wrdata vf10.dat v(vf)
"""
    body += ".endc\n.end\n"
    # Newton from the all-zero start can meet a NaN in the bias at some corners and not at
    # others (doc/notes/bias-op-nan-ss-cold-high-supply.md).  The tries, in TRIES' order,
    # each one whole deck: the vt sweep from vt = 0, far from both trips (a comparator at
    # its decision point has an ill-posed DC solution: doc/notes/drift-bias-dc-at-a-trip.md),
    # the sweep reaching the trips by continuation; or from vmid's 1 mV grid point, between
    # the trips, down to 0 and up to vdd, each point started from the one before, joined on
    # the same grid (vmid's point once).  The same vt points either way.  Options: plain
    # Newton, gmin stepping first (noopiter), 1 Gohm shunts from every node (0.7 nA at the
    # rail, as the model bench's levels deck), or both.  Any converged operating point is
    # the circuit's, none is made up; if every try fails the bench fails with the last one's
    # error.  The order (doc/notes/osc-bias-dc-ss-cold.md): plain from 0 first (it solves
    # at the other corners run; the sweep down from vmid can fail at the low trip), then the
    # most damped start, shunts and noopiter from vmid, then the rest: a failed try of the
    # whole deck costs minutes, so the likeliest come first.
    rd = Path(wd) / name
    for f in ("sweep_dn.dat", "sweep_up.dat", "vf00.dat", "vf10.dat"):
        (rd / f).unlink(missing_ok=True)
    err, how = None, None
    tries = TRIES if first is None else [first] + [t for t in TRIES if t != first]
    for k, (opt, where) in enumerate(tries):
        v_dc, sweeps = starts[where]
        for f in ("sweep_dn.dat", "sweep_up.dat"):
            (rd / f).unlink(missing_ok=True)
        try:
            spice.run(body.replace("VT_DC", v_dc, 1).replace("VT_SWEEPS", sweeps, 1)
                      .replace(".control\n", (f".option {opt}\n" if opt else "")
                               + ".control\n", 1), rd, name=name)
            how = (opt or "plain") + ", " + where + (f" (try {k + 1}: the {k} before it "
                                                     "failed)" if k else "")
            break
        except spice.SimError as e:
            err = e
    else:
        raise err
    try:
        xu, cu = spice.read_wrdata(rd / "sweep_up.dat")
        if where == "from 0":
            xd, cd = xu[:1], [c[:1] for c in cu]
            vs = v0
        else:
            xd, cd = spice.read_wrdata(rd / "sweep_dn.dat")
    except (OSError, ValueError) as e:
        raise BenchError(f"{name}: sweep_dn.dat, sweep_up.dat: {e}")
    if len(xd) != int(round((vs - v0) / DC_STEP)) + 1 or abs(xd[0] - vs) > 1e-9:
        raise BenchError(f"{name}: the vt sweep down holds {len(xd)} points from {xd[0]:g}")
    if len(xu) < 1 or abs(xu[0] - vs) > 1e-9:
        raise BenchError(f"{name}: the vt sweep up does not start at {vs:g}")
    vt = np.concatenate([xd[::-1], xu[1:]])
    cols = [np.concatenate([d[::-1], u[1:]]) for d, u in zip(cd, cu)]
    if len(cols) != (1 if cone else 7):
        raise BenchError(f"{name}: the vt sweep holds {len(cols)} columns")
    if cone:
        cols += [np.zeros_like(cols[0])] * 6      # not in the cone: never returned
    tok, vbn, vbp, vfn, vfp, vf, idd = cols
    n = int(round((vtop - v0) / DC_STEP)) + 1
    if len(vt) != n or abs(vt[0] - v0) > 1e-9 or abs(vt[-1] - vtop) > 1e-6:
        raise BenchError(f"{name}: the vt sweep holds {len(vt)} points, {n} expected")
    if not all(np.all(np.isfinite(a)) for a in (tok, vbn, vbp, vfn, vfp, vf, idd)):
        raise BenchError(f"{name}: values that are not finite in the vt sweep")
    up, dn = crossings(vt, tok, vdd / 2, True), crossings(vt, tok, vdd / 2, False)
    if len(up) != 1 or len(dn) != 1 or not up[0] < dn[0]:
        raise BenchError(f"{name}: vtok crosses vdd/2 {len(up)} times up, {len(dn)} down")
    out = {"trip_lo": up[0], "trip_hi": dn[0], "how": how, "try": (opt, where), "vt": vt,
           "vbn": vbn, "vbp": vbp, "vfn": vfn, "vfp": vfp, "ib": -idd}
    if cone:
        out.update(vbn=None, vbp=None, vfn=None, vfp=None, ib=None)
    if not levels:
        return out
    out["vmid"] = float(np.median(vf))
    if np.ptp(vf) > 1e-3:
        raise BenchError(f"{name}: vf at fsel 01 moves {np.ptp(vf) * 1e3:.2f} mV over vt")
    for f, key, n_pts in (("vf00.dat", "vlo", 21), ("vf10.dat", "vhi", 21)):
        try:
            x, (y,) = spice.read_wrdata(rd / f)
        except (OSError, ValueError) as e:
            raise BenchError(f"{name}: {f}: {e}")
        if len(x) != n_pts or not np.isfinite(y[-1]):
            raise BenchError(f"{name}: {f} holds {len(x)} points, {n_pts} expected")
        out[key] = float(y[-1])
    if not out["trip_lo"] < out["vlo"] < out["vmid"] < out["vhi"] < out["trip_hi"]:
        raise BenchError(f"{name}: trips and levels out of order: " + ", ".join(
            f"{k} {out[k]:.4f}" for k in ("trip_lo", "vlo", "vmid", "vhi", "trip_hi")))
    # the coarse gates do not follow vt: read once, at vmid
    w = (vt >= out["trip_lo"]) & (vt <= out["trip_hi"])
    out["vbn_mid"] = float(np.interp(out["vmid"], vt, vbn))
    out["vbp_mid"] = float(np.interp(out["vmid"], vt, vbp))
    out["vbn_span"] = float(np.ptp(vbn[w]))
    out["vbp_span"] = float(np.ptp(vbp[w]))
    return out


def point(lv, v):
    """A surrogate point at vt = v: (vt, vbn, vbp, vfn, vfp, bias supply current); vbn and
    vbp as read once at vmid, vfn and vfp from the sweep (1 mV apart, linear between)."""
    vt = lv["vt"]
    if not vt[0] <= v <= vt[-1] + 1e-9:
        raise BenchError(f"vt {v:g} outside the bias sweep")
    return (v, lv["vbn_mid"], lv["vbp_mid"], float(np.interp(v, vt, lv["vfn"])),
            float(np.interp(v, vt, lv["vfp"])), float(np.interp(v, vt, lv["ib"])))


def vts_of(lv):
    """A band's three vt points at this condition: its own trips and its own vmid."""
    return (lv["trip_lo"], lv["vmid"], lv["trip_hi"])


TRIP_CONE_TOL = 0.2e-3           # the vtok cone's nominal trips against the whole bias's


def bias_op(hdr, net, wd, vdd, first=None, name="bias_op0", then=()):
    """The whole bias's operating point at vt = 0 and mc = 0 (as the first point of the
    nominal sweep from 0), each try of TRIES' options in turn from `first`'s, the options
    `then` right after it: {node inside the bias (xb.NAME): volts}."""
    body = head(hdr, net) + f"""vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vvt vt 0 0
vs0 fsel0 0 {{vdd}}
vs1 fsel1 0 0
{bias_line(Path(net).read_text(), fsel0="fsel0", fsel1="fsel1")}
nload iref iref 0 0 nmos_rvt l=20n nfin=2 delvtrand=0
OPTION
.control
set noaskquit
op
print all > op.txt
.endc
.end
"""
    rd = Path(wd) / name
    opts = [t[0] for t in ([first] if first else [])] + list(then) + [t[0] for t in TRIES]
    err = None
    for opt in dict.fromkeys(opts):
        (rd / "op.txt").unlink(missing_ok=True)
        try:
            spice.run(body.replace("OPTION", f".option {opt}" if opt else "", 1), rd, name=name)
            break
        except spice.SimError as e:
            err = e
    else:
        raise err
    vals = {}
    for ln in (rd / "op.txt").read_text().splitlines():
        m = re.match(r"\s*xb\.([\w.]+)\s*=\s*(\S+)\s*$", ln)
        if m:
            vals[m.group(1)] = float(m.group(2))
    if not vals:
        raise BenchError(f"{name}: no node of the bias in op.txt")
    return vals


def trip_sigma(hdr, net, wd, vdd, seeds, first=None, nominal=None):
    """The vtok trips of the bias at mc = 1 over seeds 1..seeds (vt_sigma a device, each
    seed its own run and .option seed): their sample sigma and mean, in V.  Each seed runs
    the bias's vtok cone (dc_cone: the ladder, the tail bias, the comparators and what
    drives their gates; at DC its vtok is the whole bias's, and each seed draws every
    device of it), so that the seeds skip the coarse and fine references' devices and
    their DC start; nominal (trip_lo, trip_hi) of the whole bias at mc = 0: the cone's
    own nominal sweep must give them within TRIP_CONE_TOL, or the bench fails.  Each sweep
    runs over the whole supply (a seed's trip moved 70 mV at tt in a first try).  first:
    the bias DC try that solved the nominal deck, tried first for each seed.  n_first:
    how many seeds TRIES' first try (plain, from vt = 0) solved."""
    text = Path(net).read_text()
    cone, kept, n_all = dc_cone(text, "bias", ["vtok"])
    cnet = (Path(wd) / "cells_vtok_cone.spice").resolve()
    cnet.write_text(text + "\n* generated by benches/osc.py dc_cone: the bias's vtok cone "
                    "for the trip seeds\n" + cone)
    # Newton's start at vt = 0: the whole bias's nominal operating point there on the
    # cone's inner nodes (from the all-zero start the cone meets the kit's NaN at some
    # corners, as the whole bias does at others: doc/notes/bias-op-nan-ss-cold-high-supply.md)
    op = bias_op(hdr, net, wd, vdd, first=first)
    inner = set()
    for ln in cone.splitlines()[1:-1]:
        t = ln.split()
        inner |= {n.lower() for n in (t[1:5] if t[0][0] in "Nn" else t[1:3])}
    inner -= {q.lower() for q in _ports(cnet.read_text(), "bias_cone")}
    ns = [f"v(xb.{n})={op[n]:.6g}" for n in sorted(inner) if n in op]
    nodeset = ".nodeset " + " ".join(ns) if ns else ""

    def one(k, mc=1, name=None):
        r = bias_levels(hdr, cnet, wd, vdd, name=name or f"trip_seed{k:02d}", mc=mc,
                        seed=k, levels=False, first=first, cell="bias_cone",
                        nodeset=nodeset)
        return r["trip_lo"], r["trip_hi"], r["how"], r["try"]
    cone_dev = None
    if nominal is not None:
        n_lo, n_hi, _, _ = one(None, mc=0, name="trip_cone_nominal")
        cone_dev = max(abs(n_lo - nominal[0]), abs(n_hi - nominal[1]))
        if cone_dev > TRIP_CONE_TOL:
            raise BenchError(f"the vtok cone's nominal trips {n_lo:.5f} / {n_hi:.5f} V "
                             f"against the bias's {nominal[0]:.5f} / {nominal[1]:.5f} V")
    with ThreadPoolExecutor(max(1, JOBS)) as ex:
        tr = list(ex.map(one, range(1, seeds + 1)))
    lo, hi = np.array([t[0] for t in tr]), np.array([t[1] for t in tr])
    hows = {}
    for t in tr:
        hows[t[2]] = hows.get(t[2], 0) + 1
    # seeds whose operating point came from TRIES' first (plain Newton from vt = 0), whatever
    # try the seeds started with: the bias's own DC start, not the ladder's rescue
    n_first = sum(1 for t in tr if t[3] == TRIES[0])
    return {"lo_sigma": float(np.std(lo, ddof=1)), "hi_sigma": float(np.std(hi, ddof=1)),
            "lo_mean": float(np.mean(lo)), "hi_mean": float(np.mean(hi)), "n": seeds,
            "hows": hows, "n_first": n_first, "cone_kept": kept, "cone_of": n_all,
            "cone_dev": cone_dev}


def seg_meas(name, t_start, vdd):
    """Times of the 1st and (NCYC+1)th rising edge of out after t_start."""
    return (f"meas tran {name}_a when v(out)={vdd / 2} rise=1 td={t_start:.6e}\n"
            f"meas tran {name}_b when v(out)={vdd / 2} rise={NCYC + 1} td={t_start:.6e}\n")


def seg_freq(r, name, t_start, t_end):
    try:
        a, b = r[f"{name}_a"], r[f"{name}_b"]
    except KeyError as e:
        raise BenchError(f"missing measure {e}")
    if not (t_start < a < b <= t_end):
        raise BenchError(f"measure {name} outside its segment ({a:g}, {b:g} in {t_start:g}-{t_end:g})")
    return NCYC / (b - a)


GATES = ("vbn", "vbp", "vfn", "vfp")     # the ring's gates, in the order of a point's 1..4


# with the ring stopped (en low at t = 0) div2's stacked and dynamic nodes sit between two
# off devices, and at ss_0p665v_m40c their DC is near-singular: a change of 1 uV in a gate's
# source took load_real's operating point from solved to none ("trouble with node vbn").
# 10 Gohm from each node (~70 pA at the rail) makes it solvable by plain Newton, as in the
# divider benches (doc/notes/div2-dc-point-at-cold.md); it moves the ring by ~1e-6 of f.
SHUNT_DIV2 = " rshunt=1e10"


def band_run(hdr, net, wd, vdd, code, pts, f_est, load_lines, dv=None, name=None,
             power=False):
    """Ring transient on bias DC points pts [(vt, vbn, vbp, vfn, vfp, ib)], one segment
    each: the four gates from ideal sources through RS each.

    f_est: one estimate a segment (Hz), or one for all; a segment holds NCYC + 1.5 periods
    at 0.9 f_est after SETTLE.  dv: a segment's offsets (V) in series with (vbn, vbp, vfn,
    vfp), or None.  Returns the frequency a segment (and the ring's supply power in the
    first, if asked).
    """
    n = len(pts)
    fe = list(f_est) if isinstance(f_est, (list, tuple)) else [f_est] * n
    fe = (fe + [fe[-1]] * n)[:n]
    dv = dv or [(0.0,) * 4] * n
    segs, starts, t = [], [], 30e-12   # en rises at 20 ps
    for i in range(n):
        first = 0.1e-9 if i == 0 else 0.0      # the start itself
        seg = first + SETTLE + (NCYC + 1.5) / (0.9 * fe[i])
        starts.append(t + first + SETTLE)
        segs.append(seg)
        t += seg
    tstop = t
    src = "".join(
        f"v{g} {g}s 0 {steps([p[j + 1] + d[j] for p, d in zip(pts, dv)], segs, 30e-12)}\n"
        f"r{g} {g}s {g} {RS[g]}\n" for j, g in enumerate(GATES))
    body = head(hdr, net) + f"""vdd vdd 0 {{vdd}}
vddl vddl 0 {{vdd}}
ven en 0 pwl(0 0 20p 0 30p {{vdd}})
{code_lines(code, vdd)}
{src}{vco_line(Path(net).read_text())}
{load_lines}
.option method=trap{SHUNT_DIV2 if "div2" in load_lines else ""}
.control
tran 1p {tstop:.6e}
"""
    for i in range(n):
        body += seg_meas(f"s{i}", starts[i], vdd)
    if power:
        body += "meas tran i_ring avg i(vdd) from=$&s0_a to=$&s0_b\n"
    body += ".endc\n.end\n"
    r = spice.run(body, wd, name=name or f"band{code:02d}")
    ends = [30e-12 + sum(segs[:i + 1]) for i in range(n)]
    f = [seg_freq(r, f"s{i}", starts[i], ends[i]) for i in range(n)]
    if power:
        if "i_ring" not in r:
            raise BenchError("missing measure i_ring")
        return f, -r["i_ring"] * vdd
    return f


def outbuf_guess(net_text, vdd):
    """A first guess (.nodeset) of outbuf's enable path with en high, for the operating
    point with the ring stopped (doc/notes/loop-outbuf-operating-point.md); only the
    nodes that the cell has."""
    cells = spice.subckts(net_text)
    body = cells.get("outbuf", "")
    if re.search(r"(?im)^\s*\.subckt\s+outbuf\s+ck\s+en\s+ren\b", body):
        return ""      # ren holds the enable path at its rest state: no guess is needed
    want = {"q1": vdd, "q2": vdd, "l": vdd, "lb": 0, "lf": vdd}
    nets = {w for line in body.splitlines()[1:] if not line.lstrip().startswith("*")
            for w in line.split("$")[0].split()[1:]}
    have = [k for k in want if k in nets]
    if not have:
        return ""
    return ".nodeset " + " ".join(f"v(xlob.{k})={want[k]}" for k in have) + "\n"


def real_run(hdr, net_f, wd, vdd, code, vts, ks, f_est, load_lines, name,
             settle=SETTLE_REAL, mid=None, ob_guess="", power=False):
    """Ring, real bias and real loads at one band; vt from an ideal source, held at vmid
    (vts[1]) for the operating point (at a vtok trip the operating point can fail), then
    stepped through vts[k] for k in ks, one segment each.  The bias's ring_en is the ring's
    en, as in the top cell.

    f_est: the surrogate's frequency a segment (Hz).  A segment holds `settle`, then NPRE
    cycles (the settling check) and NCYC measured ones.  Returns [(f, f_pre), ...], the
    steps, and the ring's and the bias's power in the first segment if asked.
    """
    segs, starts, t = [], [], 20e-12
    pts = [(0.0, vts[1]), (t, vts[1])]
    for k, fe in zip(ks, f_est):
        seg = settle + (NPRE + NCYC + 1.5) / (0.9 * fe)
        pts.append((t + 20e-12, vts[k]))
        starts.append(t + settle)
        segs.append((t, t + seg))
        t += seg
        pts.append((t, vts[k]))
    body = head(hdr, net_f) + f"""vdd vdd 0 {{vdd}}
vddb vddb 0 {{vdd}}
vddl vddl 0 {{vdd}}
ven en 0 pwl(0 0 20p 0 30p {{vdd}})
{code_lines(code, vdd)}
vvt vt 0 {pwl(pts)}
{bias_line(Path(net_f).read_text(), en="vddb", ring_en="en", vdd="vddb")}
nload iref iref 0 0 nmos_rvt l=20n nfin=2 delvtrand=0
{vco_line(Path(net_f).read_text())}
{load_lines}
.option method=trap
.control
tran 1p {t:.6e}
let osc_steps = length(time)
print osc_steps
"""
    for i, t_start in enumerate(starts):
        body += (f"meas tran s{i}_a when v(out)={vdd / 2} rise=1 td={t_start:.6e}\n"
                 f"meas tran s{i}_m when v(out)={vdd / 2} rise={NPRE + 1} td={t_start:.6e}\n"
                 f"meas tran s{i}_b when v(out)={vdd / 2} rise={NPRE + NCYC + 1} "
                 f"td={t_start:.6e}\n")
    if power:
        body += ("meas tran i_ring avg i(vdd) from=$&s0_m to=$&s0_b\n"
                 "meas tran i_bias avg i(vddb) from=$&s0_m to=$&s0_b\n")
    body += ".endc\n.end\n"
    # operating point: plain Newton, then gmin stepping first, then starts near the bias
    # DC's four gates at vmid (a guess only: the operating point is whatever Newton
    # converges to); each with outbuf's first guess where it has the nodes
    tries = ["", ".option noopiter\n"]
    if mid:
        for dn, dp in ((0, 0), (0, 0.006), (0.006, 0), (0, -0.006), (-0.006, 0)):
            tries.append(f".nodeset v(vbn)={mid[1] + dn:.6f} v(vbp)={mid[2] + dp:.6f} "
                         f"v(vfn)={mid[3]:.6f} v(vfp)={mid[4]:.6f}\n")
    # last: 1 Gohm shunts from every node (as the model bench's levels deck); behind the
    # coarse filter's 150 kohm they move vbn by ~0.2 mV (~0.04 % of f), and the run says so
    tries.append(".option rshunt=1e9\n")
    err = None
    for opt in tries:
        try:
            r = spice.run(body.replace(".control\n", ob_guess + opt + ".control\n", 1), wd,
                          name=name)
            break
        except spice.SimError as e:
            err = e
    else:
        raise err
    out = []
    for i, ((t0, t1), t_start) in enumerate(zip(segs, starts)):
        try:
            a, m, b = r[f"s{i}_a"], r[f"s{i}_m"], r[f"s{i}_b"]
        except KeyError as e:
            raise BenchError(f"{name}: missing measure {e}")
        if not (t_start < a < m < b <= t1):
            raise BenchError(f"{name}: measure s{i} outside its segment "
                             f"({a:g}, {m:g}, {b:g} in {t_start:g}-{t1:g})")
        out.append((NCYC / (b - m), NPRE / (m - a)))
    if "osc_steps" not in r:
        raise BenchError(f"{name}: missing osc_steps")
    res = {"f": out, "steps": int(r["osc_steps"]), "shunts": "rshunt" in opt}
    if power:
        for k in ("i_ring", "i_bias"):
            if k not in r:
                raise BenchError(f"{name}: missing measure {k}")
        res["p_ring"] = -r["i_ring"] * vdd
        res["p_bias"] = -r["i_bias"] * vdd
    return res


def vt_for(c, vts, f=7.0e9):
    """vt that gives f on a band's curve c = [f(vts[0]), f(vts[1]), f(vts[2])], linear
    beyond the ends."""
    if f <= c[1]:
        return vts[0] + (vts[1] - vts[0]) * (f - c[0]) / (c[1] - c[0])
    return vts[1] + (vts[2] - vts[1]) * (f - c[1]) / (c[2] - c[1])


def nearest_band(curves, vts, f):
    """The band whose vt for f is nearest vmid (vts[1]), among those that hold f between
    the trips, and that vt; None where no band holds it."""
    best = None
    for b, c in curves.items():
        if not (c[0] <= f <= c[2]):
            continue
        v = vt_for(c, vts, f)
        if best is None or abs(v - vts[1]) < abs(best[1] - vts[1]):
            best = (b, v)
    return best


CONDS = [(-40, 0.665), (-40, 0.735), (125, 0.665), (125, 0.735)]


def cond_tag(c):
    return f"{'m40' if c[0] < 0 else c[0]}_{int(round(c[1] * 1000))}"


def drift(hdr, net, wd, b7, load, sig, own=None):
    """Drift at a held band: at this process (and its rspread, cspread), each of
    -40/125 C x 0.665/0.735 V with its own bias DC (trips, vmid and gates); the band for
    7.0 GHz picked at each condition at its own vmid (as PLACE picks), then held at the
    other three: the vt each then needs, and its margins to that condition's own trips
    less 3 sigma of the comparators (sig, measured at the corner: a dict, or a future of
    one that runs beside these decks).  The four conditions run in parallel (JOBS at once,
    each in its folder); within one, its runs follow in order.  Returns the pairs, the
    picks and each condition's bias DC.  own: the corner's own bias DC (bias_levels), taken
    for the condition that is the corner itself (the same deck)."""
    text = Path(hdr).read_text()
    mt = re.search(r"(?im)^\.temp\s+(\S+)", text)
    mv = re.search(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", text)
    here = (float(mt.group(1)), float(mv.group(1))) if mt and mv else None
    heads, cache = {}, {}
    for temp, v in CONDS:
        tag = "drift_" + cond_tag((temp, v))
        h = (Path(wd) / f"{tag}.spice").resolve()
        t = re.sub(r"(?im)^\.temp\s+\S+", f".temp {temp}", text)
        t = re.sub(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={v}", t)
        h.write_text(t)
        heads[(temp, v)] = (h, Path(wd) / tag)

    def curve(c, b):
        if (c, b) not in cache:
            h, d = heads[c]
            pts = [point(lvs[c], x) for x in vts_of(lvs[c])]
            cache[(c, b)] = band_run(h, net, d, c[1], b, pts, 5.0e9, load)
        return cache[(c, b)]

    def pick_of(c):   # walk to the band whose vt for 7.0 GHz is nearest this vmid
        vts = vts_of(lvs[c])
        b = b7
        while True:
            e = vt_for(curve(c, b), vts) - vts[1]
            nb = b - 1 if e > 0 else b + 1
            if not 0 <= nb <= 31:
                break
            if abs(vt_for(curve(c, nb), vts) - vts[1]) >= abs(e):
                break
            b = nb
        return b

    def levels(c):
        # Newton's start at vt = 0: the whole bias's operating point there with 1 Gohm
        # shunts from every node and gmin stepping first (seconds).  At -40 C the
        # comparators' steered-off sides and the start kick's nand stack are held by
        # leakage alone, and from the all-zero start plain Newton and the kit's gmin
        # stepping met NaN at vt = 0 ("trouble with node xb.enb" after ~4 minutes of
        # transient op, then the next tries); from this start the sweep itself solves
        # without shunts (a start, not a constraint: 1 Gohm shunts would move the trips by
        # up to ~1 mV, and the sweep does not carry them)
        if own is not None and here == (float(c[0]), float(c[1])):
            return dict(own, how="the corner's own: " + own["how"])
        h, d = heads[c]
        try:
            # 10 Gohm shunts next: at ss_0p665v_125c's -40 C / 0.665 V the fine pair's
            # cells met "timestep too small" at xb.enb with 1 Gohm shunts, with and without
            # noopiter, and plain (~90 s each); 10 Gohm solved there in 5 s
            # (doc/notes/osc-ring-stopped-op-and-drift-start.md).  With cal's short across
            # the vmid gate's Rmg (cells of 891b264) 10 Gohm alone met the same there, and
            # every later try too, so that the condition fell to the sweeps from the
            # all-zero start, try after try (past 25 minutes on one core): 100 Gohm solved
            # it in 4 s, 10 Gohm with gmin stepping first in 12 s
            op = bias_op(h, net, d, c[1], first=("rshunt=1e9 noopiter", "from 0"),
                         name="bias_start",
                         then=("rshunt=1e10", "rshunt=1e11", "rshunt=1e10 noopiter"))
        except spice.SimError:
            # no start found (every try of bias_start failed: the fine pair's candidate
            # cells at ss_0p665v_125c's -40 C / 0.665 V): the sweep from the all-zero
            # start, as the corner's own, and the log names it
            lv = bias_levels(h, net, d, c[1])
            return dict(lv, how=lv["how"] + " (no shunted start: bias_start failed)")
        ns = [f"v(xb.{k})={x:.6g}" for k, x in sorted(op.items())]
        return bias_levels(h, net, d, c[1], nodeset="".join(
            ".nodeset " + " ".join(ns[i:i + 8]) + "\n" for i in range(0, len(ns), 8)))

    with ThreadPoolExecutor(max(1, JOBS)) as ex:
        lvs = dict(zip(CONDS, ex.map(levels, CONDS)))
        pick = dict(zip(CONDS, ex.map(pick_of, CONDS)))
        # each picked band at the other conditions: one thread a condition (its folder)
        need = {d: sorted({b for c, b in pick.items() if c != d}) for d in CONDS}
        list(ex.map(lambda d: [curve(d, b) for b in need[d]], CONDS))
    if not isinstance(sig, dict):
        sig = sig.result()
    pairs = []
    for c, b in pick.items():
        for d in CONDS:
            if d == c:
                continue
            lv = lvs[d]
            v = vt_for(curve(d, b), vts_of(lv))
            pairs.append({"pick": c, "held": d, "band": b, "vt": v,
                          "m_lo": v - (lv["trip_lo"] + 3 * sig["lo_sigma"]),
                          "m_hi": (lv["trip_hi"] - 3 * sig["hi_sigma"]) - v})
    return pairs, pick, lvs, sig


def drift_case(hdr, net, wd, vdd, seeds, first, b7, load, nominal=None, own=None):
    """Step 6: the comparators' offset over the seeds (trip_sigma) beside the four
    conditions' decks (drift); returns drift()'s pairs, picks, bias DCs and the offset.
    nominal: the whole bias's (trip_lo, trip_hi), which the vtok cone must give."""
    with ThreadPoolExecutor(1) as ex:
        f_sig = ex.submit(trip_sigma, hdr, net, wd, vdd, seeds, first=first, nominal=nominal)
        return drift(hdr, net, wd, b7, load, f_sig, own=own)


def cover(curves, target=6.0e9):
    """Ends of the connected union of [f(0.22), f(0.48)] that holds target."""
    iv = sorted((min(c[0], c[2]), max(c[0], c[2])) for c in curves.values())
    comps = []
    for lo, hi in iv:
        if comps and lo <= comps[-1][1]:
            comps[-1][1] = max(comps[-1][1], hi)
        else:
            comps.append([lo, hi])
    for lo, hi in comps:
        if lo <= target <= hi:
            return lo, hi
    raise BenchError(f"no band covers {target / 1e9:.2f} GHz")


def pair_overlap(c, b):
    """Overlap of bands b and b + 1 over the step between their centres, in %."""
    step = c[b][1] - c[b + 1][1]
    if step <= 0:
        raise BenchError(f"bands {b} and {b + 1} are not in order at vmid")
    return (c[b + 1][2] - c[b][0]) / step * 100


def pair_points(b):
    return {(b, 0), (b, 1), (b + 1, 1), (b + 1, 2)}


def figures(c):
    """cover_lo, cover_hi, the overlaps, the least pair, and the points (band, vt index)
    that set them on curves c."""
    lo, hi = cover(c)
    lo_pt = next((b, k) for b in sorted(c) for k in (0, 2) if c[b][k] == lo)
    hi_pt = next((b, k) for b in sorted(c) for k in (0, 2) if c[b][k] == hi)
    ovl = [pair_overlap(c, b) for b in range(31)]
    w = ovl.index(min(ovl))
    return lo, hi, ovl, w, {lo_pt, hi_pt} | pair_points(w)


class Judge:
    """The real runs at the points that set the range and overlap figures."""

    def __init__(self, hdr, net_f, wd, vdd, vts, curves, load_lines, mid, ob_guess):
        self.args = (hdr, net_f, wd, vdd)
        self.vts = vts                      # the corner's trips and vmid
        self.curves, self.load, self.mid, self.ob = curves, load_lines, mid, ob_guess
        self.real, self.pre = {}, {}        # (band, k) -> f, and its settling check
        self.steps, self.seconds, self.runs, self.shunted = 0, 0.0, 0, 0
        self.lock = threading.Lock()

    def run(self, b, ks, power=False):
        hdr, net_f, wd, vdd = self.args
        settle = SETTLE_REAL
        for attempt in (1, 2):
            t0 = time.time()
            name = f"real{b:02d}_" + "".join(str(k) for k in ks) + ("_p" if power else "")
            res = real_run(hdr, net_f, wd, vdd, b, self.vts, ks,
                           [self.curves[b][k] for k in ks], self.load, name,
                           settle=settle, mid=self.mid, ob_guess=self.ob, power=power)
            dt = time.time() - t0
            chk = [abs(fp / f - 1) for f, fp in res["f"]]
            with self.lock:
                self.steps += res["steps"]
                self.seconds += dt
                self.runs += 1
                self.shunted += res["shunts"]
            print(f"real run band {b}, vt {', '.join(f'{self.vts[k]:.4f}' for k in ks)}: "
                  f"{res['steps']} steps, {dt:.0f} s, settling {settle * 1e9:.1f} ns, "
                  f"check {max(chk) * 100:.4f} %"
                  + (" (1 Gohm shunts: no operating point without)" if res["shunts"] else ""),
                  flush=True)
            if max(chk) <= SETTLE_TOL:
                break
            settle *= 2
        else:
            raise BenchError(f"band {b}: not settled after {settle / 2e-9:.1f} ns "
                             f"(check {max(chk) * 100:.3f} % > {SETTLE_TOL * 100} %)")
        for k, (f, fp), c in zip(ks, res["f"], chk):
            self.real[(b, k)] = f
            self.pre[(b, k)] = c
        return res

    def run_points(self, pts):
        """A batch's bands, JOBS at once (each its own run and folder; the judging between
        batches is as before)."""
        bands = sorted({p[0] for p in pts})
        with ThreadPoolExecutor(max(1, JOBS)) as ex:
            list(ex.map(lambda b: self.run(b, [k for k in (1, 0, 2) if (b, k) in pts]),
                        bands))

    def bounds(self, b, k, delta):
        """A point's value: real where run, else predicted; and its bounds."""
        if (b, k) in self.real:
            f = self.real[(b, k)]
            return f, f, f
        ratio = {p: f / self.curves[p[0]][p[1]] for p, f in self.real.items()}
        same = [p for p in ratio if p[1] == k] or list(ratio)
        dmin = min(abs(p[0] - b) for p in same)
        qs = [ratio[p] for p in same if abs(p[0] - b) == dmin]
        f = self.curves[b][k] * sum(qs) / len(qs)
        return f, f * (1 - delta), f * (1 + delta)

    def judge(self):
        """Rerun the surrogate's setting points, then every point that could take a figure
        over, until none is left; return the judged figures."""
        _, _, _, _, need = figures(self.curves)
        self.run_points(need - set(self.real))
        while True:
            delta = max([DELTA_MIN] + [abs(f / self.curves[b][k] - 1)
                                       for (b, k), f in self.real.items()])
            m = {b: [self.bounds(b, k, delta)[0] for k in range(3)] for b in self.curves}
            lo, hi, ovl, w, need = figures(m)
            todo = need - set(self.real)
            full = [b for b in range(31) if pair_points(b) <= set(self.real)]
            jmin = min(ovl[b] for b in full) if full else None
            for b in range(31):
                if b in full:
                    continue
                a_lo = self.bounds(b + 1, 2, delta)[1]
                b_hi = self.bounds(b, 0, delta)[2]
                c_hi = self.bounds(b, 1, delta)[2]
                d_lo = self.bounds(b + 1, 1, delta)[1]
                least = (a_lo - b_hi) / (c_hi - d_lo) * 100 if c_hi > d_lo else -1.0
                if least <= 0 or jmin is None or least < jmin:
                    todo |= pair_points(b) - set(self.real)
            for b in self.curves:
                for k in (0, 2):
                    if (b, k) not in self.real:
                        _, f_lo, f_hi = self.bounds(b, k, delta)
                        if f_lo < lo or f_hi > hi:
                            todo.add((b, k))
            if not todo:
                return {"lo": lo, "hi": hi, "ovl": ovl[w], "w": w, "delta": delta}
            if len(self.real) + len(todo) > MAX_POINTS:
                raise BenchError(
                    f"undecided: {len(todo)} more points could set a figure "
                    f"({', '.join(f'b{b} {PT[k]}' for b, k in sorted(todo))}) beyond "
                    f"{MAX_POINTS} real points; bound delta {delta * 100:.3f} %")
            print(f"takeover check: {len(todo)} more points (bound delta "
                  f"{delta * 100:.3f} %)", flush=True)
            self.run_points(todo)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt_0p70v_25c")
    ap.add_argument("--drift", action="store_true",
                    help="the drift case as well, beside the real runs")
    ap.add_argument("--no-real", dest="real", action="store_false",
                    help="leave out the real runs (range and overlap then only as the "
                         "surrogate's figures)")
    a = ap.parse_args()
    spice.background()               # shorter than the loop and typical model benches
    corner = os.environ.get("SIGNOFF_CORNER", a.corner)
    wd = Path(os.environ.get("SIGNOFF_DIR", "build/osc/" + corner))
    cells = None
    if not os.environ.get("SIGNOFF_HEADER"):
        cells = ["vco", "bias"] + [c for c in ("div2", "outbuf")
                                   if (spice.ROOT / "cells" / f"{c}.sp").exists()]
    hdr, net, par = spice.corner_files(wd, corner, cells)
    hdr, net = Path(hdr).resolve(), Path(net).resolve()
    vdd = par["vdd"]
    net_text = net.read_text()
    load_lines, notes = loads(net_text)
    for n in notes:
        print(n)
    t0 = time.time()
    try:
        lv = bias_levels(hdr, net, wd, vdd)
        vts = vts_of(lv)
        vmid, vlo, vhi = lv["vmid"], lv["vlo"], lv["vhi"]
        mid = point(lv, vmid)
        # the loads' equivalent capacitance at code 0, vmid, where they weigh the most
        ceq = None
        if not notes:
            f_real = band_run(hdr, net, wd, vdd, 0, [mid], 8e9, load_lines, name="load_real")[0]
            f_c0 = band_run(hdr, net, wd, vdd, 0, [mid], 8e9, "", name="load_c0")[0]
            f_c4 = band_run(hdr, net, wd, vdd, 0, [mid], 8e9, "cl out 0 4f",
                            name="load_c4")[0]
            ceq = 4.0 * (1 / f_real - 1 / f_c0) / (1 / f_c4 - 1 / f_c0)
            if not 0 <= ceq < 40:
                raise BenchError(f"load calibration out of range: {ceq:g} fF")
            sweep_load = f"cl out 0 {ceq:.4f}f"
        else:
            sweep_load = load_lines
        curves = {}
        # each band at the corner's own trips and vmid; code 0 first with a slow guess and a
        # segment at vt = vdd (fmax); then each band from the one before (<= 10 % step)
        pts3 = [point(lv, x) for x in vts]
        curves[0] = band_run(hdr, net, wd, vdd, 0, pts3 + [point(lv, vdd)],
                             [6e9, 6e9, 6e9, 9e9], sweep_load)
        fmax = curves[0][3]
        curves[0] = curves[0][:3]
        for code in range(1, 32):
            curves[code] = band_run(hdr, net, wd, vdd, code, pts3, curves[code - 1],
                                    sweep_load)
        lo_s, hi_s, ovl_s, w_s, _ = figures(curves)
        t_sweep = time.time() - t0
        # the band for each N's frequency whose vt is nearest vmid (interpolated on its curve)
        nb = {n: nearest_band(curves, vts, n * FREF) for n in NS}
        for n in NS:
            if nb[n] is None:
                raise BenchError(f"no band holds {n * FREF / 1e9:.1f} GHz between the trips")
        b7, vt7 = nb[14]
        # gains at the 7 GHz band: vt +- DVT; DV in series with each of the four gates;
        # and the fine span: f at the force levels vlo and vhi (what the trim counts)
        gseg = [mid, point(lv, vmid + DVT), point(lv, vmid - DVT)] + [mid] * 4 + \
            [point(lv, vlo), point(lv, vhi)]
        gdv = [(0.0,) * 4] * 3 + [tuple(DV if j == i else 0.0 for j in range(4))
                                  for i in range(4)] + [(0.0,) * 4] * 2
        g, p_ring = band_run(hdr, net, wd, vdd, b7, gseg, curves[b7][1], sweep_load,
                             dv=gdv, name="gains", power=True)
        span = {14: (g[7], g[0], g[8])}
        for n in (10, 12):
            b = nb[n][0]
            span[n] = tuple(band_run(hdr, net, wd, vdd, b,
                                     [point(lv, vlo), mid, point(lv, vhi)], curves[b][1],
                                     sweep_load, name=f"span_n{n}"))
        judged = None
        # the drift case (step 6) beside the real runs: the comparators' offset over the
        # seeds and the four conditions' decks, each in folders of their own
        ex_d = ThreadPoolExecutor(1) if a.drift else None
        f_drift = None
        if a.drift:
            cv = modelbench.corner_values(par)
            f_drift = ex_d.submit(drift_case, hdr, net, wd, vdd, int(cv["mc_seeds"]),
                                  lv["try"], b7, sweep_load,
                                  nominal=(lv["trip_lo"], lv["trip_hi"]), own=lv)
        try:
            if not a.real:
                pass
            elif notes:
                raise BenchError("the real runs need the div2 and outbuf cells")
            else:
                folded, n_dev, n_fold = spice.fold_units(net_text)
                net_f = (wd / "cells_folded.spice").resolve()
                net_f.write_text(folded)
                print(f"real runs: cells folded for mc = 0, {n_dev} devices as {n_fold}")
                jd = Judge(hdr, net_f, wd, vdd, vts, curves, load_lines, mid,
                           outbuf_guess(net_text, vdd))
                full = jd.run(b7, [1], power=True)
                judged = jd.judge()
        finally:
            if ex_d is not None:
                ex_d.shutdown(wait=True)
    except (spice.SimError, BenchError) as e:
        print(f"FAILED: {e}")
        return 1
    with open(wd / "osc_curves.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["band", "vt", "f_ghz", "point"])
        for b in sorted(curves):
            for k, (v, fb) in enumerate(zip(vts, curves[b])):
                w.writerow([b, f"{v:.5f}", f"{fb / 1e9:.5f}", PT[k]])
    f_lo = min(c[0] for c in curves.values())
    f_hi = max(c[2] for c in curves.values())
    print(f"bias DC: operating point from {lv['how']}")
    print(f"trip_lo_v = {lv['trip_lo']:.5f}")
    print(f"trip_hi_v = {lv['trip_hi']:.5f}")
    print(f"vlo_v = {vlo:.5f}")
    print(f"vmid_v = {vmid:.5f}")
    print(f"vhi_v = {vhi:.5f}")
    print(f"vbn_v = {lv['vbn_mid']:.5f}")
    print(f"vbp_v = {lv['vbp_mid']:.5f}")
    print(f"vbn_span_mv = {lv['vbn_span'] * 1e3:.3f}")
    print(f"vbp_span_mv = {lv['vbp_span'] * 1e3:.3f}")
    print(f"vfn_v = {mid[3]:.5f}")
    print(f"vfp_v = {mid[4]:.5f}")
    print(f"power_bias_dc_mw = {mid[5] * vdd * 1e3:.4f}")
    if ceq is not None:
        print(f"load_ceq_ff = {ceq:.3f}")
    if judged:
        print(f"cover_lo_ghz = {judged['lo'] / 1e9:.4f}")
        print(f"cover_hi_ghz = {judged['hi'] / 1e9:.4f}")
        print(f"overlap_pct = {judged['ovl']:.2f}")
        print(f"overlap_worst_band = {judged['w']}")
    print(f"cover_lo_surrogate_ghz = {lo_s / 1e9:.4f}")
    print(f"cover_hi_surrogate_ghz = {hi_s / 1e9:.4f}")
    print(f"overlap_surrogate_pct = {ovl_s[w_s]:.2f}")
    print(f"overlap_surrogate_worst_band = {w_s}")
    if judged:
        print(f"cover_lo_dev_pct = {(lo_s / judged['lo'] - 1) * 100:.3f}")
        print(f"cover_hi_dev_pct = {(hi_s / judged['hi'] - 1) * 100:.3f}")
        print(f"overlap_dev_pct = {(ovl_s[w_s] / judged['ovl'] - 1) * 100:.3f}")
        devs = {p: (curves[p[0]][p[1]] / f - 1) * 100 for p, f in jd.real.items()}
        with open(wd / "osc_real.csv", "w", newline="") as fh:
            w = csv.writer(fh)
            w.writerow(["band", "vt", "f_real_ghz", "f_surrogate_ghz", "dev_pct",
                        "settling_check_pct", "point"])
            for (b, k) in sorted(jd.real):
                w.writerow([b, f"{vts[k]:.5f}", f"{jd.real[(b, k)] / 1e9:.5f}",
                            f"{curves[b][k] / 1e9:.5f}", f"{devs[(b, k)]:.4f}",
                            f"{jd.pre[(b, k)] * 100:.4f}", PT[k]])
        for (b, k) in sorted(jd.real):
            print(f"dev_pct_b{b:02d}_{PT[k]} = {devs[(b, k)]:.3f}")
        print(f"surrogate_dev_pct_max = {max(abs(d) for d in devs.values()):.3f}")
        print(f"takeover_bound_pct = {judged['delta'] * 100:.3f}")
        print(f"real_points = {len(jd.real)}")
        print(f"real_runs = {jd.runs}")
        print(f"real_runs_shunted = {jd.shunted}")
        print(f"real_steps = {jd.steps}")
        print(f"real_seconds = {jd.seconds:.0f}")
    print(f"fmax_ghz = {fmax / 1e9:.4f}")
    print(f"band0_vmid_ghz = {curves[0][1] / 1e9:.4f}")
    print(f"band31_vmid_ghz = {curves[31][1] / 1e9:.4f}")
    print(f"span_lo_ghz = {f_lo / 1e9:.4f}")
    print(f"span_hi_ghz = {f_hi / 1e9:.4f}")
    print(f"band_7g = {b7}")
    print(f"vt_7g_v = {vt7:.4f}")
    print(f"f_7g_vmid_ghz = {g[0] / 1e9:.4f}")
    print(f"kvt_ghz_per_v = {(g[1] - g[2]) / (2 * DVT) / 1e9:.4f}")
    print(f"kvt_per_f_per_v = {(g[1] - g[2]) / (2 * DVT) / g[0]:.4f}")
    for i, gate in enumerate(GATES):
        print(f"k{gate}_ghz_per_v = {(g[3 + i] - g[0]) / DV / 1e9:.3f}")
    print(f"power_ring_mw = {p_ring * 1e3:.4f}")
    # the fine span at the 7 GHz band and the gain trim's ideal code at each N, from
    # the trim's own rule: dcount = (f(vhi) - f(vlo))/N W Tref, code = G0/dcount, G0 and W
    # the logic's parameters (benches/lib/modelbench.py reads them from rtl/)
    rc = modelbench.rtl_constants()
    f_lo7, f_mid7, f_hi7 = span[14]
    print(f"kv_span_ghz_per_v = {(f_hi7 - f_lo7) / (vhi - vlo) / 1e9:.4f}")
    print(f"fine_span_pct = {(f_hi7 - f_lo7) / f_mid7 * 100:.3f}")
    codes = {}
    for n in NS:
        fl, fm, fh = span[n]
        dcount = (fh - fl) / n * rc["w"] / FREF
        codes[n] = rc["g0"] / dcount
        print(f"band_n{n} = {nb[n][0]}")
        print(f"fine_span_n{n}_pct = {(fh - fl) / fm * 100:.3f}")
        print(f"dcount_n{n} = {dcount:.3f}")
        print(f"ideal_code_n{n} = {codes[n]:.3f}")
    print(f"ideal_code_ratio = {max(codes.values()) / min(codes.values()):.4f}")
    print(f"trim_g0 = {rc['g0']}")
    print(f"trim_w = {rc['w']}")
    if judged:
        print(f"fullbias_dev_pct = {(full['f'][0][0] / g[0] - 1) * 100:.3f}")
        print(f"power_ring_fullbias_mw = {full['p_ring'] * 1e3:.4f}")
        print(f"power_bias_mw = {full['p_bias'] * 1e3:.4f}")
    print(f"sweep_seconds = {t_sweep:.0f}")
    print(f"bench_seconds = {time.time() - t0:.0f}", flush=True)
    if a.drift:
        try:
            pairs, dpick, dlv, sig = f_drift.result()
        except (spice.SimError, BenchError) as e:
            # a figure the drift decks cannot give (a trip seed whose vtok never falls, or
            # whose bias DC no try solves): the range figures above come from runs of
            # their own and stand; the drift rows' figures are not printed, so those rows
            # fail, and the line says why
            kind = "a drift simulation failed" if isinstance(e, spice.SimError) else \
                "a drift figure cannot be read"
            print(f"not measured: drift_margin_low_mv, drift_margin_high_mv ({kind}): {e}")
            print(f"bench_seconds_with_drift = {time.time() - t0:.0f}")
            return 0
        print(f"vtok_seeds = {sig['n']}")
        print(f"vtok_seeds_first_try = {sig['n_first']}")
        print(f"vtok seeds: each on the bias's vtok cone, {sig['cone_kept']} of its "
              f"{sig['cone_of']} transistors and resistors")
        if sig["cone_dev"] is not None:
            print(f"vtok_cone_nominal_dev_mv = {sig['cone_dev'] * 1e3:.4f}")
        for h, m in sorted(sig["hows"].items()):
            print(f"vtok seeds: bias DC operating point from {h}: {m} seeds")
        print(f"vtok_lo_sigma_mv = {sig['lo_sigma'] * 1e3:.3f}")
        print(f"vtok_hi_sigma_mv = {sig['hi_sigma'] * 1e3:.3f}")
        print(f"vtok_lo_seed_mean_shift_mv = {(sig['lo_mean'] - lv['trip_lo']) * 1e3:.3f}")
        print(f"vtok_hi_seed_mean_shift_mv = {(sig['hi_mean'] - lv['trip_hi']) * 1e3:.3f}")
        for c in CONDS:
            t = cond_tag(c)
            print(f"drift_{t}_trip_lo_v = {dlv[c]['trip_lo']:.5f}")
            print(f"drift_{t}_vmid_v = {dlv[c]['vmid']:.5f}")
            print(f"drift_{t}_trip_hi_v = {dlv[c]['trip_hi']:.5f}")
            print(f"drift_{t}_band = {dpick[c]}")
            print(f"drift {c[0]} C / {c[1]} V: bias DC operating point from {dlv[c]['how']}")
        for q in pairs:
            print(f"drift pair: band {q['band']} picked at {q['pick'][0]} C / {q['pick'][1]} V, "
                  f"held at {q['held'][0]} C / {q['held'][1]} V: vt {q['vt']:.4f} V, margins "
                  f"low {q['m_lo'] * 1e3:+.1f} mV, high {q['m_hi'] * 1e3:+.1f} mV")
        lo_q = min(pairs, key=lambda q: q["m_lo"])
        hi_q = min(pairs, key=lambda q: q["m_hi"])
        print(f"drift_margin_low_mv = {lo_q['m_lo'] * 1e3:.2f}")
        print(f"drift_margin_high_mv = {hi_q['m_hi'] * 1e3:.2f}")
        print(f"drift_vt_min_v = {min(q['vt'] for q in pairs):.4f}")
        print(f"drift_vt_max_v = {max(q['vt'] for q in pairs):.4f}")
        print("drift bands picked (temp C, vdd V): "
              + ", ".join(f"{c[0]}/{c[1]}: {b}" for c, b in dpick.items()))
        print(f"bench_seconds_with_drift = {time.time() - t0:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
