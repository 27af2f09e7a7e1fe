"""Elaqon's linear loop: the sampled third-order charge-pump loop in the z-domain.

Time-error form. e[k] is the fb edge minus the reference edge at comparison k (s). The pump
turns it into a charge Icp e[k] at the sampling instant; the filter R1-C1-C2 (the pump
drives the vt node: C2 there, R1 in series with C1 beside it) answers a charge q with

    vt(t) = q (a + b exp(-t/tau2)),   a = 1/(C1 + C2),   b = C1/(C2 (C1 + C2)),
    tau2 = R1 C1 C2/(C1 + C2),

the ring follows vt through the bias's fine path, a first-order lag of tau_r
(vr = vt/(1 + s tau_r)):

    vr(t) = q (a (1 - exp(-t/tau_r)) + b tau2/(tau2 - tau_r) (exp(-t/tau2) - exp(-t/tau_r))),

and the ring moves the divided edge earlier by (Kv Tref/N) times the integral of vr:

    g(t) = K0 (a t + c0 + c2 exp(-t/tau2) + cr exp(-t/tau_r)),   K0 = Kv Icp Tref/N,
    c0 = b tau2 - a tau_r,  c2 = -b tau2^2/(tau2 - tau_r),
    cr = a tau_r + b tau2 tau_r/(tau2 - tau_r)            (g(0) = 0; per second of e).

With tau_r = 0 this is g(t) = K0 (a t + b tau2 (1 - exp(-t/tau2))). The open loop is the
impulse-invariant transform of g sampled at the next comparisons, t = m T - d for m >= 1
(T = 1/fref; d = t_delay, the charge arriving d after the edge: the modified z-transform):

    L(z) = K0 [ a T z/(z-1)^2 + (c0 - a d)/(z-1) + c2 exp(d/tau2) p/(z-p)
                + cr exp(d/tau_r) pr/(z-pr) ],
    p = exp(-T/tau2),  pr = exp(-T/tau_r),

so the sampling of the phase detector is in L itself; no half-period approximation is
made. The closed loop from the reference edge to the fb edge is H = L/(1 + L), H(1) = 1.
When C2 -> 0 and fref -> infinity, L(exp(sT)) -> Icp Kv (R1 + 1/(s C1))/(N s (1 + s tau_r)),
the continuous loop, second-order at tau_r = 0 (pytest: tests/test_model_linear.py).

The gain trim (R2, N4): with vt forced to vlo and vhi, freqcnt counts fb over W reference
cycles, count(v) = floor(W f(band, v)/(N fref)), and the pump code is
code = round(G0/(count_hi - count_lo)), clamped to 1..63 (the pump's 6-bit gain, LSB 0.5 uA:
cells/cp.sp). With Icp = code LSB this makes K = Icp Kv R1/N = G0 LSB R1 fref/(W (vhi - vlo))
rad/s, free of Kv and N.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

try:                       # python-control is the project's tool for the loop
    import control
except ImportError:        # pragma: no cover - requirements.txt installs it
    control = None


@dataclass
class LoopPoint:
    icp: float        # pump current at the trimmed code (A); the mean of up and down
    r1: float         # ohm
    c1: float         # F
    c2: float         # F
    kv: float         # ring gain at the locked vt (Hz/V)
    n: int            # divide ratio
    fref: float       # Hz
    t_delay: float = 0.0   # extra loop delay: the charge arrives this long after the edge (s)
    tau_ring: float = 0.0  # the ring's frequency follows vt with this first-order lag (s)

    def check(self) -> "LoopPoint":
        for name in ("icp", "r1", "c1", "c2", "kv", "n", "fref"):
            v = getattr(self, name)
            if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
                raise ValueError(f"LoopPoint.{name}: must be a positive number ({v!r})")
        for name in ("t_delay", "tau_ring"):
            v = getattr(self, name)
            if not (isinstance(v, (int, float)) and math.isfinite(v) and v >= 0):
                raise ValueError(f"LoopPoint.{name}: must be >= 0 ({v!r})")
        return self


def _terms(lp: LoopPoint):
    """The constants of L(z) (see the module's docstring): T, a, the ramp's constant
    e1 = c0 - a d, the exponential terms [(w_j, p_j)] (L holds w_j/(z - p_j), w_j =
    c_j exp(d/tau_j) p_j), K0 and the whole periods of delay m."""
    lp.check()
    T = 1.0 / lp.fref
    csum = lp.c1 + lp.c2
    a = 1.0 / csum
    b = lp.c1 / (lp.c2 * csum)
    tau2 = lp.r1 * lp.c1 * lp.c2 / csum
    k0 = lp.kv * lp.icp * T / lp.n
    whole, d = divmod(lp.t_delay, T)          # whole periods of delay, and the rest
    tr = lp.tau_ring
    if tr > 0 and abs(tau2 - tr) < 1e-6 * tau2:
        tr = tau2 * (1 + 1e-6)                # the equal-poles case, by its near neighbour
    if tr > 0:
        c0 = b * tau2 - a * tr
        c2 = -b * tau2 ** 2 / (tau2 - tr)
        cr = a * tr + b * tau2 * tr / (tau2 - tr)
        exps = [(c2, tau2), (cr, tr)]
    else:
        c0 = b * tau2
        exps = [(-b * tau2, tau2)]
    # c exp(d/tau) exp(-T/tau), written so that neither factor overflows
    terms = [(c * math.exp(-(T - d) / tau), math.exp(-T / tau)) for c, tau in exps]
    return T, a, c0 - a * d, terms, k0, int(whole)


def loop_gain(lp: LoopPoint, f) -> np.ndarray:
    """L(exp(j 2 pi f T)), evaluated from its partial fractions (exact near z = 1)."""
    T, a, e1, terms, k0, m = _terms(lp)
    z = np.exp(2j * np.pi * np.asarray(f, float) * T)
    zm1 = np.expm1(2j * np.pi * np.asarray(f, float) * T)      # z - 1 without cancellation
    L = a * T * z / zm1 ** 2 + e1 / zm1
    for w, p in terms:
        L = L + w / (z - p)
    return k0 * L * z ** (-m)


def open_loop(lp: LoopPoint):
    """L(z) as a python-control TransferFunction, dt = 1/fref."""
    if control is None:
        raise ImportError("python-control is needed (pip install control)")
    T, a, e1, terms, k0, m = _terms(lp)
    P = np.polynomial.polynomial
    # common denominator (z - 1)^2 prod(z - p_j); polynomials in ascending powers of z here
    zm1 = np.array([-1.0, 1.0])
    zmp = [np.array([-p, 1.0]) for _, p in terms]

    def prod(polys):
        out = np.array([1.0])
        for q in polys:
            out = P.polymul(out, q)
        return out
    zm1sq = P.polymul(zm1, zm1)
    den = P.polymul(zm1sq, prod(zmp))
    num = a * T * P.polymul(np.array([0.0, 1.0]), prod(zmp))     # a T z prod(z - p_j)
    num = P.polyadd(num, e1 * P.polymul(zm1, prod(zmp)))          # e1 (z - 1) prod(z - p_j)
    for j, (w, _) in enumerate(terms):                            # w_j (z - 1)^2 prod(k != j)
        num = P.polyadd(num, w * P.polymul(zm1sq, prod(zmp[:j] + zmp[j + 1:])))
    num = k0 * num
    den = P.polymul(den, np.r_[np.zeros(m), 1.0])                 # z^m: whole periods of delay
    # control takes descending powers
    return control.tf(num[::-1], den[::-1], T)


def closed_loop(lp: LoopPoint, f) -> np.ndarray:
    """H = L/(1 + L) at f: the fb (and output) edge's response to the reference edge."""
    L = loop_gain(lp, f)
    return L / (1 + L)


def is_stable(lp: LoopPoint) -> bool:
    """All closed-loop poles inside the unit circle: roots of den + num of L."""
    tf = open_loop(lp)
    num = np.asarray(tf.num[0][0], float)
    den = np.asarray(tf.den[0][0], float)
    n = max(len(num), len(den))
    cl = np.pad(den, (n - len(den), 0)) + np.pad(num, (n - len(num), 0))
    return bool(np.all(np.abs(np.roots(cl)) < 1.0))


def closed_loop_bw_peaking(lp: LoopPoint, fmax: float | None = None):
    """(-3 dB bandwidth in Hz, peaking in dB) of H = L/(1 + L).

    The bandwidth is the lowest frequency at which |H| falls to 1/sqrt(2) (H(1) = 1); the
    peaking is 20 log10 of the largest |H| up to there and a little past, found on a dense
    log grid and refined. Raises ValueError on an unstable loop or one whose |H| never
    falls below 1/sqrt(2) below fref/2."""
    if not is_stable(lp):
        raise ValueError("closed loop unstable")
    fmax = fmax or 0.5 * lp.fref
    f = np.geomspace(fmax * 1e-6, fmax, 6000)
    mag = np.abs(closed_loop(lp, f))
    below = np.nonzero(mag < 1 / math.sqrt(2))[0]
    if not len(below):
        raise ValueError("|H| stays above -3 dB up to fref/2")
    i = below[0]
    if i == 0:
        raise ValueError("|H| already below -3 dB at the lowest frequency")
    bw = brentq(lambda x: abs(closed_loop(lp, x)) - 1 / math.sqrt(2), f[i - 1], f[i],
                xtol=1e-9 * f[i])
    # peak: on the grid up to the bandwidth, then refined by golden section around it
    k = int(np.argmax(mag[:i + 1]))
    lo, hi = f[max(k - 1, 0)], f[min(k + 1, len(f) - 1)]
    g = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        x1, x2 = hi - g * (hi - lo), lo + g * (hi - lo)
        if abs(closed_loop(lp, x1)) > abs(closed_loop(lp, x2)):
            hi = x2
        else:
            lo = x1
    peak = max(float(mag[k]), float(abs(closed_loop(lp, 0.5 * (lo + hi)))), 1.0)
    return float(bw), 20 * math.log10(peak)


def filter_impedance(lp: LoopPoint, f) -> np.ndarray:
    """Z(s) of the filter seen by the pump at the vt node (ohm)."""
    s = 2j * np.pi * np.asarray(f, float)
    return (1 + s * lp.r1 * lp.c1) / (s * (lp.c1 + lp.c2) * (1 + s * lp.r1 * lp.c1 * lp.c2
                                                             / (lp.c1 + lp.c2)))


def noise_transfer(lp: LoopPoint, f) -> dict:
    """|H(f)|^2 of each source to the output phase (rad at the output frequency).

    The loop's correction is taken as 1/(1 + L(exp(j 2 pi f T))) for a source inside the
    loop, valid below fref/2 (the jitter band ends at 100 MHz, fref/2 is 250 MHz):
      vco: output phase per ring phase (high-pass);
      icp: per pump output noise current (A) into the vt node -> (rad/A)^2;
      r1:  per noise voltage in series with R1 (V) -> (rad/V)^2;
           (both reach the ring through its lag on vt, 1/(1 + s tau_ring));
      ref: per reference-edge phase (rad at fref; also the divider's, refbuf's and pfd's
           input-referred phase), N^2 included."""
    f = np.asarray(f, float)
    if np.any(f <= 0) or np.any(f >= 0.5 * lp.fref):
        raise ValueError("noise_transfer: f must lie in (0, fref/2)")
    L = loop_gain(lp, f)
    s = 2j * np.pi * f
    corr = 1 / (1 + L)
    vco_of_v = 2 * np.pi * lp.kv / (s * (1 + s * lp.tau_ring))   # output rad per V on vt
    z = filter_impedance(lp, f)
    tau2 = lp.r1 * lp.c1 * lp.c2 / (lp.c1 + lp.c2)
    vt_of_vr1 = lp.c1 / ((lp.c1 + lp.c2) * (1 + s * tau2))  # vt per V in series with R1
    return {
        "vco": np.abs(corr) ** 2,
        "icp": np.abs(vco_of_v * z * corr) ** 2,
        "r1": np.abs(vco_of_v * vt_of_vr1 * corr) ** 2,
        "ref": np.abs(lp.n * L * corr) ** 2,
    }


# ---- the gain trim ----------------------------------------------------------------------

def count(f_ring: float, n: int, fref: float, w: int) -> int:
    """fb edges counted in a window of w reference cycles opened with the divider released
    in step with refck: whole divided periods, so the count errs one way only (R2)."""
    return int(math.floor(w * f_ring / (n * fref)))


CODE_MAX = 63          # the pump's 6-bit gain code (cells/cp.sp)


def trim_code(f_lo: float, f_hi: float, n: int, fref: float, g0: float, w: int,
              dcount_err: int = 0, code_max: int = CODE_MAX) -> int:
    """The pump code the trim sets from the ring frequencies at vlo and vhi:
    round(G0/(count_hi - count_lo)), clamped 1..63 (dcount_err adds a count error;
    code_max other than 63 only to show what a narrower clamp costs)."""
    dc = count(f_hi, n, fref, w) - count(f_lo, n, fref, w) + dcount_err
    if dc <= 0:
        return code_max
    return int(min(code_max, max(1, round(g0 / dc))))


def loop_point(p, band: int, vt: float, code: int, n: int, mismatch_mean: bool = True,
               t_delay: float | None = None) -> LoopPoint:
    """The LoopPoint of a corner's parameters (model.params.CornerParams) at a band, the
    locked vt and a pump code: Icp the mean of the measured up and down currents of that
    code, Kv the local slope of the band curve at vt (from model.zloop's interpolation),
    and the loop delay t_div (default): the fb edge reports the ring's phase t_div late,
    which is how the sampled plant (model.zloop) has it; the ring's lag tau_ring."""
    if t_delay is None:
        t_delay = p.t_div
    from model.zloop import BandCurves
    curves = BandCurves(p)
    icp = 0.5 * (p.icp_up[code] + p.icp_dn[code]) if mismatch_mean else p.icp_up[code]
    return LoopPoint(icp=icp, r1=p.r1, c1=p.c1, c2=p.c2, kv=curves.kv(band, vt), n=n,
                     fref=p.fref, t_delay=t_delay, tau_ring=p.tau_ring)


# ---- loop sizing over measured band curves (doc/notes/loop-sizing.md) -------------------

def sizing_cases(curves, n, vmid=0.35, vlo=0.25, vhi=0.45, fref=500e6, margin=0.01):
    """The lock points the logic can land on at divide ratio n: for each band of `curves`
    (band -> callable f(vt) with .derivative()), the vt where f = n fref, kept when it lies
    within half a band step (in vt, at vmid) plus `margin` of vmid, where PLACE leaves it;
    when no band does (the range's end), the band whose lock point lies nearest vmid.
    Returns [(band, vt_lock, f(vlo), f(vhi), local slope df/dvt at vt_lock)]."""
    ft = n * fref
    near, best = [], None
    for b in sorted(curves):
        c = curves[b]
        vv = np.linspace(vlo - 0.1, vhi + 0.1, 4001)
        ff = c(vv)
        if not (ff[0] <= ft <= ff[-1]):
            continue
        vl = float(np.interp(ft, ff, vv))
        nb = curves[b + 1] if b + 1 in curves else curves[b - 1]
        step = abs(float(c(vmid) - nb(vmid))) / float(c.derivative()(vmid))
        case = (b, vl, float(c(vlo)), float(c(vhi)), float(c.derivative()(vl)))
        if abs(vl - vmid) <= step / 2 + margin:
            near.append(case)
        if best is None or abs(vl - vmid) < abs(best[1] - vmid):
            best = case
    return near or ([best] if best else [])


def sizing(curves_by_corner, spreads, g0, lsb, w, r1, c1, c2, fref=500e6,
           ratios=(10, 12, 14), errs=(-1, 0, 1), code_max=CODE_MAX, t_delay=0.0, tau_ring=0.0):
    """Bandwidth and peaking after the trim at every landing point, corner, N and count
    error: a list of dicts. The pump LSB is Vx/Rb-derived, so it moves as 1/rspread; R1 as
    rspread; C1 and C2 as cspread. tau_ring: the ring's lag (s), one for every corner or a
    dict corner -> lag."""
    rows = []
    for corner, curves in curves_by_corner.items():
        rs, cs = spreads[corner]
        tr = tau_ring[corner] if isinstance(tau_ring, dict) else tau_ring
        for n in ratios:
            for b, vl, flo, fhi, kv in sizing_cases(curves, n, fref=fref):
                for e in errs:
                    dc = count(fhi, n, fref, w) - count(flo, n, fref, w) + e
                    code = trim_code(flo, fhi, n, fref, g0, w, e, code_max)
                    lp = LoopPoint(code * lsb / rs, r1 * rs, c1 * cs, c2 * cs, kv, n, fref,
                                   t_delay, tr)
                    bw, pk = closed_loop_bw_peaking(lp)
                    rows.append(dict(corner=corner, n=n, band=b, vt=vl, dcount=dc,
                                     ideal=g0 / dc, code=code, kv_per_f=kv / (n * fref),
                                     bw_mhz=bw / 1e6, peaking_db=pk))
    return rows


def _read_curves(path):
    """osc_curves.csv of benches/osc.py (band, vt, f_ghz) -> band -> PCHIP through vt <= 0.5."""
    import csv
    from scipy.interpolate import PchipInterpolator
    pts = {}
    with open(path) as fh:
        for r in csv.DictReader(fh):
            pts.setdefault(int(r["band"]), {})[float(r["vt"])] = float(r["f_ghz"]) * 1e9
    out = {}
    for b, d in pts.items():
        vs = sorted(v for v in d if v <= 0.5)
        out[b] = PchipInterpolator(vs, [d[v] for v in vs], extrapolate=True)
    return out


def main(argv=None):
    """python3 -m model.linear --curves CORNER=osc_curves.csv [...] [--g0 --lsb --w --r1 --c1 --c2]
    prints the trimmed loop at each corner and N (doc/notes/loop-sizing.md)."""
    import argparse
    import tomllib
    from pathlib import Path
    ap = argparse.ArgumentParser(prog="python3 -m model.linear")
    ap.add_argument("--curves", action="append", required=True, metavar="CORNER=CSV")
    ap.add_argument("--g0", type=float, default=1540,
                    help="the trim constant (rtl/elaqon_ctrl.sv's G0)")
    ap.add_argument("--lsb", type=float, default=0.5e-6, help="the pump's current a code (A)")
    ap.add_argument("--w", type=int, default=256)
    ap.add_argument("--r1", type=float, default=12.6e3)
    ap.add_argument("--c1", type=float, default=8e-12)
    ap.add_argument("--c2", type=float, default=270e-15)
    ap.add_argument("--t-delay", type=float, default=100e-12,
                    help="ring edge to fb edge (t_div), an assumption until the bench measures it")
    ap.add_argument("--tau-ring", action="append", default=[], metavar="[CORNER=]SECONDS",
                    help="the ring's lag on vt: one value for every corner, or CORNER=value "
                         "(each corner given needs one then); default 0")
    ap.add_argument("--code-max", type=int, default=CODE_MAX,
                    help="other than 63 only to show what a narrower clamp costs")
    a = ap.parse_args(argv)
    lim = tomllib.loads((Path(__file__).resolve().parents[1] / "signoff" /
                         "elaqon.limits.toml").read_text())
    spreads = {c["name"]: (c["params"]["rspread"], c["params"]["cspread"]) for c in lim["corner"]}
    cbc = {}
    for item in a.curves:
        corner, path = item.split("=", 1)
        if corner not in spreads:
            raise SystemExit(f"unknown corner {corner}")
        cbc[corner] = _read_curves(path)
    tau = 0.0
    if any("=" in x for x in a.tau_ring):
        tau = {}
        for x in a.tau_ring:
            corner, _, v = x.partition("=")
            tau[corner] = float(v)
        if set(tau) != set(cbc):
            raise SystemExit(f"--tau-ring: corners {sorted(tau)}, curves {sorted(cbc)}")
    elif a.tau_ring:
        tau = float(a.tau_ring[-1])
    rows = sizing(cbc, spreads, a.g0, a.lsb, a.w, a.r1, a.c1, a.c2, code_max=a.code_max,
                  t_delay=a.t_delay, tau_ring=tau)
    if not rows:
        raise SystemExit("no landing point in the curves given")
    print(f"G0 {a.g0:g}, LSB {a.lsb * 1e6:.4f} uA, W {a.w}, R1 {a.r1 / 1e3:g} kohm, "
          f"C1 {a.c1 * 1e12:g} pF, C2 {a.c2 * 1e15:g} fF (times the corner's spreads), "
          f"codes 1..{a.code_max}, dcount error -1/0/+1, loop delay {a.t_delay * 1e12:g} ps, "
          "ring lag " + (", ".join(f"{c} {v * 1e12:g} ps" for c, v in tau.items())
                         if isinstance(tau, dict) else f"{tau * 1e12:g} ps"))
    print("| corner | N | bands | lock vt (V) | local Kv (f/V) | code (G0/dcount) "
          "| bw (MHz) | peaking (dB) |")
    print("|---|---|---|---|---|---|---|---|")
    for corner in cbc:
        for n in (10, 12, 14):
            r = [x for x in rows if x["corner"] == corner and x["n"] == n]
            if not r:
                print(f"| {corner} | {n} | no band holds {n * 0.5:g} GHz within vlo-0.1..vhi+0.1 V | | | | | |")
                continue

            def rng(k, fmt):
                lo, hi = min(x[k] for x in r), max(x[k] for x in r)
                return (fmt % lo) if fmt % lo == fmt % hi else f"{fmt % lo}-{fmt % hi}"
            print(f"| {corner} | {n} | {rng('band', '%d')} | {rng('vt', '%.3f')} | "
                  f"{rng('kv_per_f', '%.3f')} | {rng('code', '%d')} ({rng('ideal', '%.1f')}) | "
                  f"{rng('bw_mhz', '%.1f')} | {rng('peaking_db', '%.2f')} |")
    lo = min(rows, key=lambda x: x["bw_mhz"])
    hi = max(rows, key=lambda x: x["bw_mhz"])
    pk = max(rows, key=lambda x: x["peaking_db"])
    print(f"bandwidth {lo['bw_mhz']:.1f} ({lo['corner']} N{lo['n']} band {lo['band']}) to "
          f"{hi['bw_mhz']:.1f} MHz ({hi['corner']} N{hi['n']} band {hi['band']}); "
          f"peaking up to {pk['peaking_db']:.2f} dB ({pk['corner']} N{pk['n']}); "
          f"least ideal code {min(x['ideal'] for x in rows):.1f}")


if __name__ == "__main__":
    main()
