"""The model bench: the block decks at one corner, the model's parameters they make, and
the sampled model run with the logic (rtl/) through cocotb, which gives the model's rows.

    measure(hdr, netlist, workdir, cp)    every block deck (benches/lib/blockdecks.py), at
                                          most ELAQON_JOBS ngspice runs at once
    build_params(cp, res, source)         model.params.CornerParams from the decks' results
    run_model(p, params_json, workdir)    cold start at N 10, 12, 14 and relock at N 14
                                          (benches/lib/cosim.py, contract C)
    figures(p, cosim_res, g0, w)          bw_mhz, peaking_db (each N), lock_us, lock_flag_us,
                                          relock_ns, clock_ns, relock_flag_ns,
                                          the trimmed codes and their loop-gain error
    mc_figures(p, cosim_res, bias_mc)     bw_mc_min_mhz, bw_mc_max_mhz, peaking_mc_max_db:
                                          bandwidth at the lowest and highest Iref seeds
    power_blocks(res)                     the block decks' supply power at 7.0 GHz
    trip_offsets(hdr, netlist, wd, cp, L) the comparators' offset: the vtok trips' sigma
                                          over mc_seeds seeds (benches/osc.py trip_sigma)
    edge_figures(p, cosim_res, points)    at the vtok window's edges (edge_points) beside
                                          the lock point (design review T1, T2; figures,
                                          not rows): the local fine gain and its ratio to
                                          the trim's average, bandwidth and peaking at
                                          each N, relock at N 14 (relock_at)

benches/pll.py is the command that signoff runs (bench `model`) and the generator of the
logic bench's parameter files (`python3 benches/pll.py params`).
"""
from __future__ import annotations

import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

LIB = Path(__file__).resolve().parent
ROOT = LIB.parents[1]
for _p in (str(LIB), str(ROOT)):
    if _p not in sys.path:
        sys.path.insert(0, _p)

import blockdecks as bd  # noqa: E402
import spice  # noqa: E402
from model.params import CornerParams  # noqa: E402

NS = (10, 12, 14)
PHASE_BOUND = 10e-12            # lock and relock: phase within 10 ps, held
SCENARIOS = [f"cold_start_n{n}" for n in NS] + ["relock_n14"]
TYPICAL = "tt_0p70v_25c"        # the jitter and fom rows' corner


class BenchError(RuntimeError):
    """A result that the bench cannot read or that does not mean what it must."""


class TripError(RuntimeError):
    """The trip seeds (trip_offsets) failed: the edge figures that need their sigma are
    not measured, and the bench goes on."""


# ---- the corner ------------------------------------------------------------------------

def corner_values(cp):
    """The corner's parameters, each replaced by signoff's SIGNOFF_<NAME> where set (a run
    with --at name=value changes it there and in the header)."""
    out = dict(cp)
    for k in list(out):
        env = os.environ.get(f"SIGNOFF_{k.upper()}")
        if env is not None and k not in ("corner", "process"):
            out[k] = env
    return out


def provenance():
    """The commit the cells and decks came from, and whether they were changed since."""
    try:
        h = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                           capture_output=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches/lib",
                                "benches/pll.py", "rtl", "model"], cwd=ROOT, text=True,
                               capture_output=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "commit unknown (no git)"
    return f"commit {h}" + (" with uncommitted changes to cells, benches, rtl or model"
                            if dirty else "")


def rtl_constants():
    """G0 and the trim window W of the logic (rtl/elaqon_ctrl.sv's parameter defaults)."""
    text = (ROOT / "rtl" / "elaqon_ctrl.sv").read_text()
    out = {}
    for name, key in (("G0", "g0"), ("W_TRIM", "w")):
        m = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not m:
            raise BenchError(f"rtl/elaqon_ctrl.sv: no parameter {name}")
        out[key] = int(m.group(1))
    return out


# ---- the decks ---------------------------------------------------------------------------

SETTLED_START = {"startup_t": [0.0, 3e-6], "startup_ratio": [1.0, 1.0],
                 "startup_method": "settled: the start-up deck not run"}


def measure(hdr, netlist, workdir, cp, say=print, bias_mc=True, startup=True,
            reenable=True):
    """Every block deck at this corner; returns {deck: result} with each deck's wall time
    under "wall" and its runs under "runs".  bias_mc False leaves out the bias's mismatch
    deck, startup False the bias + vco start-up deck, reenable False the re-enable deck
    (the relock check, which reads no figure of them: the cold start before its standby
    then runs on a settled bias, SETTLED_START)."""
    wd = Path(workdir)
    res = {}
    walls = {}

    def timed(name, fn, **kw):
        t0 = time.time()
        r = fn(hdr, netlist, wd / name, cp, **kw)
        walls[name] = time.time() - t0
        runs = r.get("runs", [])
        say(f"deck {name}: {len(runs)} runs, {sum(x[1] for x in runs)} steps, "
            f"{sum(x[2] for x in runs):.1f} s of analysis, {walls[name]:.1f} s wall")
        res[name] = r
        return r

    timed("levels", bd.levels)
    L = res["levels"]
    with ThreadPoolExecutor(8) as ex:
        f_pump = ex.submit(timed, "pump", bd.pump, levels=L)
        f_mc = ex.submit(timed, "bias_mc", bd.bias_mc, levels=L) if bias_mc else None
        f_force = ex.submit(timed, "force", bd.force, levels=L)
        f_near = ex.submit(timed, "near", bd.near)
        f_ref = ex.submit(timed, "refbuf", bd.refbuf)
        ld = timed("loads", bd.loads, levels=L)
        f_start = (ex.submit(timed, "startup", bd.startup, levels=L, loads=ld) if startup
                   else None)
        f_reen = (ex.submit(timed, "reenable", bd.reenable, levels=L, loads=ld)
                  if reenable else None)
        bands = timed("bands", bd.bands, levels=L, loads=ld)
        band, vt = bd.lock_point(L["vt_grid"], bands["f_band"], vmid=L["vmid"],
                                 vdd=float(cp["vdd"]))
        res["lock"] = {"band_lock": band, "vt_lock": vt}
        say(f"lock point at 7.0 GHz: band {band}, vt {vt:.4f} V")
        f_kick = ex.submit(timed, "kick", bd.kick, levels=L, vt_lock=vt)
        f_leak = ex.submit(timed, "leakage", bd.leakage, levels=L, vt_lock=vt)
        f_lag = ex.submit(timed, "ringlag", bd.ringlag, levels=L, loads=ld, band_lock=band,
                          vt_lock=vt)
        timed("restart", bd.restart, levels=L, loads=ld, refbuf=f_ref.result(),
              band_lock=band, vt_lock=vt)
        for f in (f_pump, f_mc, f_force, f_near, f_start, f_reen, f_kick, f_leak, f_lag):
            if f is not None:
                f.result()
    if not startup:
        res["startup"] = dict(SETTLED_START)
        say("start-up deck: not run (the cold start runs on a settled bias)")
    else:
        sm = res["startup"]["startup_method"]
        say(f"start-up deck: the bias started from {sm}"
            + (" (the plain en edge)" if sm.startswith("en edge") else
               " (the coarse filter released from cut-off by a preset; cal's short as driven)"))
    res["lf"] = bd.lf_values(Path(netlist).read_text(), cp)
    res["wall"] = walls
    return res


def build_params(cp, res, source):
    """CornerParams from the decks' results (model/params.py names the fields); every other
    figure the decks returned goes to `extra`.  A missing or garbled result raises
    BenchError or ParamError."""
    try:
        L, B, S, P = res["levels"], res["bands"], res["startup"], res["pump"]
        K, LK, F, R = res["kick"], res["leakage"], res["force"], res["restart"]
        NR, RB, LF, RL = res["near"], res["refbuf"], res["lf"], res["ringlag"]
        d = dict(corner=str(cp["corner"]), vdd=float(cp["vdd"]), temp=float(cp["temp"]),
                 fref=bd.FREF, r1=LF["r1"], c1=LF["c1"], c2=LF["c2"] + K["c_vt"],
                 icp_up=list(P["icp_up"]), icp_dn=list(P["icp_dn"]),
                 mismatch_worst=P["mismatch_worst"], t_reset=P["t_reset"],
                 q_pair=P["q_pair"], q_kick=K["q_kick"],
                 vt_grid=list(L["vt_grid"]), f_band=[list(r) for r in B["f_band"]],
                 startup_t=list(S["startup_t"]), startup_ratio=list(S["startup_ratio"]),
                 tau_ring=RL["tau_ring"],
                 vlo=L["vlo"], vmid=L["vmid"], vhi=L["vhi"], vtok_lo=L["vtok_lo"],
                 vtok_hi=L["vtok_hi"], tau_force=F["tau_force"], i_leak=LK["i_leak"],
                 t_restart=R["t_restart"], e_restart=R["e_restart"],
                 near_window=NR["near_window"], t_div=R["t_div"], t_refbuf=RB["t_refbuf"])
    except (KeyError, TypeError) as e:
        raise BenchError(f"deck results incomplete: {e!r}") from e
    used = {"levels": {"vt_grid", "vlo", "vmid", "vhi", "vtok_lo", "vtok_hi"},
            "bands": {"f_band"}, "startup": {"startup_t", "startup_ratio"},
            "pump": {"icp_up", "icp_dn", "mismatch_worst", "t_reset", "q_pair"},
            "kick": {"q_kick"}, "leakage": {"i_leak"}, "force": {"tau_force"},
            "restart": {"t_restart", "e_restart", "t_div"}, "near": {"near_window"},
            "refbuf": {"t_refbuf"}, "ringlag": {"tau_ring"}}
    extra = {}
    for deck, r in res.items():
        if deck in ("wall", "lf") or not isinstance(r, dict):
            continue
        for k, v in r.items():
            if k == "runs" or k in used.get(deck, ()):
                continue
            extra[f"{deck}.{k}"] = _jsonable(v)
    extra["power_blocks_w"] = power_blocks(res)
    p = CornerParams(source=source, extra=extra, **d)
    p.validate()
    return p


def power_blocks(res):
    """Supply power of each block at 7.0 GHz from the decks (W): ring, bias, dividers and
    refbuf from the restart deck (ring at the 7.0 GHz lock point), outbuf from the loads
    deck's run with the real cells (scaled to 7.0 GHz from the band's frequency there),
    the pfd + cp pair at zero offset and code PUMP_CODE, the lf in standby (its
    follower; static)."""
    try:
        R, ld, P, LK = res["restart"], res["loads"], res["pump"], res["leakage"]
        out = {"ring": R["p_ring"], "bias": R["p_bias"], "div2": R["p_div2"],
               "div567": R["p_div567"], "refbuf": R["p_refbuf"],
               "outbuf": ld["p_outbuf_cal"] * bd.F_TARGET / ld["f_cal"],
               "pfd_cp": P["p_pair"], "lf": LK["p_lf"]}
    except KeyError as e:
        raise BenchError(f"power: deck result missing {e}") from e
    for k, v in out.items():
        if not (isinstance(v, float) and math.isfinite(v) and v > 0):
            raise BenchError(f"power: {k} = {v!r}")
    out["total"] = float(sum(out.values()))
    return out


def _jsonable(v):
    if isinstance(v, dict):
        return {str(k): _jsonable(x) for k, x in v.items()}
    if isinstance(v, (list, tuple, np.ndarray)):
        return [_jsonable(x) for x in v]
    if isinstance(v, (np.floating, np.integer)):
        return v.item()
    return v


# ---- the model with the logic -------------------------------------------------------------

def run_model(params_json, workdir, seed=1, scenarios=None):
    """Cold start at each N and relock at N 14 (or the scenarios named):
    benches/lib/cosim.py's run_scenarios."""
    from cosim import run_scenarios
    return run_scenarios(params_json, scenarios or SCENARIOS, Path(workdir), seed=seed)


def figures(p: CornerParams, res, g0, w):
    """The model's rows from the cosimulation's traces (contract C) and the linear loop.

    For each N: lock_us_nNN (from enable to phase within 10 ps, held to the end: model.
    measure.settle_time), the trimmed code, bw_mhz_nNN and peaking_db_nNN (model.linear at
    the locked vt and the trimmed code), and trim_gain_err_pct_nNN: the loop gain
    Icp(code) Kv(vt) R1/N against the trim's target G0 I_lsb R1 fref/(W (vhi - vlo)), Kv the
    band curve's local slope, I_lsb the pump's current per code (least squares through
    zero over the measured codes).  relock_ns from the relock scenario's standby exit.
    Returns (figures, notes): a figure that cannot be measured is left out, and a note
    says why."""
    from model import measure
    from model.linear import closed_loop_bw_peaking, loop_point
    from model.zloop import BandCurves
    out, notes = {}, []
    curves = BandCurves(p)
    imean = 0.5 * (np.array(p.icp_up) + np.array(p.icp_dn))
    codes = np.arange(len(imean))          # every gain code, 0..63
    i_lsb = float(np.sum(codes * imean) / np.sum(codes * codes))
    for n in NS:
        r = res.get(f"cold_start_n{n}")
        if r is None:
            raise BenchError(f"no result for cold_start_n{n}")
        tag = f"n{n}"
        out[f"cold_start_locked_{tag}"] = int(bool(r["ok"]))
        for k in ("band", "gain", "count_lo", "count_hi"):
            out[f"{k}_{tag}"] = int(r[k])
        out[f"trim_code_{tag}"] = int(r["gain"])
        if not r["ok"]:
            notes.append(f"N {n}: the cold start did not lock in {r['cycles']} cycles "
                         f"(state {r.get('state')}); lock_us, bw_mhz and peaking_db at N {n} "
                         "not measured")
            continue
        tr = r["trace"]
        try:
            out[f"lock_us_{tag}"] = measure.settle_time(tr["t"], tr["phase_err"], PHASE_BOUND,
                                                        t_from=r["t_en"]) * 1e6
        except ValueError as e:
            notes.append(f"N {n}: lock time not measured ({e})")
        vt = float(r["vt_locked"])
        band, code = int(r["band"]), int(r["gain"])
        out[f"vt_locked_{tag}"] = vt
        lp = loop_point(p, band, vt, code, n)
        try:
            bw, pk = closed_loop_bw_peaking(lp)
            out[f"bw_mhz_{tag}"] = bw / 1e6
            out[f"peaking_db_{tag}"] = pk
        except ValueError as e:
            notes.append(f"N {n}: bandwidth not measured ({e})")
        kv = curves.kv(band, vt)
        k_err = (imean[code] * kv * w * (p.vhi - p.vlo)) / (n * g0 * i_lsb * p.fref) - 1
        out[f"trim_gain_err_pct_{tag}"] = 100 * k_err
        out[f"kv_ghz_per_v_{tag}"] = kv / 1e9
    lock = [out.get(f"lock_us_n{n}") for n in NS]
    if all(x is not None for x in lock):
        out["lock_us"] = max(lock)
    # the lock flag from enable (row cold_start_flag): the worst ratio, and each
    for n in NS:
        r = res[f"cold_start_n{n}"]
        if r["ok"] and r.get("lock_flag_t") is not None and r.get("t_en") is not None:
            out[f"lock_flag_us_n{n}"] = (r["lock_flag_t"] - r["t_en"]) * 1e6
        else:
            notes.append(f"N {n}: no lock flag after enable; lock_flag_us not measured")
    flags = [out.get(f"lock_flag_us_n{n}") for n in NS]
    if all(x is not None for x in flags):
        out["lock_flag_us"] = max(flags)
    errs = [out[f"trim_gain_err_pct_n{n}"] for n in NS if f"trim_gain_err_pct_n{n}" in out]
    if len(errs) == len(NS):
        out["trim_gain_err_pct"] = max(errs, key=abs)
    rout, rnotes = relock_figures(res)
    out.update(rout)
    notes += rnotes
    return out, notes


def relock_figures(res):
    """relock_ns from the relock scenario's standby exit (from the exit to phase within
    10 ps, held); clock_ns, from the exit to out_en high (the lane's clock, row
    relock_clock), held from there to the end of the run (a run that broke and closed
    it again counts from its last opening; clock_openings says how many there were);
    relock_flag_ns, from the exit to the lock flag high; with the vt the standby left and
    the phase after the exit for the log. Returns (figures, notes)."""
    from model import measure
    out, notes = {}, []
    r = res.get("relock_n14")
    if r is None:
        raise BenchError("no result for relock_n14")
    if not r["ok"] or r.get("t_exit") is None:
        notes.append("relock: the relock scenario did not end locked; relock_ns not measured")
    else:
        tr = r["trace"]
        t = np.asarray(tr["t"], float)
        k = int(np.searchsorted(t, r["t_exit"]))
        try:
            out["relock_ns"] = measure.settle_time(t[k:], tr["phase_err"][k:], PHASE_BOUND,
                                                   t_from=r["t_exit"]) * 1e9
        except ValueError as e:
            notes.append(f"relock: not measured ({e})")
        out["relock_vt_at_exit"] = float(tr["vt"][k]) if k < len(t) else float("nan")
        oe, lk = tr["out_en"], tr["lock"]
        if not oe[-1]:
            notes.append("relock: out_en low at the end of the run; clock_ns not measured")
        else:
            i = len(oe) - 1
            while i > k and oe[i - 1]:
                i -= 1
            if i <= k:
                notes.append("relock: out_en high from the exit on; clock_ns not measured")
            else:
                out["clock_ns"] = (t[i] - r["t_exit"]) * 1e9
                out["clock_openings"] = sum(1 for j in range(k + 1, len(oe))
                                            if oe[j] and not oe[j - 1])
        j = next((j for j in range(k, len(lk)) if lk[j]), None)
        if j is None:
            notes.append("relock: no lock flag after the exit; relock_flag_ns not measured")
        else:
            out["relock_flag_ns"] = (t[j] - r["t_exit"]) * 1e9
    if r.get("t_exit") is not None:
        # for the log, whether or not it relocked: the vt the standby left, and the largest
        # and the last phase error after the exit (the droop's mark)
        tr = r["trace"]
        t = np.asarray(tr["t"], float)
        k = int(np.searchsorted(t, r["t_exit"]))
        pe = [abs(x) for x in tr["phase_err"][k:] if x is not None]
        sb = [i for i, x in enumerate(tr["state"][:k]) if x == 7]     # STANDBY
        if sb and k < len(t):
            out["relock_standby_droop_mv"] = (float(tr["vt"][sb[0]]) - float(tr["vt"][k])) * 1e3
        if pe:
            out["relock_peak_ps"] = max(pe) * 1e12
            out["relock_last_ps"] = pe[-1] * 1e12
    return out, notes


def mc_figures(p: CornerParams, res, bias_mc):
    """Bandwidth under the bias's mismatch (D2): the gain trim measures Kv and divides it
    out, not Iref, so a seed's pump current, and with it its loop gain, scales with
    Iref_seed/Iref_nominal (bias_mc deck).  For each N, at the cold start's own trimmed code
    and locked vt (as figures() takes them), model.linear's bandwidth and peaking with the
    pump's current scaled for the lowest and for the highest Iref seed.  Returns (figures,
    notes): bw_mc_min_mhz (least over N and the two seeds), bw_mc_max_mhz (greatest),
    peaking_mc_max_db, each seed's at each N; left out, with a note, unless every N locked."""
    from dataclasses import replace
    from model.linear import closed_loop_bw_peaking, loop_point
    out, notes = {}, []
    try:
        i0, ilo, ihi = (float(bias_mc[k]) for k in ("iref_nom", "iref_min", "iref_max"))
    except (KeyError, TypeError, ValueError) as e:
        raise BenchError(f"bias_mc: result incomplete: {e!r}") from e
    if not (i0 > 0 and 0 < ilo <= ihi):
        raise BenchError(f"bias_mc: iref nominal {i0:g}, seeds {ilo:g}-{ihi:g} A")
    bws, pks = [], []
    for n in NS:
        r = res.get(f"cold_start_n{n}")
        if r is None:
            raise BenchError(f"no result for cold_start_n{n}")
        if not r["ok"]:
            notes.append(f"N {n}: the cold start did not lock; bw_mc_min_mhz, bw_mc_max_mhz "
                         "not measured")
            continue
        lp = loop_point(p, int(r["band"]), float(r["vt_locked"]), int(r["gain"]), n)
        for tag, i in (("lo", ilo), ("hi", ihi)):
            try:
                bw, pk = closed_loop_bw_peaking(replace(lp, icp=lp.icp * i / i0))
            except ValueError as e:
                notes.append(f"N {n}: bandwidth at the {tag} Iref seed not measured ({e})")
                continue
            out[f"bw_mc_mhz_n{n}_{tag}"] = bw / 1e6
            out[f"peaking_mc_db_n{n}_{tag}"] = pk
            bws.append(bw / 1e6)
            pks.append(pk)
    if len(bws) == 2 * len(NS):
        out["bw_mc_min_mhz"] = min(bws)
        out["bw_mc_max_mhz"] = max(bws)
        out["peaking_mc_max_db"] = max(pks)
    return out, notes


# ---- the loop at the vtok window's edges (design review T1, T2: figures, not rows) --------

EDGE_INSIDE = 5e-3        # the points 5 mV inside each trip
EDGE_SIGMAS = 3.0         # and three sigma of the comparators' offset inside each trip
EDGE_SECANT = 2e-3        # the local fine gain: the band curve's secant over vt -+ 2 mV
EDGE_N = 14               # the relock at the edges: N 14, as the relock scenario
EDGE_CYCLES = 500         # comparisons after the exit: 1 us, as the relock scenario runs
EDGE_TAGS = ("lock", "lo3s", "lo5mv", "hi3s", "hi5mv")
EDGE_MEANING = {
    "lock": "the cold start's locked vt at that N (vt_locked_nNN)",
    "lo3s": "the low vtok trip plus three sigma of the comparators' offset",
    "lo5mv": "5 mV above the low vtok trip",
    "hi3s": "the high vtok trip less three sigma of the comparators' offset",
    "hi5mv": "5 mV under the high vtok trip",
}


def trip_offsets(hdr, netlist, workdir, cp, levels):
    """The comparators' offset at this corner: the osc bench's trip seeds (benches/osc.py
    trip_sigma, as its drift case runs them): the bias's vtok cone at mc = 1 over mc_seeds
    seeds, each a DC sweep of vt over the supply, ELAQON_JOBS at once; the cone's nominal
    trips checked against the levels deck's (vtok_lo, vtok_hi) within osc's TRIP_CONE_TOL.
    Returns {lo_sigma, hi_sigma (V), n, cone_dev (V), wall_s, cpu_s}: cpu_s is the ngspice
    runs' CPU time (this process's children, so nothing else may run beside it).  A failed
    seed, or cone trips off the levels deck's, raises TripError."""
    import resource
    bench = str(LIB.parent)
    if bench not in sys.path:
        sys.path.insert(0, bench)
    import osc
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        s = osc.trip_sigma(hdr, netlist, wd, float(cp["vdd"]), int(cp["mc_seeds"]),
                           nominal=(levels["vtok_lo"], levels["vtok_hi"]))
    except (spice.SimError, osc.BenchError) as e:
        raise TripError(str(e)) from e
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {"lo_sigma": s["lo_sigma"], "hi_sigma": s["hi_sigma"], "n": s["n"],
            "cone_dev": float(s["cone_dev"]), "wall_s": time.time() - t0,
            "cpu_s": (c1.ru_utime - c0.ru_utime) + (c1.ru_stime - c0.ru_stime)}


def edge_points(vtok_lo, vtok_hi, sigma=None, inside=EDGE_INSIDE, k=EDGE_SIGMAS):
    """The vt points at the window's edges: {tag: vt}, lo5mv and hi5mv `inside` within each
    trip, and with sigma = (sigma_lo, sigma_hi) lo3s and hi3s k sigma within them."""
    if not vtok_lo < vtok_hi:
        raise BenchError(f"edge points: trips {vtok_lo:g} and {vtok_hi:g} V out of order")
    pts = {"lo5mv": vtok_lo + inside, "hi5mv": vtok_hi - inside}
    if sigma is not None:
        lo, hi = sigma
        if not (math.isfinite(lo) and math.isfinite(hi) and lo >= 0 and hi >= 0):
            raise BenchError(f"edge points: sigma {lo!r}, {hi!r}")
        pts["lo3s"] = vtok_lo + k * lo
        pts["hi3s"] = vtok_hi - k * hi
    return pts


def secant_kv(curves, band, vt, dv=EDGE_SECANT):
    """The band curve's secant over vt -+ dv (Hz/V): the local fine gain there."""
    return float((curves(band, vt + dv) - curves(band, vt - dv)) / (2 * dv))


def trim_kv(curves, band, vlo, vhi):
    """The fine gain that the trim divides out: the band curve's secant from vlo to vhi."""
    return float((curves(band, vhi) - curves(band, vlo)) / (vhi - vlo))


def relock_at(p: CornerParams, band, code, vt, n=EDGE_N, cycles=EDGE_CYCLES):
    """The relock time (s) at vt, as design review T2 computed it: model.zloop.run_loop
    with the ring at vt running at N fref (run_loop's f0: the band's curve scaled through
    that point, as the drift that carried the locked loop there leaves it), the trimmed
    code with the worst pump seed's currents, the release kick, and the first fb edge the
    exit's first-edge error e_restart after its reference edge; `cycles` comparisons.
    Measured as relock_figures reads the relock scenario: from the exit (the reference
    edge one period before the first comparison) to phase within 10 ps, held to the end
    (model.measure.settle_time).  The standby's droop is not in it.  Raises ValueError
    where the loop is not within 10 ps at the end."""
    from model import measure
    from model.zloop import run_loop
    r = run_loop(p, code, band, n, vt, p.e_restart, cycles, mismatch="worst", kick=True,
                 f0=n * p.fref)
    return measure.settle_time(r["t"], r["phase_err"], PHASE_BOUND,
                               t_from=r["t"][0] - 1.0 / p.fref)


def edge_figures(p: CornerParams, res, points):
    """At each point of EDGE_TAGS (points from edge_points; "lock" is each N's locked vt)
    and each N whose cold start locked, with the cold start's band and trimmed code (as
    figures() takes them): the band curve's local gain (secant_kv) and its ratio to the
    trim's average between vlo and vhi (trim_kv), model.linear's bandwidth and peaking
    with that gain; at N 14 the relock time (relock_at).  Returns (figures, notes): a
    figure that cannot be had (a point outside the band curves' grid, an unstable loop, a
    relock that does not settle) is left out, and a note `KEY: reason` says why."""
    from dataclasses import replace as dc_replace
    from model.linear import closed_loop_bw_peaking, loop_point
    from model.zloop import BandCurves
    out, notes = {}, []
    curves = BandCurves(p)
    g0, g1 = p.vt_grid[0], p.vt_grid[-1]
    for tag, vt in points.items():
        if tag not in EDGE_TAGS or tag == "lock":
            raise BenchError(f"edge figures: unknown point {tag!r}")
        out[f"edge_vt_v_{tag}"] = float(vt)
    for n in NS:
        r = res.get(f"cold_start_n{n}")
        if r is None:
            raise BenchError(f"no result for cold_start_n{n}")
        keys = (f"edge_*_n{n}_*" + (", edge_relock_ns_*" if n == EDGE_N else ""))
        if not r["ok"]:
            notes.append(f"{keys}: the cold start at N {n} did not lock")
            continue
        band, code = int(r["band"]), int(r["gain"])
        kav = trim_kv(curves, band, p.vlo, p.vhi)
        out[f"edge_kv_trim_ghz_per_v_n{n}"] = kav / 1e9
        for tag in EDGE_TAGS:
            vt = float(r["vt_locked"]) if tag == "lock" else points.get(tag)
            if vt is None:
                continue
            sfx = f"n{n}_{tag}"
            if not g0 + EDGE_SECANT <= vt <= g1 - EDGE_SECANT:
                notes.append(f"edge_*_{sfx}: vt {vt:.4f} V outside the band curves' grid "
                             f"{g0:g}-{g1:g} V")
                continue
            kv = secant_kv(curves, band, vt)
            out[f"edge_kv_ghz_per_v_{sfx}"] = kv / 1e9
            out[f"edge_kv_ratio_{sfx}"] = kv / kav
            if n == EDGE_N:
                out[f"edge_kv_ratio_{tag}"] = kv / kav
            if not kv > 0:
                notes.append(f"edge_bw_mhz_{sfx}: the band curve's secant is {kv:g} Hz/V")
                continue
            lp = dc_replace(loop_point(p, band, vt, code, n), kv=kv)
            try:
                bw, pk = closed_loop_bw_peaking(lp)
                out[f"edge_bw_mhz_{sfx}"] = bw / 1e6
                out[f"edge_peaking_db_{sfx}"] = pk
            except ValueError as e:
                notes.append(f"edge_bw_mhz_{sfx}, edge_peaking_db_{sfx}: {e}")
            if n == EDGE_N:
                try:
                    out[f"edge_relock_ns_{tag}"] = relock_at(p, band, code, vt) * 1e9
                except (ValueError, RuntimeError) as e:
                    notes.append(f"edge_relock_ns_{tag}: {e}")
    return out, notes
