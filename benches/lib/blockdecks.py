"""Block decks of the model bench: each measures one group of the model's parameters at the
corner it is given, from its own ngspice runs.

Every deck is a function taking (hdr, netlist, workdir, cp) -- the corner's header and cell
netlist (signoff's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, or spice.corner_files()), a work
folder of its own, and the corner's parameters (the dict that spice.corner_files() returns)
-- plus keyword inputs taken from decks run before it.  It returns a dict of measured
numbers (SI units) and, under "runs", one (run, steps, seconds) tuple a simulation.  A
simulation that fails, or a figure that its output does not hold, raises DeckError or
spice.SimError: nothing is defaulted, and a failed `meas` is never read (figures are taken
from wrdata files and computed here, or from measures printed once in a fresh process).

Nominal decks (mc = 0) fold parallel unit instances (spice.fold_units: the same circuit,
fewer device evaluations); the pump's mismatch decks (mc = 1) never fold.  At most
ELAQON_JOBS (default 2) ngspice processes of this module run at once.

The decks and what each gives (model/params.py names the fields):
  levels      bias DC: vlo, vmid, vhi (vf at fsel 00, 01, 10) and vf's source resistance,
              the vtok trips (DC sweep of vt), the pump reference iref, the coarse gates
              vbn, vbp (once, at vmid: they do not follow vt) and the fine gates vfn, vfp
              at the vt grid, the four gates' source resistances, the bias's supply power
  bias_mc     the bias's DC operating point at vmid over mc_seeds seeds (mc = 1, iref into
              the pump's diode), nominal first: Iref and the four gate voltages a seed
  loads       the ring node's loads: the real div2 and outbuf inputs against 0 and 4 fF on
              the bare ring, at the band nearest 7.0 GHz at vmid: their equivalent
              capacitance, and outbuf's power there
  bands       f_band: every band's ring frequency over the vt grid (vco driven by the
              bias's DC gates: vbn, vbp at their one value through GATE_R_COARSE, vfn,
              vfp at each vt through their source resistances; loads as calibrated)
  startup     the bias from en rising to 5 us (ring stopped, its gates as load; ring_en
              one reference period after en, as the logic's START; cal high to the
              logic's end of PLACE, T_CAL_END; or, where the en edge stops the run, its
              coarse filter released from cut-off), then the ring at the bias's four
              gates at times after en: startup_t, startup_ratio, each against the settled
              operating point (the levels deck's DC at vmid); the error at the logic's
              marks (cal_errors)
  reenable    the same from the settled bias after a 1 us disable (cal high with en
              low): reenable_t, reenable_ratio, reenable_err_pct at the end of START
  pump        icp_up, icp_dn per gain code at vmid (iref as the bias gives it), the same
              over vt at a few codes, mismatch over mc_seeds seeds screened by .op, the
              pfd + cp pair in transient for the worst two seeds and nominal: mismatch_worst,
              t_reset, q_pair, the pair's power
  kick        pfd + cp + lf held at a vt, then pump_en, pfd_rst and hold released
              together with no edge: q_kick
  leakage     lf held (hold high), 10 us from a preset vt at the window top and at the
              lock vt, its cp pin at either rail (vf at the other): i_leak, droop, lf
              power; and on the real pump, off, for the log
  force       lf with hold and force high, vf stepped vlo -> vhi by the bias's mux: tau_force
  refbuf      the reference through ref_rs, ref_cwire into refbuf: t_refbuf
  near        pfd with the fb edge offset bisected on each side: near_window
  restart     bias + vco + div2 + div567 + refbuf: the ring restarted on a refck edge with the
              divider armed: t_restart, e_restart, t_div, and the power of ring, bias,
              dividers and refbuf at 7.0 GHz
  ring_restart  bias + vco at the lock band, the bias settled with the ring stopped, then
              ring_en rising: the four gates to 400 ns after it, and the ring on them
              (segments): restart_offset, the ring's frequency offset from its settled
              value over time after a restart (P3); not in the bench's run (its cost)
  ringlag     bias + vco at the lock band, the loads as their equivalent capacitance, vt
              stepped by 20 mV about the lock point, up and down: tau_ring, the lag with
              which the ring's frequency follows vt (the bias's fine path)
"""
from __future__ import annotations

import math
import os
import re
import sys
import threading
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
import spice  # noqa: E402

FREF = 500e6
TREF = 1 / FREF
F_TARGET = 7.0e9
N_TARGET = 14            # 7.0 GHz = 14 x 500 MHz: the band, vt and restart decks' ratio
GRID_FIXED = (0.0, 0.30, 0.40, 0.60)   # vt grid beside the five measured levels
START_BAND = 16          # the start-up deck's band: the band search's first code
GATES = ("vbn", "vbp", "vfn", "vfp")   # the ring's starving gates: coarse n, p; fine n, p
GATE_PROBE = 20e-9       # levels: -/+ 20 nA into a gate (1 mV on the 50 kohm filter resistor)
GATE_R_COARSE = 5        # a surrogate's series resistance on vbn, vbp: the bias's coarse gates
                         # sit on the 15 pF filter capacitors (~1.5 ohm at 7 GHz), which take
                         # the ring's kick; their 50 kohm resistor is the DC source resistance
                         # only.  Through 1 kohm the surrogate's gates followed the kick and
                         # the ring ran 0.5-1.3 % fast against the real bias (osc bench, the
                         # same fix: doc/notes/drift-margins.md)

JOBS = int(os.environ.get("ELAQON_JOBS", "2"))   # ngspice runs of this module at once
_SLOTS = threading.BoundedSemaphore(JOBS)
_FOLD_LOCK = threading.Lock()

PORTS = {
    "refbuf": "in out vdd vss",
    "pfd": "ref fb rst up upb dn dnb near vdd vss",
    "cp": "up upb dn dnb g0 g1 g2 g3 g4 g5 en iref out vdd vss",
    "lf": "cp vt hold force vf vdd vss",
    "bias": "vt en ring_en cal fsel0 fsel1 vf iref vbn vbp vfn vfp vtok vdd vss",
    "vco": "vbn vbp vfn vfp b0 b1 b2 b3 b4 en out vdd vss",
    "div2": "ck arm q vdd vss",
    "div567": "ck arm s0 s1 out vdd vss",
    "outbuf": "ck en ren out vdd vss",
}


class DeckError(RuntimeError):
    """A deck whose output is missing, garbled or outside what it can mean."""


# ---- netlists and runs ---------------------------------------------------------------

def check_ports(net_text):
    """Every block the decks instantiate, with the ports they wire (doc/interfaces.md)."""
    cells = spice.subckts(net_text)
    for name, ports in PORTS.items():
        if name not in cells:
            raise DeckError(f"netlist has no subcircuit {name}")
        head = re.sub(r"\n\+", " ", cells[name]).splitlines()[0].split()
        got = " ".join(p for p in head[2:] if "=" not in p).lower()
        if got != ports:
            raise DeckError(f"{name}: ports '{got}', the decks wire '{ports}'")


def nets(netlist, workdir):
    """(unfolded, folded) netlist paths; the folded copy is written once in workdir."""
    netlist = Path(netlist).resolve()
    folded = Path(workdir).resolve() / "cells_folded.spice"
    with _FOLD_LOCK:
        if not folded.exists() or folded.stat().st_mtime < netlist.stat().st_mtime:
            text = netlist.read_text()
            check_ports(text)
            folded.parent.mkdir(parents=True, exist_ok=True)
            folded.write_text("* " + str(netlist) + ", parallel unit instances folded "
                              "(nominal decks, mc = 0)\n" + spice.fold_units(text)[0])
    return netlist, folded


def head(title, hdr, net, mc=0, seed=None):
    """Title, header, mc and the cells.  A seed goes ahead of the header: ngspice keeps the
    first `.option seed` it reads, and the header has its own."""
    s = f".option seed={seed}\n" if seed is not None else ""
    return f"* {title}\n{s}.include {Path(hdr).resolve()}\n.param mc={mc}\n.include {net}\n"


def sim(text, rundir, name, runs):
    """One ngspice run (at most ELAQON_JOBS at once); its steps and seconds go to runs."""
    with _SLOTS:
        t0 = time.time()
        vals = spice.run(text, rundir, name=name)
        wall = time.time() - t0
    steps, sec = spice.rusage((Path(rundir) / f"{name}.log").read_text())
    runs.append((name, steps if steps is not None else 0, sec if sec is not None else wall))
    return vals


def need(vals, keys, where):
    """The named values of a run's output, each finite, or DeckError."""
    out = []
    for k in keys:
        if k not in vals:
            raise DeckError(f"{where}: '{k}' not in the output")
        v = vals[k]
        if not math.isfinite(v):
            raise DeckError(f"{where}: '{k}' is {v}")
        out.append(v)
    return out


def read_cols(path, ncols, where):
    """An ngspice wrdata file written with wr_singlescale: time and ncols columns."""
    try:
        a = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as e:
        raise DeckError(f"{where}: {path}: {e}") from e
    if a.ndim != 2 or a.shape[1] != ncols + 1 or a.shape[0] < 10:
        raise DeckError(f"{where}: {path}: {a.shape} is not {ncols + 1} columns of data")
    if not np.all(np.isfinite(a)):
        raise DeckError(f"{where}: {path}: values that are not finite")
    return a[:, 0], [a[:, i] for i in range(1, ncols + 1)]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"


def held(values, seg, t0, ramp=20e-12):
    """PWL points holding each value for its segment, ramps of `ramp` between."""
    pts, t = [(0.0, values[0])], t0
    for i, v in enumerate(values):
        if i:
            pts.append((t + ramp, v))
        t += seg[i]
        pts.append((t, v))
    return pts


BAND_BITS = 5            # vco b0..b4: bands 0..31
GAIN_BITS = 6            # cp g0..g5: gain codes 0..63, 0.5 uA a code (cells/cp.sp)
GAIN_CODES = 1 << GAIN_BITS


def bits(code, n=BAND_BITS):
    """The n pins of a code, LSB first; a code that n pins cannot hold is an error, never
    cut to its low bits."""
    if not 0 <= code < 1 << n:
        raise DeckError(f"code {code} does not fit {n} bits")
    return [(code >> i) & 1 for i in range(n)]


def lf_values(net_text, cp):
    """R1, C1 and C2 of cells/lf.sp as the netlist gives them, with the corner's spreads
    (ideal parts: their values are the design's, not a simulation's)."""
    lf = spice.subckts(net_text).get("lf")
    if lf is None:
        raise DeckError("netlist has no lf")
    out = {}
    for name, spread in (("r1", "rspread"), ("c1", "cspread"), ("c2", "cspread")):
        m = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+\{{\s*([0-9.eE+-]+[a-zA-Z]*)\s*\*\s*{spread}\s*\}}",
                      lf)
        if not m:
            raise DeckError(f"lf: no '{name.upper()} a b {{value*{spread}}}' line")
        out[name] = spice.si(m.group(1)) * float(cp[spread])
    return out


def edges(t, v, level, t0=-np.inf, t1=np.inf):
    from model import measure
    e = measure.crossings(t, v, level)
    return e[(e >= t0) & (e <= t1)]


def freq_in(t, v, level, t0, t1, n_min, where):
    """Mean frequency of the rising edges in [t0, t1]; DeckError under n_min edges."""
    e = edges(t, v, level, t0, t1)
    if len(e) < n_min:
        raise DeckError(f"{where}: {len(e)} edges in {t0:.4g}-{t1:.4g} s, {n_min} needed")
    return (len(e) - 1) / (e[-1] - e[0])


# ---- levels: the bias at DC ------------------------------------------------------------

def levels(hdr, netlist, workdir, cp):
    """vf at fsel 00/01/10 and its source resistance, the vtok trips, iref into the pump's
    own diode (the cp cell, pump off), the bias's power at vmid, the coarse gates vbn, vbp
    at vmid (vbn_dc, vbp_dc; the decks hold them there at every vt, since the coarse
    current does not follow vt; their span over the grid goes to the log), the fine gates
    vfn, vfp over the vt grid (GRID_FIXED and the five measured levels), and the four
    gates' source resistances at vt 0.35 V.  ring_en is tied to en (the ring runs).

    One run (1 Gohm shunts from every node): a DC sweep of 1 uA into vf at each fsel (level
    and source resistance), a two-point sweep of -/+ GATE_PROBE into each gate at vt 0.35 V
    (its source resistance, small-signal: the coarse gates' is their filter resistor,
    ~100-200 kohm), and a sweep
    of vt from 0 to 0.65 V in 1 mV steps (vtok, the four gates, iref, supply current),
    whose points give the grid by linear interpolation (1 mV apart on smooth curves).  A
    second: the coarse gates' operating point at vt 0.35 V without the shunts."""
    wd = Path(workdir)
    _, net = nets(netlist, wd)
    vdd = float(cp["vdd"])
    runs = []
    rd = wd / "levels"
    body = head("levels: bias DC", hdr, net) + f"""
vdd vdd 0 {{vdd}}
vddc vddc 0 {{vdd}}
ven en 0 {{vdd}}
vvt vt 0 0.35
vs0 fsel0 0 0
vs1 fsel1 0 0
ivf 0 vf 0
ivbn 0 vbn 0
ivbp 0 vbp 0
ivfn 0 vfn 0
ivfp 0 vfp 0
xb vt en en 0 fsel0 fsel1 vf iref vbn vbp vfn vfp vtok vdd 0 bias
* iref into the pump's own reference diode (pump off, gain 0), read through vir
vir iref irp 0
xcp 0 vddc 0 vddc 0 0 0 0 0 0 0 irp cpo vddc 0 cp
vcpo cpo 0 0.35
.control
set noaskquit
set wr_singlescale
set wr_vecnames
* the force levels: fsel 00, 01, 10, each with 0 and 1 uA into vf
dc ivf 0 1e-6 1e-6
wrdata vf00.dat v(vf)
alter vs0 dc={vdd}
dc ivf 0 1e-6 1e-6
wrdata vf01.dat v(vf)
alter vs0 dc=0
alter vs1 dc={vdd}
dc ivf 0 1e-6 1e-6
wrdata vf10.dat v(vf)
alter vs0 dc={vdd}
alter vs1 dc=0
* the four gates' source resistances at vt 0.35 V
""" + "".join(f"dc i{g} {-GATE_PROBE:g} {GATE_PROBE:g} {2 * GATE_PROBE:g}\n"
              f"wrdata r{g}.dat v({g})\n" for g in GATES) + """* vt from 0 to 0.65 V
dc vvt 0 0.65 0.001
wrdata sweep.dat v(vtok) v(vbn) v(vbp) i(vir) i(vdd) v(irp) v(vfn) v(vfp)
.endc
.end
"""
    # 1 Gohm shunts from every node (0.7 nA at the rail, against the ladder's 120 uA and
    # the bias's microampere branches): at ss_0p665v_m40c the sweep found its points only
    # with them, after ~10 minutes of failing gmin stepping without
    name = "levels"
    err = None
    for opt in (".option rshunt=1e9\n", ".option rshunt=1e9 noopiter\n"):
        try:
            sim(body.replace(".control\n", opt + ".control\n", 1), rd, name, runs)
            break
        except spice.SimError as e:
            err = e
    else:
        raise err
    # the coarse gates from their own operating point at vt 0.35 V, without the shunts
    # where it is found without them: behind the coarse filter resistor (150 kohm then), 1 Gohm from
    # every node moved vbn by -0.18 mV at tt_0p70v_25c (0.04 % of the ring's frequency;
    # the start-up deck's bias, which runs without them, settles within 5 uV of the
    # unshunted point)
    gates = body[:body.index(".control\n")] + (
        ".control\nop\nlet lv_vbn = v(vbn)\nlet lv_vbp = v(vbp)\nprint lv_vbn\n"
        "print lv_vbp\n.endc\n.end\n")
    for k, opt in enumerate(("", ".option noopiter\n", ".option rshunt=1e9\n")):
        try:
            vals = sim(gates.replace(".control\n", opt + ".control\n", 1), wd / "gates",
                       "gates", runs)
            break
        except spice.SimError as e:
            err = e
    else:
        raise err
    out = {"runs": runs}
    for s, key in (("00", "vlo"), ("01", "vmid"), ("10", "vhi")):
        _, (v,) = _cols2(rd / f"vf{s}.dat", 1, name)
        out[key] = float(v[0])
        out[f"rvf_{key}"] = float((v[1] - v[0]) / 1e-6)
    for g in GATES:
        _, (v,) = _cols2(rd / f"r{g}.dat", 1, name)
        out[f"r{g}"] = float((v[1] - v[0]) / (2 * GATE_PROBE))
    vt, (tok, vbn, vbp, iref, idd, virp, vfn, vfp) = read_cols(rd / "sweep.dat", 8, name)
    if len(vt) != 651 or abs(vt[0]) > 1e-9 or abs(vt[-1] - 0.65) > 1e-6:
        raise DeckError(f"{name}: the vt sweep holds {len(vt)} points")
    from model import measure
    up = measure.crossings(vt, tok, vdd / 2, rising=True)
    dn = measure.crossings(vt, tok, vdd / 2, rising=False)
    if len(up) != 1 or len(dn) != 1:
        raise DeckError(f"{name}: vtok crosses vdd/2 {len(up)} times up, {len(dn)} down")
    lo, hi = float(up[0]), float(dn[0])
    out["vtok_lo"], out["vtok_hi"] = lo, hi
    out["iref"] = float(np.interp(out["vmid"], vt, iref))
    out["v_iref"] = float(np.interp(out["vmid"], vt, virp))
    out["p_bias"] = float(-np.interp(out["vmid"], vt, idd) * vdd)
    for g in GATES:
        if not 0 < out[f"r{g}"] < 1e7:
            raise DeckError(f"{name}: {g} source resistance {out[f'r{g}']:g} ohm")
    if not 0.1 < lo < out["vlo"] < out["vmid"] < out["vhi"] < hi < 0.6:
        raise DeckError(f"{name}: trips and levels out of order: {lo:g} {out['vlo']:g} "
                        f"{out['vmid']:g} {out['vhi']:g} {hi:g}")
    if not 1e-7 < out["iref"] < 1e-4:
        raise DeckError(f"{name}: iref {out['iref']:g} A")
    grid = sorted(set(GRID_FIXED) | {lo, out["vlo"], out["vmid"], out["vhi"], hi})
    if min(np.diff(grid)) < 5e-3:
        raise DeckError(f"{name}: grid points closer than 5 mV: {grid}")
    out["vt_grid"] = [float(g) for g in grid]
    # the coarse gates: one value for every vt, from the fresh operating point at vt 0.35 V
    # (they do not follow vt: vbn_vt_span); the sweep's values for the log
    out["vbn_dc"], out["vbp_dc"] = need(vals, ["lv_vbn", "lv_vbp"], "levels gates")
    out["gates_rshunt"] = 1e9 if k == 2 else 0.0
    out["vbn_grid"] = [float(np.interp(g, vt, vbn)) for g in grid]
    out["vbp_grid"] = [float(np.interp(g, vt, vbp)) for g in grid]
    w = (vt >= lo) & (vt <= hi)
    out["vbn_vt_span"] = float(np.ptp(vbn[w]))
    out["vbp_vt_span"] = float(np.ptp(vbp[w]))
    out["vfn_grid"] = [float(np.interp(g, vt, vfn)) for g in grid]
    out["vfp_grid"] = [float(np.interp(g, vt, vfp)) for g in grid]
    return out


def gate_points(levels, vts=None):
    """The ring's four gates [(vbn, vbp, vfn, vfp)] from the bias's DC (levels deck) at each
    vt of vts (default the grid): the coarse gates at their one value, the fine gates
    interpolated on the grid."""
    g = levels["vt_grid"]
    vts = g if vts is None else vts
    return [(levels["vbn_dc"], levels["vbp_dc"], float(np.interp(v, g, levels["vfn_grid"])),
             float(np.interp(v, g, levels["vfp_grid"]))) for v in vts]


def gate_rs(levels):
    """The resistances through which a surrogate drives the ring's four gates: the coarse
    gates through GATE_R_COARSE (what the ring's kick sees there is the filter's
    capacitor, not the filter resistor's DC source resistance, levels' rvbn, rvbp), the
    fine gates through their measured source resistances."""
    return (GATE_R_COARSE, GATE_R_COARSE, levels["rvfn"], levels["rvfp"])


# ---- the bias's mismatch: its DC operating point over mc_seeds seeds --------------------

def bias_mc(hdr, netlist, workdir, cp, *, levels):
    """The bias's DC operating point at vt = vmid (en and ring_en high, fsel 01), its iref
    into the pump's own reference diode (the cp cell, pump off) as in the levels deck:
    nominal (mc = 0) first, then mc_seeds seeds (mc = 1, `.option seed=K`, vt_sigma a
    device), one .op a run, unfolded (a mismatch deck never folds: one offset a unit).
    Per seed Iref and the four gates' voltages.  The nominal operating point is every
    seed's .nodeset.  The gain trim divides out the ring's Kv, not Iref, so a seed's loop
    gain scales with its Iref (modelbench.mc_figures)."""
    from concurrent.futures import ThreadPoolExecutor
    wd = Path(workdir)
    full, _ = nets(netlist, wd)
    vdd = float(cp["vdd"])
    runs = []
    keys = ["mc_iref"] + [f"mc_{g}" for g in GATES]

    def deck(k, nodeset=""):
        mc, seed = (0, None) if k == 0 else (1, k)
        title = "bias mismatch: nominal" if k == 0 else f"bias mismatch: seed {k}"
        return head(title, hdr, full, mc=mc, seed=seed) + f"""
vdd vdd 0 {{vdd}}
vddc vddc 0 {{vdd}}
ven en 0 {{vdd}}
vvt vt 0 {levels['vmid']:.6f}
vs0 fsel0 0 {{vdd}}
vs1 fsel1 0 0
xb vt en en 0 fsel0 fsel1 vf iref vbn vbp vfn vfp vtok vdd 0 bias
* iref into the pump's own reference diode (pump off, gain 0), read through vir
vir iref irp 0
xcp 0 vddc 0 vddc 0 0 0 0 0 0 0 irp cpo vddc 0 cp
vcpo cpo 0 {levels['vmid']:.6f}
{nodeset}
.control
op
""" + ("set filetype=ascii\nwrite op.raw\n" if k == 0 else "") + """let mc_iref = i(vir)
""" + "".join(f"let mc_{g} = v({g})\n" for g in GATES) + "".join(
            f"print {x}\n" for x in keys) + ".endc\n.end\n"

    def run(k, nodeset=""):
        # Newton (from the nominal point), then gmin stepping, then 1 Gohm shunts (as the
        # levels deck found its points at ss_0p665v_m40c)
        name, rd = ("nominal", wd / "nominal") if k == 0 else ("seed", wd / f"seed{k:02d}")
        err = None
        text = deck(k, nodeset)
        for opt in ("", ".option noopiter\n", ".option rshunt=1e9\n"):
            try:
                v = sim(text.replace(".control\n", opt + ".control\n", 1), rd, name, runs)
                break
            except spice.SimError as e:
                err = e
        else:
            raise err
        got = need(v, keys, f"bias_mc {name}" + (f" {k}" if k else ""))
        if not 1e-7 < got[0] < 1e-4:
            raise DeckError(f"bias_mc: {name} {k}: iref {got[0]:g} A")
        return got

    nom = run(0)
    names, vals = spice.read_raw_last(wd / "nominal" / "op.raw")
    guess = [f"v({a})={b:.6f}" for a, b in zip(names, vals)
             if a.lower().startswith(("xb.", "xcp."))]
    if not guess:
        raise DeckError("bias_mc: the nominal operating point holds no bias node")
    nodeset = "".join(f".nodeset {' '.join(guess[j:j + 8])}\n" for j in range(0, len(guess), 8))
    nseed = int(cp["mc_seeds"])
    if nseed < 2:
        raise DeckError(f"bias_mc: mc_seeds {nseed}, two or more needed")
    with ThreadPoolExecutor(2) as ex:
        seeds = list(ex.map(lambda k: run(k, nodeset), range(1, nseed + 1)))
    iref = np.array([s[0] for s in seeds])
    lo, hi = int(np.argmin(iref)), int(np.argmax(iref))
    out = {"runs": runs, "iref_nom": nom[0], "iref_seeds": [float(x) for x in iref],
           "iref_min": float(iref[lo]), "iref_max": float(iref[hi]),
           "iref_min_seed": lo + 1, "iref_max_seed": hi + 1,
           "iref_sigma_pct": float(100 * np.std(iref, ddof=1) / nom[0]),
           "iref_mean": float(np.mean(iref))}
    for j, g in enumerate(GATES):
        out[f"{g}_nom"] = nom[j + 1]
        out[f"{g}_seeds"] = [float(s[j + 1]) for s in seeds]
        out[f"{g}_sigma_mv"] = float(1e3 * np.std([s[j + 1] for s in seeds], ddof=1))
    return out


def _cols2(path, ncols, where):
    """A two-point DC sweep's wrdata file: sweep value and ncols columns."""
    try:
        a = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as e:
        raise DeckError(f"{where}: {path}: {e}") from e
    if a.shape != (2, ncols + 1) or not np.all(np.isfinite(a)):
        raise DeckError(f"{where}: {path}: {a.shape} is not two points of {ncols} columns")
    return a[:, 0], [a[:, i] for i in range(1, ncols + 1)]


# ---- the ring on the bias's DC points: loads and band curves ----------------------------

NCYC = 3                 # ring periods measured a segment
SETTLE_FIRST = 0.6e-9    # after en: the ring's start and its bank plates
SETTLE = 0.12e-9         # after a step of vbn, vbp (sources shorted past R for 40 ps)
STEPS_A_PERIOD = 50      # the ring's maximum step: its fastest period over 50 (1-4 ps),
                         # so that every band has the same relative step error (~0.1 %
                         # of f against 1 ps at 7 GHz); half that, then 1 ps, where a run
                         # stalls (5-6 ps stalled the slow bands at ss_0p665v_125c)


def ring_segments(f_est, n, settle_first=SETTLE_FIRST, ncyc=NCYC):
    """(start, length, settle) of n segments, each holding ncyc + 1.5 periods at 0.9 of
    its estimated frequency after its settling time; the first starts at en (30 ps)."""
    fe = list(f_est) if isinstance(f_est, (list, tuple, np.ndarray)) else [f_est] * n
    segs, t = [], 30e-12
    for i in range(n):
        st = settle_first if i == 0 else SETTLE
        ln = st + (ncyc + 1.5) / (0.9 * fe[i])
        segs.append((t, ln, st))
        t += ln
    return segs


def ring_run(hdr, net, rd, name, vdd, code, points, rs, f_est, load, runs,
             supplies=(), slow_ok=(), f_fast=None, settle_first=SETTLE_FIRST, ncyc=NCYC):
    """The vco at one band code, its four gates stepped through `points` [(vbn, vbp, vfn,
    vfp)], each from an ideal source through its resistance of `rs` (gate_rs: the coarse
    gates through GATE_R_COARSE, the fine ones through the bias's source resistance;
    each shorted for the first 40 ps of a step); `load` the lines on `out`; ncyc periods
    measured a segment.  Returns the frequency of each segment,
    and, for each supply source named in `supplies`, its mean power over the last
    segment's second half.  The maximum step is 1 / (STEPS_A_PERIOD f_fast), f_fast the
    largest estimate unless given.  A segment listed in `slow_ok` may hold fewer edges: its
    frequency is then read from the two or more it holds, or given as 0.0 when it holds
    fewer than two (the ring is stopped or slower than 1 / (segment length))."""
    segs = ring_segments(f_est, len(points), settle_first, ncyc)
    tstop = segs[-1][0] + segs[-1][1]
    lens = [s[1] for s in segs]
    sw = [(0.0, 0.0)]
    for t0, _, _ in segs[1:]:
        sw += [(t0 - 1e-12, 0.0), (t0, 1.0), (t0 + 40e-12, 1.0), (t0 + 41e-12, 0.0)]
    body = head(f"ring at band {code}", hdr, net) + f"""
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vdd}}
ven en 0 pwl(0 0 20p 0 30p {{vdd}})
""" + "".join(f"vb{b} b{b} 0 {vdd * x}\n" for b, x in enumerate(bits(code))) + "".join(
        f"v{g} {g}s 0 {pwl(held([p[k] for p in points], lens, 30e-12))}\n"
        f"r{g} {g}s {g} {rs[k]:.1f}\n"
        f"s{g} {g}s {g} swc 0 swq\n" for k, g in enumerate(GATES)) + f"""
vsw swc 0 {pwl(sw)}
.model swq sw vt=0.5 vh=0.1 ron=10 roff=1e12
xv vbn vbp vfn vfp b0 b1 b2 b3 b4 en out vdd 0 vco
{load}
.option method=trap
.control
set wr_singlescale
set wr_vecnames
TRAN
wrdata ring.dat v(out)
"""
    t0, ln, _ = segs[-1]
    for s in supplies:
        body += f"meas tran rg_i_{s} avg i({s}) from={t0 + ln / 2:.6e} to={t0 + ln:.6e}\n"
    body += "rusage time tranpoints\n.endc\n.end\n"
    fe = f_est if isinstance(f_est, (list, tuple, np.ndarray)) else [f_est]
    tmax = min(max(1e12 / (STEPS_A_PERIOD * (f_fast or max(fe))), 1.0), 4.0)
    opt, v = "", None
    steps = list(dict.fromkeys([tmax] + ([tmax / 2] if tmax > 2 else []) + [1.0]))
    while steps:
        tm = steps[0]
        try:
            v = sim(body.replace("TRAN", opt + f"tran 1p {tstop:.6e} 0 {tm:.3f}p"), rd, name,
                    runs)
            break
        except spice.SimError as e:
            # no operating point: 1 Gohm shunts from every node (0.7 nA at the rail; the
            # divider's stacked nodes at -40 C need them: doc/notes/div2-dc-point-at-cold.md),
            # then the same step again; a stall: the next smaller step
            if re.search(r"(?i)operating point|initial timepoint", str(e)) and not opt:
                opt = "option rshunt=1e9\n"
            else:
                steps.pop(0)
            if not steps:
                raise
    t, (out,) = read_cols(rd / "ring.dat", 1, name)
    f = []
    for i, (t0, ln, st) in enumerate(segs):
        if i in slow_ok:
            e = edges(t, out, vdd / 2, t0 + st, t0 + ln)
            f.append((len(e) - 1) / (e[-1] - e[0]) if len(e) >= 2 else 0.0)
        else:
            f.append(freq_in(t, out, vdd / 2, t0 + st, t0 + ln, ncyc + 1, f"{name} segment {i}"))
    if supplies:
        return f, [-i * vdd for i in need(v, [f"rg_i_{s}" for s in supplies], name)]
    return f


def loads(hdr, netlist, workdir, cp, *, levels):
    """The ring node's loads, div2's and outbuf's inputs (outbuf driving cload), as one
    equivalent capacitance: the band nearest 7.0 GHz at vmid is found on the bare ring
    (binary search, code 0 the fastest), then run with the real cells, with div2 alone,
    and bare with 0 and 4 fF.  The period is linear in the node's capacitance, so
    ceq = 4 fF (1/f_real - 1/f_0) / (1/f_4 - 1/f_0).  Also outbuf's and div2's power there."""
    wd = Path(workdir)
    _, net = nets(netlist, wd)
    vdd = float(cp["vdd"])
    runs = []
    pt = gate_points(levels, [levels["vmid"]])
    rs = gate_rs(levels)
    seen = {}

    def f_at(code, load="", tag=""):
        key = (code, tag)
        if key not in seen:
            seen[key] = ring_run(hdr, net, wd / f"c{code}{tag}", f"c{code}{tag}", vdd, code,
                                 pt, rs, 5e9, load, runs, f_fast=F_TARGET)[0]
        return seen[key]

    lo, hi = 0, 31
    while lo < hi:                       # the largest code still at or above 7.0 GHz
        mid = (lo + hi + 1) // 2
        if f_at(mid) >= F_TARGET:
            lo = mid
        else:
            hi = mid - 1
    band = min((c for c in (lo, lo + 1) if c <= 31), key=lambda c: abs(f_at(c) - F_TARGET))
    # outbuf's ren is the ring's enable: its slicer input, held low while the ring is
    # stopped, returns to its trip point within about 1 ns of the start (cells/outbuf.sp),
    # so the runs with it settle 2.5 ns before they count
    real = ("xld2 out vddl q2 vddl 0 div2\n"
            "xlob out vddl en ob vddd 0 outbuf\nvddd vddd 0 {vdd}\ncld ob 0 {cload}\n")
    f0 = f_at(band)
    f4 = f_at(band, "cl4 out 0 4f", "_4f")
    fr, (p_div2, p_outbuf) = ring_run(hdr, net, wd / f"c{band}_real", f"c{band}_real", vdd,
                                      band, pt, rs, 5e9, real, runs,
                                      supplies=("vddl", "vddd"), f_fast=F_TARGET,
                                      settle_first=2.5e-9)
    fr = fr[0]
    fd = f_at(band, "xld2 out vddl q2 vddl 0 div2\n", "_div2")
    ceq = 4e-15 * (1 / fr - 1 / f0) / (1 / f4 - 1 / f0)
    ceq_div2 = 4e-15 * (1 / fd - 1 / f0) / (1 / f4 - 1 / f0)
    # div2's share may be a little negative: at ff_0p735v_m40c (cells of 04dbdfb) its input
    # sped the bare ring up (-0.094 fF of 0.485 fF in all), its devices' kick into the ring
    # node outweighing their gate load; outbuf's share (ceq_outbuf, the restart deck's
    # load beside the real div2) is then ceq - ceq_div2
    if not (0 <= ceq < 40e-15 and -1e-15 <= ceq_div2 <= ceq + 0.05e-15):
        raise DeckError(f"loads: equivalent capacitance {ceq:g} F (div2 {ceq_div2:g} F)")
    probes = {str(c): float(f) for (c, tag), f in seen.items() if tag == ""}
    return {"runs": runs, "band_cal": band, "f_cal": fr, "ceq": ceq, "ceq_div2": ceq_div2,
            "f_vmid_probes": probes,
            "ceq_outbuf": max(ceq - ceq_div2, 0.0), "p_div2_cal": p_div2,
            "p_outbuf_cal": p_outbuf}


def bands(hdr, netlist, workdir, cp, *, levels, loads):
    """f_band[band][i]: each band's ring frequency at each vt of the grid, the ring's gates
    at the bias's DC (gate_points, gate_rs), the loads as their equivalent capacitance.
    Two chains, 0 to 15 and 31 to 16, size each band's segments from the bands before."""
    from concurrent.futures import ThreadPoolExecutor
    wd = Path(workdir)
    _, net = nets(netlist, wd)
    vdd = float(cp["vdd"])
    runs = []
    pts = gate_points(levels)
    rs = gate_rs(levels)
    load = f"cl out 0 {loads['ceq']:.6e}"

    def run(code, fe, f_fast=None):
        for _ in range(4):
            try:
                return ring_run(hdr, net, wd / f"band{code:02d}", f"band{code:02d}", vdd,
                                code, pts, rs, fe, load, runs, f_fast=f_fast)
            except DeckError as e:      # too few edges: the estimate was fast; slow it
                if "edges in" not in str(e):
                    raise
                fe = [0.7 * x for x in fe]
        raise DeckError(f"bands: band {code} too slow for its segments after 4 tries")

    # the chains' first bands: their vmid frequency extrapolated (period linear in the
    # code) from the loads deck's bare-ring probes, every segment sized for 0.75 of it
    # (the ring at vt = 0 runs ~0.77 of its vmid frequency), the step for 1.2 of it
    pr = sorted((int(c), 1 / f) for c, f in loads["f_vmid_probes"].items())
    if len(pr) < 2:
        raise DeckError("bands: the loads deck left fewer than two probes")

    def guess(code):
        (c1, p1), (c2, p2) = (pr[0], pr[1]) if code < pr[0][0] else (pr[-2], pr[-1])
        return 1 / max(p1 + (code - c1) * (p2 - p1) / (c2 - c1), 0.2 * p1)

    def chain(codes):
        """Bands in turn, each segment's estimate from the two bands before it (the bank
        steps the frequency by a few % a code): two chains run side by side."""
        got = {}
        for k, c in enumerate(codes):
            if k == 0:
                g = guess(c)
                got[c] = run(c, [0.75 * g] * len(pts), f_fast=1.2 * g)
                continue
            if k == 1:
                fe = got[codes[0]]
            else:
                a, b = np.array(got[codes[k - 2]]), np.array(got[codes[k - 1]])
                fe = list(b * b / a)
            got[c] = run(c, fe)
        return got

    with ThreadPoolExecutor(2) as ex:
        up = ex.submit(chain, list(range(0, 16)))      # code 0 the fastest
        dn = ex.submit(chain, list(range(31, 15, -1)))
        curves = {**up.result(), **dn.result()}
    f_band = [list(map(float, curves[c])) for c in range(32)]
    for c, row in enumerate(f_band):
        if any(b <= a for a, b in zip(row, row[1:])):
            raise DeckError(f"bands: band {c} does not rise with vt: {row}")
    return {"runs": runs, "f_band": f_band}


# ---- start-up: the bias from en rising, the ring at its vbn, vbp over time -------------

# The logic's fixed state timing, in reference periods from the edge on which en rises
# (rtl/seq.sv at rtl/elaqon_ctrl.sv's parameters).  freqcnt counts both fb edges, so a
# window that counts W lasts W/2 cycles (P2); a count window is a preset cycle, W/2
# cycles, the close and the evaluation:
#   START   1 (ring on) + START_WAIT 16 + 4 windows of W_START 112 (56 cycles, 59 each):
#           253 (the logic bench's cold starts took three to five windows over the three
#           parameter files and ratios, four at most of them)
#   BAND    4 (the first trial is START's last count) + 4 trials of W_SRCH 112 (61 each): 248
#   TRIM    2 x (GUARD 80 + W_TRIM 448 / 2 + 3) + 1: 615
#   PLACE   46: bandsearch's placing and gaintrim's division, GUARD_PL 32 inside them
# cal falls (the bias's coarse filters' short opens) at the end of PLACE, 1162 periods
# (2.324 us) after en with START's four windows: the logic bench's cold starts print it
# as cal_cycles.
CYC_START_WIN = 1 + 16 + 3 * 59          # START's last window opens: the search's first trial
CYC_START_END = CYC_START_WIN + 59       # START ends (253)
CYC_CAL_END = CYC_START_END + (4 + 4 * 61) + (2 * (80 + 224 + 3) + 1) + 46   # 1162
T_START_WIN = CYC_START_WIN * TREF
T_START_END = CYC_START_END * TREF
T_CAL_END = CYC_CAL_END * TREF

STARTUP_NS = (1, 2, 4, 6, 8, 10, 15, 20, 25, 30, 35, 40, 50, 60, 80, 100, 130, 160, 200,
              225, 250, 275, 300, 350, 388, 400, 506, 600, 700, 850, 1000, 1250, 1500,
              1750, 2000, 2300, 2320, 2330, 2500, 2600, 2800, 3000, 3500, 4000, 5000)
T_EN = 10e-9             # en rises here
T_RING_EN = TREF         # ring_en rises one reference period after en, as the logic's START
                         # raises it (rtl/seq.sv, S_START)
STARTUP_NCYC = 6         # ring periods a start-up segment: 0.05 % is read there
STARTUP_SETTLED = 5e-4   # startup_t_0p05pct: the ring stays within 0.05 % from then on
# the step bound after the en edge: at most 2 ps over the first ns, where the bias's Newton
# iterate went NaN on larger steps ("trouble with node xb.enb" at tt_0p70v_25c with cells/bias.sp
# of 5941a63, by trap and by gear; doc/notes/bias-power-down-weak-nodes.md,
# doc/notes/modelbench-startup-step-bound.md), then 40 ps to 80 ns, over the fast start's
# one-shot (it ends by ~45 ns).  Each corner of the train is a breakpoint, after which the
# simulator's steps start small again (median 1.7 ps in a train of 10 ps, 3.5 ps in one of
# 20 ps): 10 ps here and a second train of 20 ps to 600 ns (for a short that ended on a
# slow one-shot edge ~0.28 us after en, in 069cb1f's bias: the short now opens on cal,
# T_CAL_END) made 150,000 of the bias run's 160,000 points; the five corners read the
# ring's start-up and re-enable ratios within 34 ppm of them without the second train and
# with 40 ps here (the note's last section)
EN_BOUND = ((1e-9, 2e-12), (80e-9, 40e-12))


def breakpoint_train(t0, bounds, name="vbk", node="bk"):
    """A voltage source whose pwl corners, every step of each (span, step) of bounds from
    t0 on, are breakpoints: the simulator's step cannot cross one, so its largest step
    there is that step.  1 Gohm to ground; nothing else connects to it."""
    pts, t, s = [(0.0, 0.0), (t0 - 10e-12, 0.0)], t0 - 10e-12, 0.0
    for span, step in bounds:
        while t < t0 + span - 1e-15:
            t += step
            s = 1e-3 - s
            pts.append((t, s))
    body = " ".join(f"{a:.6e} {b:g}" for a, b in pts)
    words = body.split(" ")
    lines = [" ".join(words[i:i + 16]) for i in range(0, len(words), 16)]
    return (f"{name} {node} 0 pwl(" + "\n+ ".join(lines) + ")\n"
            f"r{name} {node} 0 1g\n")


def settled_after(t, ratio, tol):
    """The first time of t after which every |ratio - 1| < tol, or None."""
    ok = [abs(r - 1) < tol for r in ratio]
    return next((t[k] for k in range(len(ratio)) if all(ok[k:])), None)


def startup(hdr, netlist, workdir, cp, *, levels, loads):
    """Run 1: the bias (vt held at vmid) with the vco's gates as its load (ring stopped),
    from its operating point with en low and cal high (disabled); en rises at T_EN,
    ring_en T_RING_EN later (the logic's START), cal falls T_CAL_END after en (the end of
    PLACE: the coarse filters' short opens); the four gates are recorded to 5 us after en,
    so that the step at the short's opening and its 0.75 us tail are seen.  Run 2: the ring at band START_BAND driven by those gates
    at the times STARTUP_NS after en, and at the bias's settled DC point (the levels deck
    at vmid, en and ring_en high), one segment each of STARTUP_NCYC periods.
    startup_ratio is each frequency over the settled one (not over the last sample, so a
    slow filter tail is seen); startup_t_0p05pct the sample after which the ring stays
    within 0.05 % of it (None where it does not by 5 us).  The ring's start-up is the
    bias's: the ring itself settles in a few periods, so freezing the gates for a segment
    of ~1-2 ns reads the bias's state."""
    wd = Path(workdir)
    _, net = nets(netlist, wd)
    vdd = float(cp["vdd"])
    runs = []
    rd = wd / "bias_tran"
    tstop = T_EN + STARTUP_NS[-1] * 1e-9 + 5e-9
    t_ren = T_EN + T_RING_EN
    body = head("start-up: bias from en rising", hdr, net) + f"""
vdd vdd 0 {{vdd}}
ven en 0 pwl(0 0 {T_EN:.4e} 0 {T_EN + 10e-12:.4e} {{vdd}})
vren ren 0 pwl(0 0 {t_ren:.4e} 0 {t_ren + 10e-12:.4e} {{vdd}})
* cal as the logic drives it: high while disabled and to the end of PLACE
vcal cal 0 pwl(0 {{vdd}} {T_EN + T_CAL_END:.5e} {{vdd}} {T_EN + T_CAL_END + 10e-12:.5e} 0)
vvt vt 0 {levels['vmid']:.6f}
vs0 fsel0 0 {{vdd}}
vs1 fsel1 0 0
xb vt en ren cal fsel0 fsel1 vf iref vbn vbp vfn vfp vtok vdd 0 bias
* iref into the pump's own reference diode (pump off, gain 0): with a source in its place
* the en edge meets a NaN in the bias (doc/notes/modelbench-bias-en-edge-nan.md)
vir iref irp 0
xcp 0 vdd 0 vdd 0 0 0 0 0 0 0 irp cpo vdd 0 cp
vcpo cpo 0 {levels['vmid']:.6f}
* the ring's gates on the four gate nodes: the vco, stopped (its en low)
xv vbn vbp vfn vfp b0 b1 b2 b3 b4 0 out vdd 0 vco
* the step bound after the en edge (EN_BOUND)
""" + breakpoint_train(T_EN, EN_BOUND) + "".join(
        f"vb{b} b{b} 0 {vdd * x}\n" for b, x in enumerate(bits(START_BAND))) + f"""
.option method=trap
.control
set wr_singlescale
set wr_vecnames
save v(vbn) v(vbp) v(vfn) v(vfp)
tran 10p {tstop:.6e} 0 0.5n
wrdata bias.dat v(vbn) v(vbp) v(vfn) v(vfp)
rusage time tranpoints
.endc
.end
"""
    # the operating point with en low (the bias powered down); where Newton fails there
    # (doc/notes/bias-op-nan-ss-cold-high-supply.md), gmin stepping first, then 1 Gohm
    # shunts (0.7 nA at the rail, far below the bias's microamperes)
    # Where the en edge itself stops the run (a NaN in the bias at ff_0p735v_m40c, whatever
    # the edge, step, method or shunt: doc/notes/modelbench-bias-en-edge-nan.md), the
    # bias starts with en high and its coarse filter capacitors held at cut-off (vbn at
    # vss, vbp at vdd, where en low leaves them) by ideal switches that open at T_EN: the
    # filter's rise from cut-off, which is the slow part (N3), without the few ns of the
    # rest turning on (cal's short still closes, as the logic drives it).
    cg_preset = body.replace(
        f"ven en 0 pwl(0 0 {T_EN:.4e} 0 {T_EN + 10e-12:.4e} {{vdd}})",
        f"ven en 0 {{vdd}}\nscgn vbn 0 swc 0 swcg\nscgp vbp vdd swc 0 swcg\n"
        f"vswc swc 0 pwl(0 1 {T_EN:.4e} 1 {T_EN + 10e-12:.4e} 0)\n"
        ".model swcg sw vt=0.5 vh=0.1 ron=1 roff=1e16")
    if cg_preset == body:
        raise DeckError("startup: the en source line was not found")
    # the en edge first (with a fast start on en, cells/bias.sp's one-shot, only this start
    # runs it), by trapezoid and then by gear; the preset only where both stop
    err, method = None, None
    gear = body.replace(".option method=trap", ".option method=gear")
    for m, text in (("en edge", body), ("en edge, gear", gear), ("cg preset", cg_preset)):
        for opt in ("", ".option noopiter\n", ".option rshunt=1e9\n"):
            try:
                sim(text.replace(".control\n", opt + ".control\n", 1), rd, "bias_tran", runs)
                method = m
                break
            except spice.SimError as e:
                err = e
        if method:
            break
    else:
        raise err
    t, gates = read_cols(rd / "bias.dat", 4, "bias_tran")
    vbn = gates[0]
    if method.startswith("en edge") and not abs(vbn[np.searchsorted(t, T_EN) - 1]) < 0.05 * vdd:
        raise DeckError("startup: vbn not low before en rises (the bias is not off)")
    if t[-1] < tstop * 0.999:
        raise DeckError(f"startup: the bias run ends at {t[-1]:g} s, not {tstop:g} s")
    ts = [T_EN + x * 1e-9 for x in STARTUP_NS]
    pts = [tuple(float(np.interp(x, t, g)) for g in gates) for x in ts]
    settled = gate_points(levels, [levels["vmid"]])[0]
    pts.append(settled)
    # segments: 3 ns for the first samples (the ring may still be slow), then ~1-2 ns
    fe = [1.5e9 if x < 10 else 3e9 for x in STARTUP_NS] + [3e9]
    f = ring_run(hdr, net, wd / "ring", "ring", vdd, START_BAND, pts, gate_rs(levels), fe,
                 f"cl out 0 {loads['ceq']:.6e}", runs, slow_ok=range(len(STARTUP_NS)),
                 ncyc=STARTUP_NCYC)
    ratio = [float(x / f[-1]) for x in f[:-1]]
    # a sample with no two edges in its segment reads 0.0: the ring is stopped or slower
    # than 1 / (segment length) there; its bound is kept for the log
    seg_len = [s[1] - s[2] for s in ring_segments(fe, len(pts), ncyc=STARTUP_NCYC)]
    stopped = [STARTUP_NS[k] for k, x in enumerate(f[:-1]) if x == 0.0]
    bound = max((1 / (seg_len[k] * f[-1]) for k, x in enumerate(f[:-1]) if x == 0.0),
                default=0.0)
    t_s = [x * 1e-9 for x in STARTUP_NS]
    t1 = settled_after(t_s, ratio, 0.01)
    if t1 is None:
        raise DeckError(f"startup: the ring is not within 1 % of its settled frequency "
                        f"{STARTUP_NS[-1]} ns after en (ratio {ratio[-1]:.4f})")
    return {"runs": runs, "startup_t": t_s, "startup_ratio": ratio,
            "startup_f_settled": float(f[-1]), "startup_t_1pct": t1,
            **{f"startup_{k}": v for k, v in cal_errors(t_s, ratio).items()},
            "startup_t_0p05pct": settled_after(t_s, ratio, STARTUP_SETTLED),
            "startup_stopped_ns": stopped, "startup_stopped_ratio_bound": bound,
            "startup_method": method, "startup_t_ring_en": T_RING_EN,
            **{f"startup_{g}_end_dev": float(gates[k][-1] - settled[k])
               for k, g in enumerate(GATES)}}


def cal_errors(t_s, ratio, step=True):
    """The ring's frequency error (%, against its settled value) at the logic's marks, from
    samples t_s (s after en) and ratio: err_win_pct where the band search's first window
    opens (START's last count), err_pct at the end of START, err_cal_pct just before the
    short opens (the last sample before T_CAL_END), step_pct the largest |error| after it,
    signed (step False: samples up to the opening only, no step)."""
    t = np.asarray(t_s, float)
    e = 100 * (np.asarray(ratio, float) - 1)
    before = np.nonzero(t < T_CAL_END)[0]
    after = np.nonzero(t > T_CAL_END)[0]
    if not len(before) or (step and not len(after)):
        raise DeckError("cal_errors: no samples each side of the short's opening")
    out = {"err_win_pct": float(np.interp(T_START_WIN, t, e)),
           "err_pct": float(np.interp(T_START_END, t, e)),
           "err_cal_pct": float(e[before[-1]])}
    if step:
        k = after[np.argmax(np.abs(e[after]))]
        out.update(step_pct=float(e[k]), step_t=float(t[k]))
    return out


# ---- re-enable: the start-up deck after a 1 us disable (the short re-armed by it) -------

T_OFF = 10e-9            # en falls here, from the settled (locked) state
T_DISABLE = 1e-6         # en low this long, cal high with it (rtl/seq.sv, S_OFF)
# the re-enable's samples end before the short opens: from there on the gates follow the
# start-up deck's (the same state at the end of PLACE), whose step the model takes
REENABLE_NS = tuple(x for x in STARTUP_NS if x * 1e-9 < T_CAL_END)


def reenable(hdr, netlist, workdir, cp, *, levels, loads):
    """As startup, but from the settled bias (en high, cal low: the operating point the
    loop runs on), then en low for T_DISABLE from T_OFF with cal high (the logic's OFF),
    then en high again with cal high to the end of PLACE (T_CAL_END after en), ring_en
    T_RING_EN after en; the ring on the gates at REENABLE_NS after the re-enable (the
    start-up's samples up to the short's opening; after it the gates follow the start-up
    deck's), against its settled frequency (the levels deck at vmid).  reenable_err_pct:
    the error at the end of START, where the band search takes its first count; the aim
    is within 0.05 %
    before that count (reenable_err_win_pct, where its window opens)."""
    wd = Path(workdir)
    _, net = nets(netlist, wd)
    vdd = float(cp["vdd"])
    runs = []
    rd = wd / "bias_tran"
    t_en = T_OFF + T_DISABLE
    tstop = t_en + REENABLE_NS[-1] * 1e-9 + 5e-9
    t_ren = t_en + T_RING_EN
    body = head("re-enable: bias after a 1 us disable", hdr, net) + f"""
vdd vdd 0 {{vdd}}
ven en 0 pwl(0 {{vdd}} {T_OFF:.5e} {{vdd}} {T_OFF + 10e-12:.5e} 0 {t_en:.5e} 0 {t_en + 10e-12:.5e} {{vdd}})
vren ren 0 pwl(0 {{vdd}} {T_OFF:.5e} {{vdd}} {T_OFF + 10e-12:.5e} 0 {t_ren:.5e} 0 {t_ren + 10e-12:.5e} {{vdd}})
* cal as the logic drives it: low while locked, high from the disable to the end of PLACE
vcal cal 0 pwl(0 0 {T_OFF:.5e} 0 {T_OFF + 10e-12:.5e} {{vdd}} {t_en + T_CAL_END:.5e} {{vdd}} {t_en + T_CAL_END + 10e-12:.5e} 0)
vvt vt 0 {levels['vmid']:.6f}
vs0 fsel0 0 {{vdd}}
vs1 fsel1 0 0
xb vt en ren cal fsel0 fsel1 vf iref vbn vbp vfn vfp vtok vdd 0 bias
vir iref irp 0
xcp 0 vdd 0 vdd 0 0 0 0 0 0 0 irp cpo vdd 0 cp
vcpo cpo 0 {levels['vmid']:.6f}
* the ring's gates on the four gate nodes: the vco, stopped (its en low)
xv vbn vbp vfn vfp b0 b1 b2 b3 b4 0 out vdd 0 vco
* the step bound after each en edge (EN_BOUND)
""" + breakpoint_train(T_OFF, EN_BOUND, "vbk0", "bk0") + breakpoint_train(
        t_en, EN_BOUND) + "".join(
        f"vb{b} b{b} 0 {vdd * x}\n" for b, x in enumerate(bits(START_BAND))) + f"""
.option method=trap
.control
set wr_singlescale
set wr_vecnames
save v(vbn) v(vbp) v(vfn) v(vfp)
tran 10p {tstop:.6e} 0 0.5n
wrdata bias.dat v(vbn) v(vbp) v(vfn) v(vfp)
rusage time tranpoints
.endc
.end
"""
    gear = body.replace(".option method=trap", ".option method=gear")
    err, method = None, None
    for m, text in (("trap", body), ("gear", gear)):
        for opt in ("", ".option noopiter\n", ".option rshunt=1e9\n"):
            try:
                sim(text.replace(".control\n", opt + ".control\n", 1), rd, "bias_tran", runs)
                method = m
                break
            except spice.SimError as e:
                err = e
        if method:
            break
    else:
        raise err
    t, gates = read_cols(rd / "bias.dat", 4, "reenable bias_tran")
    if t[-1] < tstop * 0.999:
        raise DeckError(f"reenable: the bias run ends at {t[-1]:g} s, not {tstop:g} s")
    k_low = np.searchsorted(t, t_en) - 1
    if not abs(gates[0][k_low]) < 0.05 * vdd:
        raise DeckError("reenable: vbn not at vss before en rises again (the holds)")
    ts = [t_en + x * 1e-9 for x in REENABLE_NS]
    pts = [tuple(float(np.interp(x, t, g)) for g in gates) for x in ts]
    settled = gate_points(levels, [levels["vmid"]])[0]
    pts.append(settled)
    fe = [1.5e9 if x < 10 else 3e9 for x in REENABLE_NS] + [3e9]
    f = ring_run(hdr, net, wd / "ring", "ring", vdd, START_BAND, pts, gate_rs(levels), fe,
                 f"cl out 0 {loads['ceq']:.6e}", runs, slow_ok=range(len(REENABLE_NS)),
                 ncyc=STARTUP_NCYC)
    ratio = [float(x / f[-1]) for x in f[:-1]]
    t_s = [x * 1e-9 for x in REENABLE_NS]
    return {"runs": runs, "reenable_t": t_s, "reenable_ratio": ratio,
            "reenable_method": method,
            "reenable_vbn_low": float(gates[0][k_low]), "reenable_vbp_low": float(gates[1][k_low]),
            **{f"reenable_{k}": v for k, v in cal_errors(t_s, ratio, step=False).items()}}


# ---- the pump: current per code, over vt, mismatch over seeds, the pfd + cp pair -------

PUMP_CODE = 32           # code of the seeds' screen, the pair transients and the kick and
                         # leakage decks: 16 uA at 0.5 uA a code, as code 16 of the 1.0 uA LSB
PUMP_VT_CODES = (1, 16, 32, 63)   # 0.5, 8, 16 and 31.5 uA: the least step to the top


T_STATE = 40e-9          # each pump state held this long (quasi-static, gear): at
T_STATE_CODES = T_STATE  # ss_0p665v_125c a state still moved 0.12 % in 5 ns after 15 ns


def _states_deck(title, hdr, net, iref, vdd, states, mc=0, seed=None, extra="",
                 hold=T_STATE):
    """The pump (the first instance, so that a seed draws the same offsets as in the pair
    deck, where the pfd follows it) stepped through `states` [(code, mode, vout)] -- mode
    1 up, 0 down, 2 both off -- each held `hold`, pins switched with 20 ps edges as the
    pfd drives them.  A DC operating point a state would cost a gmin-stepping solve each
    (Newton from zero fails on the pump's servo loops); held states settle to within a
    few 1e-5 (the deck checks it).  Gear integration: trapezoidal rings point to point in
    a current read through an ideal source."""
    def src(name, vals):
        pts = [(0.0, vals[0])]
        for k in range(1, len(vals)):
            if vals[k] != vals[k - 1]:
                pts += [(k * hold, vals[k - 1]), (k * hold + 20e-12, vals[k])]
        return f"{name} 0 {pwl(pts)}"
    lines = [src(f"vg{b} g{b}", [vdd * ((c >> b) & 1) for c, _, _ in states])
             for b in range(GAIN_BITS)]
    lines += [src("vup cu", [vdd * (m == 1) for _, m, _ in states]),
              src("vupb cub", [vdd * (m != 1) for _, m, _ in states]),
              src("vdn cd", [vdd * (m == 0) for _, m, _ in states]),
              src("vdnb cdb", [vdd * (m != 0) for _, m, _ in states]),
              src("vout out", [v for _, _, v in states])]
    tstop = len(states) * hold
    return head(title, hdr, net, mc=mc, seed=seed) + f"""
vdd vdd 0 {{vdd}}
iref vdd iref {iref:.6e}
ven en 0 {{vdd}}
""" + "\n".join(lines) + f"""
xcp cu cub cd cdb g0 g1 g2 g3 g4 g5 en iref out vdd 0 cp
{extra}
.option method=gear
.control
set wr_singlescale
set wr_vecnames
tran 0.1n {tstop:.6e} 0 0.5n
wrdata states.dat i(vout)
rusage time tranpoints
.endc
.end
"""


def _rc_pins(text):
    """The states deck with each driven pin of the pump through 100 ohm and 2 fF, as
    benches/blocks/cp.sp drives them: an ideal source straight on a gate stalled a seed's
    run 32 ps in at ff_0p735v_m40c ("trouble with node vdnb#branch", cells of 04dbdfb)."""
    pins = tuple(f"g{b}" for b in range(GAIN_BITS)) + ("cu", "cub", "cd", "cdb")
    out = []
    for line in text.split("\n"):
        w = line.split()
        if len(w) >= 3 and w[0].startswith("v") and w[1] in pins and w[2] == "0":
            p = w[1]
            out.append(" ".join([w[0], p + "_s"] + w[2:]))
            out.append(f"r{p}_s {p}_s {p} 100")
            out.append(f"c{p}_s {p} 0 2f")
        else:
            out.append(line)
    return "\n".join(out)


def _states_sim(text, rd, name, runs, rc_first=False):
    """A states deck, its maximum step 0.5 ns, then 0.2 and 0.1 ns where a run stalls (at
    ff_0p735v_m40c one stalled at an up-to-off step: "trouble with node iref"), and last
    at 0.5 ns with the pins driven through 100 ohm and 2 fF (_rc_pins).  rc_first (the
    mismatch seeds): that last try first.  A stalled try runs for minutes before it stops
    (seed 24 at tt: three stalled tries, ~14 minutes on a shared machine, then the RC pins
    in 3 s), and on a held state the RC pins move the currents by ~2e-6 of their value
    (seed 1 at tt, both ways: 16.14328 against 16.14324 uA up)."""
    err = None
    tries = (("0.5n", False), ("0.2n", False), ("0.1n", False), ("0.5n", True))
    if rc_first:
        tries = tries[-1:] + tries[:-1]
    for tm, rc in tries:
        try:
            t = text.replace(" 0 0.5n\n", f" 0 {tm}\n", 1)
            return sim(_rc_pins(t) if rc else t, rd, name, runs)
        except spice.SimError as e:
            if "too small" not in str(e):
                raise
            err = e
    raise err


def _states_read(path, n, where, hold=T_STATE):
    """The pump's output current in each held state: the mean over the state's last 3 ns,
    positive into out (up).  A state whose mean 5 ns earlier differs by more than 2e-3
    (or 1 nA) is not settled: DeckError.  2e-3, not 1e-3: the degenerated pump of 46f5d45
    settles more slowly through its replica servo, and at ss_0p665v_125c its state 110
    still moved 0.10 % over those 5 ns; 0.2 % of the code's current is far inside the
    loop-gain error the model's rows can see."""
    t, (i,) = read_cols(path, 1, where)
    if t[-1] < n * hold * 0.999:
        raise DeckError(f"{where}: the run ends at {t[-1]:g} s")
    out = []
    for k in range(n):
        a = (t > (k + 1) * hold - 3e-9) & (t < (k + 1) * hold)
        b = (t > (k + 1) * hold - 8e-9) & (t < (k + 1) * hold - 5e-9)
        if a.sum() < 2 or b.sum() < 2:
            raise DeckError(f"{where}: state {k} holds too few points")
        x, y = i[a].mean(), i[b].mean()
        if abs(x - y) > max(2e-3 * abs(x), 1e-9):
            raise DeckError(f"{where}: state {k} not settled ({y:g} then {x:g} A)")
        # i(vout) is the current from out through the source to ground: what the pump
        # sources into out (up) reads positive
        out.append(x)
    return np.array(out)


def pump(hdr, netlist, workdir, cp, *, levels):
    """icp_up, icp_dn per gain code at vmid, and over vt 0.2-0.5 V at PUMP_VT_CODES (nominal,
    iref an ideal source of the bias's measured iref); the up/down mismatch of mc_seeds
    seeds at PUMP_CODE over vt 0.2-0.5 V (DC); the pfd + cp pair in transient at zero input
    offset (both pfd inputs on one reference node), nominal and for the two seeds of the
    largest |mismatch| at vmid: t_reset, q_pair, the pair's power, each seed's charge.
    Signs: up current sources into out, down sinks from it (both given positive);
    mismatch is (up - dn) / mean; a pair charge is the charge into out a reference cycle
    (positive raises vt)."""
    from concurrent.futures import ThreadPoolExecutor
    wd = Path(workdir)
    full, net = nets(netlist, wd)
    vdd = float(cp["vdd"])
    vmid = levels["vmid"]
    iref = levels["iref"]
    runs = []
    vts = [round(0.2 + 0.05 * k, 3) for k in range(7)]

    # -- nominal: every code at vmid (up, both off, then down), then a few codes over vt
    def window(code):     # up over vt rising, both off, then down over vt falling
        return ([(code, 1, v) for v in vts] + [(code, 2, vts[-1])]
                + [(code, 0, v) for v in reversed(vts)])

    nc, top = GAIN_CODES, GAIN_CODES - 1
    states = ([(c, 1, vmid) for c in range(nc)] + [(top, 2, vmid)]
              + [(c, 0, vmid) for c in reversed(range(nc))])
    for c in PUMP_VT_CODES:
        states += window(c)
    _states_sim(_states_deck("pump: current per code and over vt", hdr, net, iref, vdd,
                             states, hold=T_STATE_CODES), wd / "codes", "codes", runs)
    i = _states_read(wd / "codes" / "states.dat", len(states), "codes", hold=T_STATE_CODES)
    icp_up = [float(i[c]) for c in range(nc)]
    icp_dn = [float(-i[2 * nc - c]) for c in range(nc)]
    # code 0 turns every bit off: what flows is the off pump's leakage (0.11 uA up at
    # ff_0p735v_125c), which may come out of either sign (-0.04 nA up at ff_0p735v_m40c);
    # the parameter file holds currents >= 0, and the trim never sets code 0 (it clamps to
    # 1..63): a negative code-0 current under 1 % of code 1's is kept as 0, the measured
    # one goes to the log
    code0 = (icp_up[0], icp_dn[0])
    for i0, i1, name in ((icp_up[0], icp_up[1], "up"), (icp_dn[0], icp_dn[1], "down")):
        if i0 < -0.01 * abs(i1):
            raise DeckError(f"pump: code 0 carries {i0:g} A {name} (code 1: {i1:g} A)")
    icp_up[0], icp_dn[0] = max(icp_up[0], 0.0), max(icp_dn[0], 0.0)
    if not all(v > 0 for v in icp_dn[1:] + icp_up[1:]) or icp_up[top] <= icp_up[1]:
        raise DeckError(f"pump: currents not rising with the code (up {icp_up[:3]}..., "
                        f"dn {icp_dn[:3]}...)")
    # every code above the one before, both ways (a bit that adds nothing or too little:
    # the binary weights of cells/cp.sp; steps of 0.494-0.498 uA at tt, code 31 to 32 too)
    for name, cur in (("up", icp_up), ("down", icp_dn)):
        drop = [c for c in range(2, nc) if cur[c] <= cur[c - 1]]
        if drop:
            c = drop[0]
            raise DeckError(f"pump: {name} current not rising at code {c} "
                            f"({cur[c - 1]:g} then {cur[c]:g} A)")
    # up and down both off at code 63: what flows is leakage, judged against the pump's
    # own least step (code 1), whatever its LSB (cells/cp.sp sets it)
    if abs(i[nc]) > 0.02 * min(icp_up[1], icp_dn[1]):
        raise DeckError(f"pump: {i[nc]:g} A with up and down both off (code 1: "
                        f"{icp_up[1]:g} A up, {icp_dn[1]:g} A down)")
    out = {"runs": runs, "icp_up": icp_up, "icp_dn": icp_dn, "pump_code": PUMP_CODE,
           "icp_code0_measured": list(code0)}
    worst_vt = 0.0
    for j, c in enumerate(PUMP_VT_CODES):
        seg = i[2 * nc + 1 + 15 * j: 2 * nc + 1 + 15 * (j + 1)]
        up, dn = seg[:7], -seg[8:][::-1]
        m = 2 * (up - dn) / (up + dn)
        out[f"mismatch_window_code{c}"] = float(m[np.argmax(np.abs(m))])
        worst_vt = max(worst_vt, float(np.max(np.abs(m))))
    out["mismatch_nominal_window_max"] = worst_vt

    # -- seeds: mc = 1, each its own run and .option seed, unfolded; up, both off and down
    # at vmid.  Newton from zero fails on the pump (gmin stepping, ~2 s a run): the
    # nominal pump's own operating point, from an unfolded run, is every seed's .nodeset
    nseed = int(cp["mc_seeds"])
    st = [(PUMP_CODE, 1, vmid), (PUMP_CODE, 2, vmid), (PUMP_CODE, 0, vmid)]
    text = _states_deck("pump: nominal operating point, unfolded", hdr, full, iref, vdd, st)
    text = text.replace("tran 0.1n", "op\nset filetype=ascii\nwrite op.raw\n* tran 0.1n")
    text = text.replace("wrdata states.dat i(vout)", "")
    sim(text, wd / "op", "op", runs)
    names, vals = spice.read_raw_last(wd / "op" / "op.raw")
    guess = [f"v({a})={b:.6f}" for a, b in zip(names, vals) if a.lower().startswith("xcp.")]
    if not guess:
        raise DeckError("pump: the nominal operating point holds no pump node")
    nodeset = "".join(f".nodeset {' '.join(guess[k:k + 8])}\n" for k in range(0, len(guess), 8))

    def screen(k):
        _states_sim(_states_deck(f"pump: seed {k}", hdr, full, iref, vdd, st, mc=1, seed=k,
                                 extra=nodeset), wd / f"seed{k:02d}", "seed", runs,
                    rc_first=True)
        i = _states_read(wd / f"seed{k:02d}" / "states.dat", len(st), f"seed {k}")
        up, dn = i[0], -i[2]
        return float(2 * (up - dn) / (up + dn)), float((up + dn) / 2)

    with ThreadPoolExecutor(2) as ex:
        seeds = list(ex.map(screen, range(1, nseed + 1)))
    mids = [s[0] for s in seeds]
    order = sorted(range(nseed), key=lambda j: -abs(mids[j]))
    out["mismatch_seeds_vmid"] = mids
    out["icp_seeds_vmid"] = [s[1] for s in seeds]

    # -- the pair in transient: nominal (folded) and the two worst seeds (mc = 1); the
    # pump is the first instance, as in the screen, so a seed draws the same offsets
    def pair(tag, netp, mc, seed, tmax):
        rdk = wd / f"pair_{tag}"
        b = head(f"pump: pfd + cp pair, {tag}", hdr, netp, mc=mc, seed=seed) + f"""
vdd vdd 0 {{vdd}}
iref vdd iref {iref:.6e}
ven en 0 {{vdd}}
""" + "".join(f"vg{k} g{k} 0 {vdd * x}\n" for k, x in enumerate(bits(PUMP_CODE, GAIN_BITS))) + f"""
vout out 0 {vmid:.6f}
vref0 refe 0 pulse(0 {vdd} 0.5n 20p 20p 0.98n 2n)
rref refe ref 100
cref ref 0 2f
xcp pu pub pd pdb g0 g1 g2 g3 g4 g5 en iref out vdd 0 cp
xpfd ref ref 0 pu pub pd pdb near vdd 0 pfd
{nodeset if mc else ""}
.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 1p 6.3n 0 {tmax}
meas tran pr_q1 integ i(vout) from=2.3n to=4.3n
meas tran pr_q2 integ i(vout) from=4.3n to=6.3n
meas tran pr_idd avg i(vdd) from=2.3n to=6.3n
wrdata pair.dat v(pu) v(pd)
rusage time tranpoints
.endc
.end
"""
        if mc:       # a seed: one measured cycle (the nominal pair's two agree to 0.01 fC)
            b = b.replace("tran 1p 6.3n", "tran 1p 4.3n").replace(
                "meas tran pr_q2 integ i(vout) from=4.3n to=6.3n",
                "meas tran pr_q2 integ i(vout) from=2.3n to=4.3n").replace(
                "meas tran pr_idd avg i(vdd) from=2.3n to=6.3n",
                "meas tran pr_idd avg i(vdd) from=2.3n to=4.3n")
        stop = "4.3n" if mc else "6.3n"
        # smaller steps where one stalls; where the operating point is not found, gmin
        # stepping first (noopiter: the solution carries no added conductance; at
        # ss_0p665v_m40c the 6-bit cell's seed 11 met "initial timepoint: trouble with node
        # iref" from the nominal nodeset: doc/notes/cp-six-bit-gain.md)
        err, opt = None, ""
        steps = list(dict.fromkeys((tmax, "2p", "1p")))
        while steps:
            tm = steps[0]
            try:
                v = sim(b.replace(f"tran 1p {stop} 0 {tmax}", f"tran 1p {stop} 0 {tm}")
                        .replace(".option method=trap", ".option method=trap" + opt, 1),
                        rdk, "pair", runs)
                break
            except spice.SimError as e:
                err = e
                if re.search(r"(?i)operating point|initial timepoint|transient op failed",
                             str(e)) and not opt:
                    opt = " noopiter"
                else:
                    steps.pop(0)
        else:
            raise err
        q1, q2, idd = need(v, ["pr_q1", "pr_q2", "pr_idd"], f"pair {tag}")
        # i(vout): from out through the source, i.e. the charge the pump puts into out
        q = (q1 + q2) / 2
        t, (pu, pd) = read_cols(rdk / "pair.dat", 2, f"pair {tag}")
        w = []
        for sig in (pu, pd):
            r = edges(t, sig, vdd / 2, 0.3e-9, t[-1])
            f = spice_falls(t, sig, vdd / 2, 0.3e-9, t[-1])
            if len(r) < 2 or len(f) < 2:
                raise DeckError(f"pair {tag}: up/dn pulses not seen ({len(r)}, {len(f)})")
            w.append(float(np.mean([f[f > x][0] - x for x in r[-2:]])))
        return q, w, -idd * vdd

    with ThreadPoolExecutor(3) as ex:
        jobs = [ex.submit(pair, "nominal", net, 0, None, "2p")] + \
               [ex.submit(pair, f"seed{j + 1:02d}", full, 1, j + 1, "5p") for j in order[:2]]
        (q0, w0, p0), *worst = [j.result() for j in jobs]
    out["t_reset"] = float(np.mean(w0))
    out["t_up_pulse"], out["t_dn_pulse"] = w0
    out["q_pair"] = float(q0)
    out["p_pair"] = float(p0)
    i_code = (icp_up[PUMP_CODE] + icp_dn[PUMP_CODE]) / 2
    # the worst seed: of the two screened, the one whose pair charge strays most from the
    # nominal pair's; its mismatch is its DC one at vmid
    k = max(range(2), key=lambda j: abs(worst[j][0] - q0))
    out["mismatch_worst"] = float(mids[order[k]])
    out["mismatch_worst_seed"] = order[k] + 1
    out["q_pair_seeds"] = {str(order[j] + 1): float(worst[j][0]) for j in range(2)}
    out["offset_worst_seed_s"] = float(-worst[k][0] / i_code)
    out["offset_nominal_s"] = float(-q0 / i_code)
    return out


def spice_falls(t, v, level, t0, t1):
    from model import measure
    e = measure.crossings(t, v, level, rising=False)
    return e[(e >= t0) & (e <= t1)]


# ---- the lock point of the band curves -------------------------------------------------

def lock_point(vt_grid, f_band, f=F_TARGET, vmid=None, vdd=0.7):
    """The band whose curve holds f nearest vmid, and the vt there, on the model's own
    interpolation of the curves (model.zloop.BandCurves, PCHIP): (band, vt).  DeckError
    when no band holds f inside the grid."""
    from types import SimpleNamespace
    from model.zloop import BandCurves
    vmid = vmid if vmid is not None else vt_grid[len(vt_grid) // 2]
    curves = BandCurves(SimpleNamespace(vt_grid=list(vt_grid), f_band=f_band, vdd=vdd))
    best = None
    for b, row in enumerate(f_band):
        if not row[0] <= f <= row[-1]:
            continue
        vt = curves.vt_for(b, f)
        if best is None or abs(vt - vmid) < abs(best[1] - vmid):
            best = (b, vt)
    if best is None:
        raise DeckError(f"no band holds {f / 1e9:.3f} GHz over vt {vt_grid[0]}-{vt_grid[-1]} V")
    return best


# ---- the release kick: pfd + cp + lf ----------------------------------------------------

I_INJ = 10e-6            # the kick deck's charge injection into vt (benches/loop.py's): 10 uA,
INJ_WIDTH = 100e-12      # a trapezoid of 100 ps from its start to its fall's start, 10 ps
INJ_EDGE = 10e-12        # edges: Q_INJ 1 fC
Q_INJ = I_INJ * INJ_WIDTH
T_INJ0 = 40e-9           # after the kick's window: two periods, + then -
T_INJ_PERIOD = 2e-9
T_INJ_END = T_INJ0 + 2 * T_INJ_PERIOD


def kick(hdr, netlist, workdir, cp, *, levels, vt_lock):
    """The filter held at vt_lock (hold high, pump off, pfd reset; the held node preset
    through an ideal switch that opens at 1 ns), then pump_en, pfd_rst and hold released
    together at 3 ns with no reference or feedback edge.  q_kick is the change of the
    filter's charge, (C2 + c_vt) dvt + C1 dvc1, from 3 ns to 40 ns (R1 C2 ~4 ns).

    c_vt, the vt node's own capacitance (the switches' and the pump's drains, wires: what
    C2 does not hold), as benches/loop.py's pump deck reads it: from 40 ns, two periods of
    2 ns with no edge, an ideal source puts Q_INJ into vt in the first and takes it out in
    the second (10 uA trapezoids of 100 ps at each period's middle).  The count C2 dvt +
    C1 dvc1 over each falls short of the charge put in by c_vt dvt; the pair's difference
    cancels the node's leakage: c_vt = (2 Q_INJ - (dq+ - dq-))/(dvt+ - dvt-)."""
    wd = Path(workdir)
    full, net = nets(netlist, wd)
    vdd = float(cp["vdd"])
    lfv = lf_values(Path(full).read_text(), cp)
    runs = []
    rd = wd / "kick"
    t_rel = 3e-9
    inj_pwl = " ".join(
        f"{t:.6e} {sg * x * I_INJ:.6e}" for k, sg in ((0, 1), (1, -1))
        for tm in [T_INJ0 + (k + 0.5) * T_INJ_PERIOD - 0.5 * INJ_WIDTH]
        for t, x in ((tm, 0), (tm + INJ_EDGE, 1), (tm + INJ_WIDTH, 1),
                     (tm + INJ_WIDTH + INJ_EDGE, 0)))
    body = head("release kick: pfd + cp + lf", hdr, net) + f"""
vdd vdd 0 {{vdd}}
iref vdd iref {levels['iref']:.6e}
""" + "".join(f"vg{k} g{k} 0 {vdd * x}\n" for k, x in enumerate(bits(PUMP_CODE, GAIN_BITS))) + f"""
vpen pump_en 0 pwl(0 0 {t_rel:.4e} 0 {t_rel + 10e-12:.4e} {vdd})
vrst rst 0 pwl(0 {vdd} {t_rel:.4e} {vdd} {t_rel + 10e-12:.4e} 0)
vhold hold 0 pwl(0 {vdd} {t_rel:.4e} {vdd} {t_rel + 10e-12:.4e} 0)
vforce force 0 0
vvf vf 0 {levels['vmid']:.6f}
xcp pu pub pd pdb g0 g1 g2 g3 g4 g5 pump_en iref cpo vdd 0 cp
xpfd 0 0 rst pu pub pd pdb near vdd 0 pfd
xlf cpo vt hold force vf vdd 0 lf
vpre pre 0 {vt_lock:.6f}
spre pre vt swc 0 swpre
vswc swc 0 pwl(0 1 1n 1 1.01n 0)
.model swpre sw vt=0.5 vh=0.1 ron=1 roff=1e16
iinj 0 vt pwl(0 0 {inj_pwl})
.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 1p {T_INJ_END * 1e9:g}n 0 20p
meas tran kk_vt0 find v(vt) at={t_rel:.4e}
meas tran kk_vc0 find v(xlf.vc1) at={t_rel:.4e}
meas tran kk_vt1 find v(vt) at=40n
meas tran kk_vc1 find v(xlf.vc1) at=40n
meas tran kk_vtmin min v(vt) from={t_rel:.4e} to=40n
meas tran kk_vtmax max v(vt) from={t_rel:.4e} to=40n
meas tran kk_vtavg avg v(vt) from={t_rel:.4e} to=40n
meas tran kk_vcavg avg v(xlf.vc1) from={t_rel:.4e} to=40n
meas tran kk_ivt0 find v(vt) at=40n
meas tran kk_ivc0 find v(xlf.vc1) at=40n
meas tran kk_ivt1 find v(vt) at={T_INJ0 + T_INJ_PERIOD:.4e}
meas tran kk_ivc1 find v(xlf.vc1) at={T_INJ0 + T_INJ_PERIOD:.4e}
meas tran kk_ivt2 find v(vt) at={T_INJ_END:.4e}
meas tran kk_ivc2 find v(xlf.vc1) at={T_INJ_END:.4e}
rusage time tranpoints
.endc
.end
"""
    # tries: as written; gear, or 5 ps steps, where the release stalls the run
    # ("trouble with node iref" at ff_0p735v_m40c); gear at 1 ps steps (ss_0p665v_m40c
    # stalled at 5 and 20 ps, and with the bias's own iref in place of the ideal source);
    # where the operating point fails without them (ss_0p665v_m40c), 1 Gohm shunts from
    # every node, whose current out of vt and C1's node over the window is then added
    # back to the filter's charge (v/1 Gohm, from the nodes' mean voltages: ~0.03 fC)
    gear = body.replace(".option method=trap", ".option method=gear")
    sh = ".option rshunt=1e9\n.control\n"
    tr = f"tran 1p {T_INJ_END * 1e9:g}n 0 "
    tries = [(body, 0), (gear, 0), (body.replace(tr + "20p", tr + "5p"), 0),
             (gear.replace(tr + "20p", tr + "1p"), 0),
             (gear.replace(".control\n", sh, 1), 1e9),
             (gear.replace(".control\n", sh, 1).replace(tr + "20p", tr + "1p"), 1e9)]
    err, op_failed = None, False
    for text, rsh in tries:
        if op_failed and not rsh:
            continue                    # no operating point without the shunts: skip on
        try:
            v = sim(text, rd, "kick", runs)
            break
        except spice.SimError as e:
            err = e
            op_failed = op_failed or bool(re.search(
                r"(?i)operating point|initial timepoint|transient solution failed", str(e)))
    else:
        raise err
    vt0, vc0, vt1, vc1, vmin, vmax = need(
        v, ["kk_vt0", "kk_vc0", "kk_vt1", "kk_vc1", "kk_vtmin", "kk_vtmax"], "kick")
    if abs(vt0 - vt_lock) > 2e-3:
        raise DeckError(f"kick: held vt {vt0:g} V, preset {vt_lock:g} V")
    iv = need(v, [f"kk_i{x}{k}" for k in range(3) for x in ("vt", "vc")], "kick")
    ivt, ivc = iv[0::2], iv[1::2]
    dq = [lfv["c2"] * (ivt[k + 1] - ivt[k]) + lfv["c1"] * (ivc[k + 1] - ivc[k]) for k in (0, 1)]
    dv = [ivt[k + 1] - ivt[k] for k in (0, 1)]
    if not dv[0] - dv[1] > 0:
        raise DeckError(f"kick: vt did not follow the injected charge ({dv[0]:g}, {dv[1]:g} V)")
    c_vt = (2 * Q_INJ - (dq[0] - dq[1])) / (dv[0] - dv[1])
    if not 0 <= c_vt < lfv["c2"]:
        raise DeckError(f"kick: the vt node's capacitance {c_vt * 1e15:.2f} fF, not within "
                        f"0-{lfv['c2'] * 1e15:.0f} fF")
    q = (lfv["c2"] + c_vt) * (vt1 - vt0) + lfv["c1"] * (vc1 - vc0)
    if rsh:
        vta, vca = need(v, ["kk_vtavg", "kk_vcavg"], "kick")
        q += (vta + vca) / rsh * (40e-9 - t_rel)
    return {"runs": runs, "q_kick": float(q), "c_vt": float(c_vt),
            "kick_vt_step": float(vt1 - vt0),
            "kick_rshunt": rsh,
            "kick_vt_peak": float(vmin - vt0 if abs(vmin - vt0) > abs(vmax - vt0) else vmax - vt0),
            "kick_vt": vt_lock}


# ---- held-node leakage over 10 us of standby --------------------------------------------

T_HOLD = 10e-6


def leakage(hdr, netlist, workdir, cp, *, levels, vt_lock, vt_top=0.5):
    """The filter held (hold high, force low) for 10 us from a preset vt: at vt_top (the
    fine window's top, where the vt-side switches leak most) and at vt_lock, each with its
    cp pin pulled towards 0 V and vf at vdd, and with cp pulled towards vdd and vf at 0 V.
    The pump is off in standby and its output is high-impedance, held at the follower's
    copy of vt by the lf's cp-node keeper (Nsp7/Nsp8): cp is pulled through 1 Gohm (0.2-0.5
    nA, a leaking off pump), as benches/blocks/lf.sp does; a source straight on cp would
    fight the keeper and drag the follower (doc/notes/lf-cp-node-floating-while-held.md).
    Each preset switch opens at 5 ns; the filter's charge
    change over the next 10 us gives its held-node current (positive raises vt) and its
    droop.  i_leak is the largest in size of the four, with its sign.  A second run, for
    the log, holds the filter at vt_lock with its cp pin on the real pump, off (pump_en
    low, up and down low as pfd_rst leaves them) and vf at vlo.  Neither run takes shunt
    resistors (1 Gohm a node would itself draw 0.5 nA from the held node at 0.5 V).
    Also the lf's supply power."""
    wd = Path(workdir)
    full, net = nets(netlist, wd)
    vdd = float(cp["vdd"])
    lfv = lf_values(Path(full).read_text(), cp)
    runs = []
    t0, t1 = 10e-9, 10e-9 + T_HOLD
    bounds = [("top_cp0", vt_top, "0", "{vdd}"), ("top_cpvdd", vt_top, "{vdd}", "0"),
              ("lock_cp0", vt_lock, "0", "{vdd}"), ("lock_cpvdd", vt_lock, "{vdd}", "0")]
    pump = [("lock_pump_off", vt_lock, None, f"{levels['vlo']:.6f}")]

    def run(name, cases):
        inst = ""
        for k, (tag, v0, vcp, vvf) in enumerate(cases):
            inst += f"vdl{k} vdl{k} 0 {{vdd}}\nvvf{k} vf{k} 0 {vvf}\n"
            if vcp is None:
                inst += (f"iref{k} vdd iref{k} {levels['iref']:.6e}\n"
                         f"xcp{k} 0 vdd 0 vdd g0 g1 g2 g3 g4 g5 0 iref{k} cp{k} vdd 0 cp\n")
            else:
                inst += f"vcp{k} cps{k} 0 {vcp}\nrcp{k} cps{k} cp{k} 1e9\n"
            inst += (f"xlf{k} cp{k} vt{k} hold 0 vf{k} vdl{k} 0 lf\n"
                     f"vpre{k} pre{k} 0 {v0:.6f}\nspre{k} pre{k} vt{k} swc 0 swpre\n")
        body = head(f"held-node leakage: {name}", hdr, net) + f"""
vdd vdd 0 {{vdd}}
vhold hold 0 {{vdd}}
""" + "".join(f"vg{k} g{k} 0 {vdd * x}\n" for k, x in enumerate(bits(PUMP_CODE, GAIN_BITS))) + inst + f"""
vswc swc 0 pwl(0 1 5n 1 5.01n 0)
.model swpre sw vt=0.5 vh=0.1 ron=1 roff=1e16
.option method=trap
.control
tran 1n {t1:.6e} 0 20n
""" + "".join(f"""meas tran lk_vt{k}a find v(vt{k}) at={t0:.4e}
meas tran lk_vc{k}a find v(xlf{k}.vc1) at={t0:.4e}
meas tran lk_vt{k}b find v(vt{k}) at={t1:.6e}
meas tran lk_vc{k}b find v(xlf{k}.vc1) at={t1:.6e}
""" for k in range(len(cases))) + f"""meas tran lk_idl avg i(vdl0) from={t0:.4e} to={t1:.6e}
rusage time tranpoints
.endc
.end
"""
        err = None
        for text in (body, body.replace(".control\n", ".option noopiter\n.control\n", 1),
                     body.replace(".option method=trap", ".option method=gear")):
            try:
                v = sim(text, wd / name, name, runs)
                break
            except spice.SimError as e:
                err = e
        else:
            raise err
        got = {}
        for k, (tag, v0, _, _) in enumerate(cases):
            a, ac, b, bc = need(v, [f"lk_vt{k}a", f"lk_vc{k}a", f"lk_vt{k}b", f"lk_vc{k}b"],
                                name)
            if abs(a - v0) > 2e-3:
                raise DeckError(f"leakage: {tag} held at {a:g} V, preset {v0:g} V")
            q = lfv["c2"] * (b - a) + lfv["c1"] * (bc - ac)
            got[f"i_leak_{tag}"] = float(q / T_HOLD)
            got[f"droop_{tag}"] = float(a - b)
        got["p_lf"] = float(-need(v, ["lk_idl"], name)[0] * vdd)
        return got

    out = {"runs": runs}
    out.update(run("leakage", bounds))
    try:
        out.update({k: x for k, x in run("leakage_pump", pump).items() if k != "p_lf"})
    except (spice.SimError, DeckError) as e:
        # for the log only (the model takes the bounds): said, not defaulted
        out["i_leak_lock_pump_off"] = f"not measured: {str(e)[:200]}"
    out["vt_top"], out["vt_lock"] = vt_top, vt_lock
    tag = max((c[0] for c in bounds), key=lambda t: abs(out[f"i_leak_{t}"]))
    out["i_leak"] = out[f"i_leak_{tag}"]
    out["i_leak_at"] = tag
    out["droop"] = out[f"droop_{tag}"]
    return out


# ---- force: vt and C1 driven to vf ------------------------------------------------------

def force(hdr, netlist, workdir, cp, *, levels):
    """The bias and the lf with hold and force high: vt settled at vlo (fsel 00) at the
    operating point, then fsel steps to 10 (vhi) at 20 ns.  tau_force is the time from the
    step for the slower of vt and C1's node to cover 1 - 1/e of the way to its value at
    the end of the run (1 us); also the time to settle within 1 mV."""
    wd = Path(workdir)
    _, net = nets(netlist, wd)
    vdd = float(cp["vdd"])
    runs = []
    rd = wd / "force"
    t1, tstop = 20e-9, 1.02e-6
    body = head("force: vt and C1 to vf", hdr, net) + f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vs0 fsel0 0 0
vs1 fsel1 0 pwl(0 0 {t1:.4e} 0 {t1 + 20e-12:.4e} {vdd})
vhold hold 0 {{vdd}}
vforce force 0 {{vdd}}
xb vt en en 0 fsel0 fsel1 vf iref vbn vbp vfn vfp vtok vdd 0 bias
vir iref 0 {levels['v_iref']:.6f}
vcpo cpo 0 {levels['vmid']:.6f}
xlf cpo vt hold force vf vdd 0 lf
.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 10p {tstop:.6e} 0 0.5n
wrdata force.dat v(vt) v(xlf.vc1)
rusage time tranpoints
.endc
.end
"""
    err = None
    for opt in ("", ".option noopiter\n", ".option rshunt=1e9\n"):
        try:
            sim(body.replace(".control\n", opt + ".control\n", 1), rd, "force", runs)
            break
        except spice.SimError as e:
            err = e
    else:
        raise err
    t, (vt, vc1) = read_cols(rd / "force.dat", 2, "force")
    out = {"runs": runs}
    taus = []
    for name, v in (("vt", vt), ("vc1", vc1)):
        v0 = float(np.interp(t1, t, v))
        vend = float(v[-1])
        if abs(v0 - levels["vlo"]) > 5e-3 or abs(vend - levels["vhi"]) > 5e-3:
            raise DeckError(f"force: {name} from {v0:.4f} to {vend:.4f} V, levels "
                            f"{levels['vlo']:.4f} -> {levels['vhi']:.4f} V")
        x = (v - v0) / (vend - v0)
        k = np.nonzero((t > t1) & (x >= 1 - np.exp(-1)))[0]
        if not len(k):
            raise DeckError(f"force: {name} never covers 63 % of its step")
        i = k[0]
        tau = float(np.interp(1 - np.exp(-1), x[i - 1:i + 1], t[i - 1:i + 1]) - t1)
        far = np.nonzero(np.abs(v - vend) > 1e-3)[0]
        out[f"tau_force_{name}"] = tau
        out[f"settle_1mv_{name}"] = float(t[far[-1] + 1] - t1) if len(far) else 0.0
        taus.append(tau)
    out["tau_force"] = max(taus)
    return out


# ---- the reference buffer's delay ------------------------------------------------------

def ref_source(cp, t0, name="vsrc", node="rsrc", supply="vdd"):
    """The reference: vdd/2 (1 + tanh(k sin(2 pi fref (t - t0)))), rising through vdd/2 at
    t0 + n Tref, k set for 10-90 % edges of ref_edge; a smooth source (a pulse's corners
    stall ngspice's step control: doc/notes/loop-reference-source.md).  Then ref_rs onto
    ref_cwire at node ref_in."""
    k = 2 * np.arctanh(0.8) / (2 * np.pi * FREF * spice.si(cp["ref_edge"]))
    return (f"b{name} {node} 0 v={{v({supply})/2*(1+tanh({k:.5f}*sin({2 * np.pi * FREF:.8e}"
            f"*(time-{t0:.6e}))))}}\nrrs {node} ref_in {{ref_rs}}\ncrs ref_in 0 {{ref_cwire}}\n")


def refbuf(hdr, netlist, workdir, cp):
    """The reference through ref_rs and ref_cwire into refbuf, loaded by the pfd's ref
    input (the pfd held in reset) and 2 fF for the logic's refck pin: t_refbuf from ref_in
    (the pin) to refck, both at vdd/2 on rising edges; the source-to-refck delay beside."""
    wd = Path(workdir)
    _, net = nets(netlist, wd)
    vdd = float(cp["vdd"])
    runs = []
    rd = wd / "refbuf"
    t0 = 0.5e-9
    body = head("refbuf: delay", hdr, net) + f"""
vdd vdd 0 {{vdd}}
{ref_source(cp, t0)}
xrb ref_in refck vdd 0 refbuf
xpfd refck 0 vdd pu pub pd pdb near vdd 0 pfd
clg refck 0 2f
.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 1p 5n 0 2p
wrdata refbuf.dat v(rsrc) v(ref_in) v(refck)
rusage time tranpoints
.endc
.end
"""
    sim(body, rd, "refbuf", runs)
    t, (src, rin, rck) = read_cols(rd / "refbuf.dat", 3, "refbuf")
    es, ei, eo = (edges(t, x, vdd / 2, 2e-9, 5e-9) for x in (src, rin, rck))
    if len(es) < 2 or len(ei) < 2 or len(eo) < 2:
        raise DeckError(f"refbuf: edges {len(es)}, {len(ei)}, {len(eo)}")
    d = [float(np.min(np.abs(eo - x))) for x in ei[:2]]
    ds = [float(np.min(np.abs(eo - x))) for x in es[:2]]
    return {"runs": runs, "t_refbuf": float(np.mean(d)), "t_src_refck": float(np.mean(ds))}


# ---- the pfd's near window -------------------------------------------------------------

def near(hdr, netlist, workdir, cp):
    """The pfd, its ref and fb through 2-inverter buffers (as from refbuf and the divider),
    its outputs loaded by 3 fF each (the pump's steering gates); rst high for the first
    0.2 ns (both flops and near cleared), one comparison at 0.5 ns with fb offset by d,
    near read at 1.4 ns.  Each side's edge is bisected over 0-64 ps in whole ps (some
    fractional edge times stall ngspice: doc/notes/pfd-cp-bench-ngspice-pitfalls.md);
    near_window is the smaller of the two."""
    wd = Path(workdir)
    _, net = nets(netlist, wd)
    vdd = float(cp["vdd"])
    runs = []
    rd = wd / "near"
    body = head("pfd: near window", hdr, net) + f"""
vdd vdd 0 {{vdd}}
vref0 refe 0 pulse(0 {vdd} 0.5n 20p 20p 0.98n 2n)
vfb0 fbe 0 pulse(0 {vdd} 0.5n 20p 20p 0.98n 2n)
vrst rste 0 pwl(0 {vdd} 0.2n {vdd} 0.22n 0)
rref refe refr 100
rfb fbe fbr 100
rrst rste rst 100
cref refr 0 2f
cfb fbr 0 2f
crst rst 0 2f
xbr1 refr refb vdd 0 refbuf
xbr2 refb ref vdd 0 refbuf
xbf1 fbr fbb vdd 0 refbuf
xbf2 fbb fb vdd 0 refbuf
xpfd ref fb rst up upb dn dnb near vdd 0 pfd
cup up 0 3f
cupb upb 0 3f
cdn dn 0 3f
cdnb dnb 0 3f
cnear near 0 1f
.option method=trap
.control
set noaskquit
let lo = 0
let hi = 0
let mid = 0
let it = 0
let j = 0
let td = 0
let sgn = vector(2)
let sgn[0] = 1
let sgn[1] = -1
while j < 2
  let lo = 0
  let hi = 64
  let it = 0
  while it < 6
    let mid = floor((lo + hi)/2)
    let td = 0.5e-9 + sgn[j]*mid*1e-12
    alter @vfb0[pulse] = [ 0 {vdd} $&td 20p 20p 0.98n 2n ]
    tran 1p 1.5n 0 2p
    meas tran nv find v(near) at=1.4n
    if nv > {vdd / 2}
      let lo = mid
    else
      let hi = mid
    end
    let it = it + 1
    destroy all
  end
  if j = 0
    echo nr_late_lo = $&lo
    echo nr_late_hi = $&hi
  else
    echo nr_early_lo = $&lo
    echo nr_early_hi = $&hi
  end
  let j = j + 1
end
.endc
.end
"""
    v = sim(body, rd, "near", runs)
    lo_l, hi_l, lo_e, hi_e = need(
        v, ["nr_late_lo", "nr_late_hi", "nr_early_lo", "nr_early_hi"], "near")
    if not (0 < lo_l < 63 and 0 < lo_e < 63 and hi_l - lo_l == 1 and hi_e - lo_e == 1):
        raise DeckError(f"near: window edges not found inside 0-64 ps ({lo_l:g}-{hi_l:g}, "
                        f"{lo_e:g}-{hi_e:g})")
    late, early = (lo_l + 0.5) * 1e-12, (lo_e + 0.5) * 1e-12
    return {"runs": runs, "near_window": min(late, early), "near_late": late,
            "near_early": early}


# ---- restart: the ring restarted on a refck edge with the divider armed -----------------

def restart(hdr, netlist, workdir, cp, *, levels, loads, refbuf, band_lock, vt_lock):
    """bias (vt held at vt_lock, en high; its ring_en on the ring's as in the chip, its cal
    low: the coarse filters' short open, as from the end of PLACE on), vco at band_lock, div2 and div567 at N 14 (armed at
    0.3 ns while the ring is stopped), outbuf's input as its equivalent capacitance, and
    the reference through ref_rs and ref_cwire into refbuf; ring_en rises model.zloop's
    Plant.T_PIN (the logic's clock to output, as the plant takes it) after the refck edge
    near 0.6 ns (source edge + its delay to refck from the refbuf deck), as the logic
    restarts the ring on a reference edge; the bias's iref flows into a source at the
    voltage of the pump's reference diode (levels deck).  Each block on its own supply.

    t_restart: from ring_en (vdd/2) to the first fb edge, less N periods of the ring's
    steady frequency (its edges N to 2N); e_restart: the first fb edge against the refck
    edge one period after the restarting one (the edge the pfd compares it with), at the
    band's lock point as model/params.py defines it; t_div: fb edge 2 after ring edge 2N
    that makes it (ring edge 0 is the first after ring_en; fb edge m comes on ring edge
    m N); the supplies' power from fb edge 1 to 2 (one reference period: whole refbuf
    and divider cycles)."""
    wd = Path(workdir)
    _, net = nets(netlist, wd)
    vdd = float(cp["vdd"])
    runs = []
    rd = wd / "restart"
    from model.zloop import Plant
    t_pin = Plant.T_PIN           # the logic's pins change this long after the refck edge
    n = N_TARGET
    t_src = 0.6e-9
    t_en = t_src + refbuf["t_src_refck"] + t_pin
    tstop = t_en + 2 * TREF + 0.3e-9
    s1, s0 = 1, 0                 # N 14: divide by 7 after the divide-by-2
    body = head("restart: ring restarted with the divider armed", hdr, net) + f"""
vdd vdd 0 {{vdd}}
vddb vddb 0 {{vdd}}
vddr vddr 0 {{vdd}}
vdd2 vdd2 0 {{vdd}}
vdd5 vdd5 0 {{vdd}}
vddf vddf 0 {{vdd}}
{ref_source(cp, t_src, supply="vddf")}
xrb ref_in refck vddf 0 refbuf
clg refck 0 5f
ven en 0 {{vdd}}
vvt vt 0 {vt_lock:.6f}
vs0 fsel0 0 {{vdd}}
vs1 fsel1 0 0
xb vt en ring_en 0 fsel0 fsel1 vf iref vbn vbp vfn vfp vtok vddb 0 bias
* iref into a source at the voltage the pump's reference diode takes (levels deck)
vir iref 0 {levels['v_iref']:.6f}
""" + "".join(f"vb{b} b{b} 0 {vdd * x}\n" for b, x in enumerate(bits(band_lock))) + f"""
vren ring_en 0 pwl(0 0 {t_en - 5e-12:.5e} 0 {t_en + 5e-12:.5e} {vdd})
xv vbn vbp vfn vfp b0 b1 b2 b3 b4 ring_en ck vddr 0 vco
cob ck 0 {loads['ceq_outbuf']:.6e}
varm arm 0 pwl(0 0 0.2n 0 0.21n {vdd})
vs0d s0 0 {vdd * s0}
vs1d s1 0 {vdd * s1}
xd2 ck arm ck2 vdd2 0 div2
xd5 ck2 arm s0 s1 fb vdd5 0 div567
cfb fb 0 3f
.option method=trap rshunt=1e9
.control
set wr_singlescale
set wr_vecnames
tran 1p {tstop:.6e} 0 2p
wrdata restart.dat v(refck) v(ring_en) v(ck) v(fb) i(vddr) i(vddb) i(vdd2) i(vdd5) i(vddf)
rusage time tranpoints
.endc
.end
"""
    # the operating point: Newton, then gmin stepping first, then 0.1 Gohm shunts (7 nA at
    # the rail; at ff_0p735v_m40c the dividers' stacked nodes found no operating point
    # with 1 Gohm: doc/notes/modelbench-restart-op-ff-cold.md)
    err = None
    for k, text in enumerate((body, body.replace(".control\n", ".option noopiter\n.control\n", 1),
                              body.replace("rshunt=1e9", "rshunt=1e8"))):
        try:
            sim(text, rd, "restart", runs)
            break
        except spice.SimError as e:
            err = e
    else:
        raise err
    rshunt = 1e8 if k == 2 else 1e9
    t, (rck, ren, ck, fb, *isup) = read_cols(rd / "restart.dat", 9, "restart")
    h = vdd / 2
    e_en = edges(t, ren, h)
    e_ref = edges(t, rck, h)
    e_ck = edges(t, ck, h, t_en)
    e_fb = edges(t, fb, h, t_en)
    if len(e_en) != 1 or len(e_fb) < 2 or len(e_ck) < 2 * n + 2:
        raise DeckError(f"restart: edges ring_en {len(e_en)}, fb {len(e_fb)}, ring {len(e_ck)}")
    te = e_en[0]
    f_ring = n / (e_ck[2 * n] - e_ck[n])
    # fb edge m comes on ring edge m N (0 the first after ring_en): the divider's count
    for m in (1, 2):
        if not e_ck[m * n] < e_fb[m - 1] < e_ck[m * n + 1]:
            raise DeckError(f"restart: fb edge {m} at {e_fb[m - 1]:g} s is not between ring "
                            f"edges {m * n} and {m * n + 1}")
    t_div = [float(e_fb[m - 1] - e_ck[m * n]) for m in (1, 2)]
    k = int(np.argmin(np.abs(e_ref - (te - t_pin))))
    if abs(e_ref[k] - (te - t_pin)) > 20e-12:
        raise DeckError(f"restart: ring_en {te:g} s not {t_pin:g} s after a refck edge "
                        f"({e_ref[k]:g} s)")
    nxt = e_ref[e_ref > e_ref[k] + 0.5 * TREF]   # one period after the restarting edge
    if not len(nxt):
        raise DeckError("restart: no refck edge after the first fb edge")
    # ring_en lands (te - e_ref[k]) after the refck edge, a few ps off t_pin (this deck's
    # refck load is not the refbuf deck's); the first fb edge follows ring_en, so the
    # error for ring_en exactly t_pin after the edge is shifted by the difference
    out = {"runs": runs, "t_restart": float(e_fb[0] - te - n / f_ring),
           "e_restart": float(e_fb[0] - nxt[0] + t_pin - (te - e_ref[k])),
           "e_restart_as_run": float(e_fb[0] - nxt[0]), "t_div": t_div[1],
           "t_div_first": t_div[0], "restart_f_ring": float(f_ring),
           "restart_first_ring_edge": float(e_ck[0] - te),
           "restart_en_after_refck": float(te - e_ref[k]), "restart_rshunt": rshunt}
    w = (t >= e_fb[0]) & (t <= e_fb[1])
    for name, i in zip(("ring", "bias", "div2", "div567", "refbuf"), isup):
        out[f"p_{name}"] = float(-np.trapezoid(i[w], t[w]) / (t[w][-1] - t[w][0]) * vdd)
    return out



# ---- the ring's restart offset: bias + vco, ring_en rising on a settled bias ------------

RESTART_NS = (5, 10, 20, 50, 100, 150, 200, 250, 300, 350, 400)
T_RESTART = 1e-9         # ring_en rises here, the bias settled with the ring stopped
RESTART_AVG = 2e-9       # each gate read as its mean over this window about the sample:
                         # the ring's kicks ripple the fine gates at its own rate
RESTART_NCYC = 12        # ring periods a segment of the surrogate run


def ring_restart(hdr, netlist, workdir, cp, *, levels, loads, band_lock, vt_lock):
    """Run 1: the bias (en high, vt held at vt_lock, iref into the pump's own diode) with
    the vco at band_lock on its four gates, the loads as their equivalent capacitance,
    from the operating point with the ring stopped (a long stop: every filter settled
    there); ring_en rises at T_RESTART at the ring and at the bias (unused inside; cal low:
    no short at a restart).  The four gates are read as their means over
    RESTART_AVG at RESTART_NS after the restart, to 400 ns.  Run 2:
    the ring at band_lock driven by those gates, and by the bias's settled DC gates at
    vt_lock (levels deck), one segment of RESTART_NCYC periods each, as the start-up deck
    reads it.  restart_offset is each frequency over the settled one, less 1.  The model
    bench does not run it yet: its bias + ring run took 774 s of analysis at tt_0p70v_25c
    (201515 points; 1 Gohm shunts then), against 10-27 minutes for the whole bench."""
    wd = Path(workdir)
    _, net = nets(netlist, wd)
    vdd = float(cp["vdd"])
    runs = []
    rd = wd / "bias_ring"
    tstop = T_RESTART + RESTART_NS[-1] * 1e-9 + RESTART_AVG
    meas = "".join(
        f"meas tran rr_{g}_{k} avg v({g}) from={T_RESTART + x * 1e-9 - RESTART_AVG / 2:.6e} "
        f"to={T_RESTART + x * 1e-9 + RESTART_AVG / 2:.6e}\n"
        for k, x in enumerate(RESTART_NS) for g in GATES)
    body = head("ring restart: bias + vco, ring_en rising on a settled bias", hdr, net) + f"""
vdd vdd 0 {{vdd}}
vddc vddc 0 {{vdd}}
ven en 0 {{vdd}}
vvt vt 0 {vt_lock:.6f}
vs0 fsel0 0 {{vdd}}
vs1 fsel1 0 0
vren ring_en 0 pwl(0 0 {T_RESTART - 5e-12:.5e} 0 {T_RESTART + 5e-12:.5e} {vdd})
xb vt en ring_en 0 fsel0 fsel1 vf iref vbn vbp vfn vfp vtok vdd 0 bias
* iref into the pump's own reference diode (pump off, gain 0)
vir iref irp 0
xcp 0 vddc 0 vddc 0 0 0 0 0 0 0 irp cpo vddc 0 cp
vcpo cpo 0 {vt_lock:.6f}
""" + "".join(f"vb{b} b{b} 0 {vdd * x}\n" for b, x in enumerate(bits(band_lock))) + f"""
xv vbn vbp vfn vfp b0 b1 b2 b3 b4 ring_en out vdd 0 vco
cl out 0 {loads['ceq']:.6e}
.option method=trap
.control
save v(vbn) v(vbp) v(vfn) v(vfp)
tran 1p {tstop:.6e} 0 2p
{meas}rusage time tranpoints
.endc
.end
"""
    # no shunts first: 1 Gohm from every node moves the coarse gates by ~0.2 mV behind
    # their 150 kohm resistors (levels deck); then gmin stepping, then the shunts
    err, rsh = None, 0.0
    for rsh, opt in ((0.0, ""), (0.0, ".option noopiter\n"), (1e9, ".option rshunt=1e9\n")):
        try:
            v = sim(body.replace(".control\n", opt + ".control\n", 1), rd, "bias_ring", runs)
            break
        except spice.SimError as e:
            err = e
    else:
        raise err
    pts = [tuple(need(v, [f"rr_{g}_{k}" for g in GATES], "ring_restart"))
           for k in range(len(RESTART_NS))]
    settled = gate_points(levels, [vt_lock])[0]
    pts.append(settled)
    f = ring_run(hdr, net, wd / "ring", "ring", vdd, band_lock, pts, gate_rs(levels),
                 F_TARGET, f"cl out 0 {loads['ceq']:.6e}", runs, ncyc=RESTART_NCYC)
    off = [float(x / f[-1] - 1) for x in f[:-1]]
    return {"runs": runs, "restart_offset_t": [x * 1e-9 for x in RESTART_NS],
            "restart_offset": off, "restart_f_settled": float(f[-1]), "restart_rshunt": rsh,
            "restart_gates": [list(p) for p in pts[:-1]]}


# ---- the ring's lag on vt: bias + vco with vt stepped ----------------------------------

LAG_STEP = 20e-3         # vt steps of the lag deck, about the lock point (as benches/loop.py)
LAG_SEG_FIRST = 3.5e-9   # the first segment: the ring's start and its bank plates
LAG_SEG = 3.0e-9         # each later one: ~12 lags of ~250 ps (loop bench at tt), so the
                         # fit sees the frequency settle (model.measure.step_lag)


def ringlag(hdr, netlist, workdir, cp, *, levels, loads, band_lock, vt_lock):
    """The bias (en high; iref into a source at the pump diode's voltage, as in the
    restart deck) driving the vco at band_lock, its output loaded by the loads deck's
    equivalent capacitance; ring_en rises at 20 ps, at the ring and the bias (cal low: the
    coarse gates on their 15 pF filters, as while locked; the fine path is what is
    measured); vt held at vt_lock - 20 mV, then
    stepped (20 ps ramps) to vt_lock, vt_lock + 20 mV and back to vt_lock.  After each step
    the ring's periods to the segment's end give the lag of a first-order fit
    (model.measure.step_lag); tau_ring is the mean over the three steps, each of which is
    kept for the log."""
    from model import measure
    wd = Path(workdir)
    _, net = nets(netlist, wd)
    vdd = float(cp["vdd"])
    runs = []
    rd = wd / "ringlag"
    vts = [vt_lock - LAG_STEP, vt_lock, vt_lock + LAG_STEP, vt_lock]
    seg = [LAG_SEG_FIRST] + [LAG_SEG] * (len(vts) - 1)
    pts = held(vts, seg, 0.0)
    t_steps = list(np.cumsum(seg)[:-1])
    tstop = float(sum(seg))
    body = head("ring lag: bias + vco, vt stepped", hdr, net) + f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vvt vt 0 {pwl(pts)}
vs0 fsel0 0 {{vdd}}
vs1 fsel1 0 0
xb vt en ring_en 0 fsel0 fsel1 vf iref vbn vbp vfn vfp vtok vdd 0 bias
* iref into a source at the voltage the pump's reference diode takes (levels deck)
vir iref 0 {levels['v_iref']:.6f}
""" + "".join(f"vb{b} b{b} 0 {vdd * x}\n" for b, x in enumerate(bits(band_lock))) + f"""
vren ring_en 0 pwl(0 0 20p 0 30p {{vdd}})
xv vbn vbp vfn vfp b0 b1 b2 b3 b4 ring_en out vdd 0 vco
cl out 0 {loads['ceq']:.6e}
.option method=trap rshunt=1e9
.control
set wr_singlescale
set wr_vecnames
tran 1p {tstop:.6e} 0 2p
wrdata ring.dat v(out) v(vt)
rusage time tranpoints
.endc
.end
"""
    # the operating point as the restart deck solves it (Newton, gmin stepping, then
    # 0.1 Gohm shunts); a stall: 1 ps steps
    err = None
    tries = (body, body.replace(".control\n", ".option noopiter\n.control\n", 1),
             body.replace("rshunt=1e9", "rshunt=1e8"),
             body.replace(f"tran 1p {tstop:.6e} 0 2p", f"tran 1p {tstop:.6e} 0 1p"))
    for text in tries:
        try:
            sim(text, rd, "ringlag", runs)
            break
        except spice.SimError as e:
            err = e
    else:
        raise err
    t, (out, vt) = read_cols(rd / "ring.dat", 2, "ringlag")
    e = edges(t, out, vdd / 2)
    taus, fs = [], []
    for k, ts in enumerate(t_steps):
        t_end = ts + seg[k + 1]
        try:
            taus.append(measure.step_lag(e, ts, t_end))
        except ValueError as err:
            raise DeckError(f"ringlag: step {k + 1} (vt {vts[k]:.4f} -> {vts[k + 1]:.4f} V): "
                            f"{err}") from err
    for k, ts in enumerate([0.0] + t_steps):
        t_end = ts + seg[k]
        fs.append(freq_in(t, out, vdd / 2, t_end - 0.8e-9, t_end, 4, f"ringlag segment {k}"))
    if not (fs[0] < fs[1] < fs[2] and fs[3] < fs[2]):
        raise DeckError(f"ringlag: the ring's frequency does not follow vt: {fs}")
    return {"runs": runs, "tau_ring": float(np.mean(taus)), "ringlag_steps": taus,
            "ringlag_f": fs, "ringlag_vt": vts, "ringlag_band": band_lock}
