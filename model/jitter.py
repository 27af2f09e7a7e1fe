"""Elaqon's jitter estimate: each noise source's phase noise, propagated through the loop.

An ngspice transient is noiseless, so the jitter is an estimate built from small-signal
pieces that the noise decks (benches/lib/noise.py) measure at one corner:

- the ring's impulse sensitivity g(phi) = dphi/dq (rad/C) from charge kicks at one ring
  node, and the noise current into each ring node from `.noise` with the ring frozen at
  bias points over its cycle;
- the bias's noise at the ring's four starving gates (coarse vbn, vbp; fine vfn, vfp)
  through the ring's gains on them, their correlation kept (R11: oscillator noise);
- the pump's output current noise, on for the reset pulse's share of the cycle;
- R1's thermal noise, 4kTR1;
- the timing noise that refbuf, pfd, divider and outbuf add to their edges.

The ring's phase noise uses the cyclostationary form of Hajimiri and Lee ("A General
Theory of Phase Noise in Electrical Oscillators", IEEE JSSC 33(2), 1998, sections III-V):
with g(phi) = Gamma(phi)/q_max, a white current of one-sided PSD S_w(phi) into a node gives

    L(f) = <g^2 S_w> / (2 (2 pi f)^2)                             (their eq. 21, 1/f^2)

and a flicker current i(t) = a(phi(t)) n(t) of one device gives

    L(f) = <g sqrt(S_fl(phi, f))>^2 / (2 (2 pi f)^2)              (their section V, 1/f^3)

where <> is the mean over one cycle. The flicker term is summed per device: a device's
flicker is one slow process whose size follows its bias over the cycle, so it is coherent
over the cycle of its own node, and independent of every other device's. Lumping the
devices of a node would let the pull-up's and pull-down's terms cancel, which they do not.

Every spectrum here is one-sided: S_phi (rad^2/Hz), L = S_phi / 2 (dBc/Hz). The result is
labelled an estimate wherever it is printed.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from model import measure

K_BOLTZMANN = 1.380649e-23
F_LO, F_HI = 1e4, 1e8          # the specification's integration band (Hz)


class JitterError(ValueError):
    """An input that is missing, garbled or cannot give an estimate."""


# ---------------------------------------------------------------- input checks --------

def _arr(name, x, positive=False, nonneg=False, ndim=None):
    try:
        a = np.asarray(x, float)
    except (TypeError, ValueError) as e:
        raise JitterError(f"{name}: not numbers ({e})") from e
    if a.size == 0:
        raise JitterError(f"{name}: empty")
    if ndim is not None and a.ndim != ndim:
        raise JitterError(f"{name}: {a.ndim} dimensions, {ndim} expected")
    if not np.all(np.isfinite(a)):
        raise JitterError(f"{name}: not finite")
    if positive and np.any(a <= 0):
        raise JitterError(f"{name}: must be positive")
    if nonneg and np.any(a < 0):
        raise JitterError(f"{name}: must not be negative")
    return a


def _num(name, x, positive=False):
    if isinstance(x, bool) or not isinstance(x, (int, float, np.floating, np.integer)):
        raise JitterError(f"{name}: not a number ({x!r})")
    x = float(x)
    if not math.isfinite(x) or (positive and x <= 0):
        why = "not positive" if math.isfinite(x) else "not finite"
        raise JitterError(f"{name}: {why} ({x!r})")
    return x


# ---------------------------------------------------------------- impulse sensitivity --

@dataclass
class KickResult:
    """Charge kicks read from a transient's edges."""
    period: np.ndarray       # the unkicked period at each kick (s), reference series
    phase: np.ndarray        # each kick's phase (rad, 0..2pi) after the last rising
                             # reference edge before it
    shift: np.ndarray        # each kick's lasting edge shift (s, positive: edges later)
    dphi: np.ndarray         # lasting phase shift (rad) = -2 pi shift / period
    resid_rms: float         # rms residual of the edge fit (s): the reading's precision
    n_edges: int             # edges used


def kick_shifts(series, kicks, t_ref, settle=1.3, ref_series=0, drift_order=2, guard=0.0):
    """Each kick's lasting shift of the oscillation, from the edges around it.

    series   list of ascending crossing times, one list per node and direction; all shift
             alike once a kick's effect has settled
    kicks    ascending kick times
    t_ref    time from which the unkicked oscillation is settled (the reference stretch
             runs from t_ref to the first kick)
    settle   edges less than `settle` periods after a kick are not used (amplitude settling)
    ref_series   the series whose crossings define phase 0 (a rising crossing)
    drift_order  polynomial order of each series' unkicked edge times in its cycle count:
             1 is a constant period; 2 lets a slow drift of period and waveform shape in
             (a ring's bank plates and bias settle over tens of ns, and rising and falling
             crossings then drift apart by a few fs a cycle)
    guard    edges less than `guard` (s) before a kick are not used either: a kick of
             finite width already moves a crossing that it overlaps

    One least-squares fit over every used edge: t = P_s(n) + the sum of the shifts D_k of
    the kicks before it, with a polynomial P_s per series and one D_k per kick, common to
    all series. The unkicked stretch before the first kick is the reference that the D_k
    are read against.
    """
    kicks = _arr("kicks", kicks, ndim=1)
    if np.any(np.diff(kicks) <= 0):
        raise JitterError("kicks: must be ascending")
    if not series:
        raise JitterError("series: none given")
    ser = [_arr(f"series {i}", s, ndim=1) for i, s in enumerate(series)]
    ser = [s[s >= t_ref] for s in ser]
    if not 0 <= ref_series < len(ser):
        raise JitterError("ref_series: no such series")
    nk, ns, no = len(kicks), len(ser), int(drift_order) + 1
    t_guess = None
    for s in ser:
        ref = s[s < kicks[0]]
        if len(ref) < 3:
            raise JitterError("fewer than three unkicked edges before the first kick")
        t_guess = float(np.median(np.diff(ref))) if t_guess is None else t_guess
    rows, ts, n0 = [], [], []
    for si, s in enumerate(ser):
        n = np.rint((s - s[0]) / t_guess)
        if np.any(np.diff(n) != 1):
            raise JitterError(f"series {si}: an edge is missing or doubled")
        n0.append(s[0])
        before = np.searchsorted(kicks, s, side="right")    # kicks before each edge
        for e, ni, kb in zip(s, n, before):
            if kb and e < kicks[kb - 1] + settle * t_guess:
                continue                                  # still settling from kick kb-1
            if kb < nk and e > kicks[kb] - guard:
                continue                                  # overlapped by kick kb
            r = np.zeros(ns * no + nk)
            r[si * no:(si + 1) * no] = (ni / 100.0) ** np.arange(no)
            r[ns * no:ns * no + kb] = 1.0
            rows.append(r)
            ts.append(e)
    A = np.array(rows)
    ts = np.asarray(ts)
    if np.any(A[:, ns * no:].sum(axis=0) == 0) or np.linalg.matrix_rank(A) < A.shape[1]:
        raise JitterError("a kick has no settled edge after it: spacing or settle too short")
    t0 = ts.min()
    y = (ts - t0) / t_guess                               # in periods: a well-scaled fit
    x, *_ = np.linalg.lstsq(A, y, rcond=None)
    resid = (y - A @ x) * t_guess
    d = x[ns * no:] * t_guess
    coef = x[ref_series * no:(ref_series + 1) * no] * t_guess
    coef[0] += t0

    def t_ref_edge(n):                                    # unkicked reference edge n
        return sum(c * (np.asarray(n, float) / 100.0) ** p for p, c in enumerate(coef))

    s0 = ser[ref_series]
    cum = np.r_[0.0, np.cumsum(d)[:-1]]
    phase, period = [], []
    for tk, ck in zip(kicks, cum):
        n = int(np.floor((tk - ck - s0[0]) / t_guess)) + 1
        while t_ref_edge(n) + ck > tk:
            n -= 1
        while t_ref_edge(n + 1) + ck <= tk:
            n += 1
        tp = float(t_ref_edge(n + 1) - t_ref_edge(n))
        period.append(tp)
        phase.append(2 * np.pi * (tk - (t_ref_edge(n) + ck)) / tp)
    period = np.array(period)
    return KickResult(period=period, phase=np.mod(np.array(phase), 2 * np.pi), shift=d,
                      dphi=-2 * np.pi * d / period,
                      resid_rms=float(np.sqrt(np.mean(resid ** 2))), n_edges=len(ts))


def periodic_interp(phase_q, phase, y):
    """y(phase) sampled at `phase` (rad), linearly interpolated at phase_q, periodic 2 pi."""
    p = np.mod(_arr("phase", phase, ndim=1), 2 * np.pi)
    y = _arr("y", y, ndim=1)
    if len(p) != len(y) or len(p) < 3:
        raise JitterError("periodic_interp: three or more samples of equal length needed")
    o = np.argsort(p)
    p, y = p[o], y[o]
    if np.any(np.diff(p) <= 0):
        raise JitterError("periodic_interp: two samples at one phase")
    pp = np.r_[p[-1] - 2 * np.pi, p, p[0] + 2 * np.pi]
    yy = np.r_[y[-1], y, y[0]]
    return np.interp(np.mod(phase_q, 2 * np.pi), pp, yy)


def periodic_spline(phase_q, phase, y):
    """y(phase) sampled at `phase` (rad) through a periodic cubic spline (2 pi), at
    phase_q. An impulse sensitivity is smooth over the cycle: at 12 samples a period the
    spline errs by about 3 % of its rms where linear interpolation errs by 7-10 %."""
    from scipy.interpolate import CubicSpline
    p = np.mod(_arr("phase", phase, ndim=1), 2 * np.pi)
    y = _arr("y", y, ndim=1)
    if len(p) != len(y) or len(p) < 4:
        raise JitterError("periodic_spline: four or more samples of equal length needed")
    o = np.argsort(p)
    p, y = p[o], y[o]
    if np.any(np.diff(p) <= 0) or p[-1] - p[0] >= 2 * np.pi:
        raise JitterError("periodic_spline: two samples at one phase")
    cs = CubicSpline(np.r_[p, p[0] + 2 * np.pi], np.r_[y, y[0]], bc_type="periodic")
    return cs(np.mod(np.asarray(phase_q, float) - p[0], 2 * np.pi) + p[0])


def isf_stats(phase, g, q_max):
    """Gamma(phi) = g(phi) q_max sampled over a cycle: its rms and dc values (the samples
    through a periodic spline, averaged on a fine uniform grid)."""
    grid = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    gam = periodic_spline(grid, phase, g) * _num("q_max", q_max, positive=True)
    return float(np.sqrt(np.mean(gam ** 2))), float(np.mean(gam))


# ---------------------------------------------------------------- ring phase noise -----

@dataclass
class RingNoise:
    """The frozen ring's noise, per node, at bias points uniform over one cycle.

    phase    (J,) bias points (rad), relative to the rising crossing of the ring's output
    freq     (F,) .noise frequencies (Hz), ascending
    white    dict node -> (J,) white current PSD into the node (A^2/Hz)
    flicker  dict node -> dict device -> (J, F) flicker current PSD into the node (A^2/Hz)
    """
    phase: np.ndarray
    freq: np.ndarray
    white: dict
    flicker: dict


def ring_phase_noise(f, g_of_node, rn: RingNoise):
    """Open-loop single-sideband phase noise of the ring, L(f) as S_phi = 2 L (rad^2/Hz),
    white and flicker parts: returns (s_white, s_flicker), each at offsets f.

    g_of_node: dict node -> callable g(phase) (rad/C), the node's impulse sensitivity.
    Every node of rn.white must have one; every bias point is weighted alike (they are
    uniform over the cycle)."""
    f = _arr("f", f, positive=True, ndim=1)
    ph = _arr("phase", rn.phase, ndim=1)
    fr = _arr("freq", rn.freq, positive=True, ndim=1)
    if np.any(np.diff(fr) <= 0):
        raise JitterError("freq: must be ascending")
    if f.min() < fr[0] or f.max() > fr[-1]:
        raise JitterError("offsets outside the .noise frequencies")
    if not rn.white:
        raise JitterError("white: no node")
    w = 2 * np.pi * f
    sw = 0.0
    sfl = np.zeros_like(f)
    for node, s in rn.white.items():
        if node not in g_of_node:
            raise JitterError(f"no impulse sensitivity for node {node}")
        s = _arr(f"white[{node}]", s, nonneg=True, ndim=1)
        if len(s) != len(ph):
            raise JitterError(f"white[{node}]: {len(s)} points, {len(ph)} bias points")
        g = np.asarray(g_of_node[node](ph), float)
        sw += np.mean(g ** 2 * s)
        for dev, sd in rn.flicker.get(node, {}).items():
            sd = _arr(f"flicker[{node}][{dev}]", sd, nonneg=True, ndim=2)
            if sd.shape != (len(ph), len(fr)):
                raise JitterError(f"flicker[{node}][{dev}]: shape {sd.shape}")
            # each bias point's flicker PSD at the offsets, log-log between .noise points
            amp = np.sqrt(np.array([_loglog(f, fr, row) for row in sd]))   # (J, len(f))
            c = np.mean(g[:, None] * amp, axis=0)                        # coherent, per device
            sfl += c ** 2
    # S_phi = 2 L, L = <...> / (2 w^2)
    return sw / w ** 2, sfl / w ** 2


def _loglog(x, xp, yp):
    yp = np.asarray(yp, float)
    if np.all(yp <= 0):
        return np.zeros_like(x)
    tiny = yp[yp > 0].min() * 1e-30
    return np.exp(np.interp(np.log(x), np.log(xp), np.log(np.maximum(yp, tiny))))


def dominant_node(contrib):
    """The node where a device's noise lands: the key of the largest value of `contrib`
    (node -> mean PSD). Of equal values the first key in sorted order wins."""
    if not contrib:
        raise JitterError("dominant_node: no node")
    best = None
    for k in sorted(contrib):
        v = _num(f"contrib[{k}]", contrib[k])
        if best is None or v > contrib[best]:
            best = k
    return best


# ---------------------------------------------------------------- other sources --------

def s_phi_from_freq_noise(f, s_freq):
    """Phase noise (rad^2/Hz) of a frequency noise s_freq (Hz^2/Hz): S_phi = S_f / f^2."""
    f = _arr("f", f, positive=True)
    return _arr("s_freq", s_freq, nonneg=True) / f ** 2


def sampled_timing_noise(f, sigma, fs, s_slow=None):
    """Timing noise PSD (s^2/Hz) of an edge path that adds independent white jitter sigma
    (s rms) to each edge at rate fs, plus a slow (flicker) delay PSD s_slow (s^2/Hz) at f:
    white part 2 sigma^2 / fs, one-sided up to fs / 2."""
    f = _arr("f", f, positive=True)
    _num("sigma", sigma)
    fs = _num("fs", fs, positive=True)
    if np.any(f > fs / 2):
        raise JitterError("sampled_timing_noise: offsets above fs/2")
    s = np.full_like(f, 2 * sigma ** 2 / fs)
    if s_slow is not None:
        s = s + _arr("s_slow", s_slow, nonneg=True)
    return s


def pump_current_noise(s_on_white, s_on_flicker, duty, s_off_white=0.0, s_off_flicker=0.0):
    """Mean output current noise (A^2/Hz) of a pump that is on (up and down together, the
    reset pulse) for `duty` of each reference cycle: a white source gated by a window of
    mean d keeps d of its PSD (it aliases down whole), a slow one d^2 (only the window's
    mean passes); the same for the off part with 1 - d."""
    d = _num("duty", duty)
    if not 0 <= d <= 1:
        raise JitterError(f"duty: {d} outside 0..1")
    return (d * _arr("s_on_white", s_on_white, nonneg=True)
            + d ** 2 * _arr("s_on_flicker", s_on_flicker, nonneg=True)
            + (1 - d) * _arr("s_off_white", s_off_white, nonneg=True)
            + (1 - d) ** 2 * _arr("s_off_flicker", s_off_flicker, nonneg=True))


def thermal_voltage_noise(r, temp_c):
    """4kTR (V^2/Hz) of a resistor r (ohm) at temp_c (C)."""
    return 4 * K_BOLTZMANN * (_num("temp_c", temp_c) + 273.15) * _num("r", r, positive=True)


# ---------------------------------------------------------------- the loop ------------

@dataclass
class LoopPointCT:
    """The loop for the continuous-time transfer (the same fields as model.linear's
    LoopPoint): icp (A), r1 (ohm), c1, c2 (F), kv (Hz/V), n, fref (Hz), t_delay (s)."""
    icp: float
    r1: float
    c1: float
    c2: float
    kv: float
    n: int
    fref: float
    t_delay: float = 0.0


def noise_transfer_ct(lp, f):
    """|H(f)|^2 of each source to the output phase, for the continuous-time third-order
    charge-pump loop (pump gain Icp/2pi, filter R1-C1 with C2 across, VCO 2pi Kv/s, 1/N,
    and a delay t_delay). Keys as model.linear.noise_transfer: vco, icp, r1, ref.
    The sampled loop is model.linear's; this is the hand-checkable reference."""
    f = _arr("f", f, positive=True)
    s = 2j * np.pi * f
    z = (1 + s * lp.r1 * lp.c1) / (s * (lp.c1 + lp.c2) * (1 + s * lp.r1 * lp.c1 * lp.c2
                                                           / (lp.c1 + lp.c2)))
    kvco = 2 * np.pi * lp.kv / s                      # rad per V of vt
    g = lp.icp / (2 * np.pi) * z * kvco / lp.n * np.exp(-s * lp.t_delay)
    e = 1 / (1 + g)
    vt_r1 = lp.c1 / (lp.c1 + lp.c2 + s * lp.r1 * lp.c1 * lp.c2)   # vt per V in series with R1
    return {"vco": np.abs(e) ** 2,
            "icp": np.abs(z * kvco * e) ** 2,
            "r1": np.abs(vt_r1 * kvco * e) ** 2,
            "ref": np.abs(lp.n * g * e) ** 2}


# ---------------------------------------------------------------- the estimate --------

SOURCES = ("ring", "bias", "cp", "r1", "refbuf", "pfd", "div", "outbuf")
# which transfer each source goes through (outbuf is after the loop: none)
PATH = {"ring": "vco", "bias": "vco", "cp": "icp", "r1": "r1", "refbuf": "ref",
        "pfd": "ref", "div": "ref", "outbuf": None}


@dataclass
class Estimate:
    f: np.ndarray                      # offsets (Hz)
    s_out: dict                        # source -> output phase noise (rad^2/Hz)
    jitter: dict                       # source -> rms jitter (s) over [F_LO, F_HI]
    total: float                       # rss of all sources (s)
    f0: float
    notes: list = field(default_factory=list)


def propagate(f, sources, transfer, f0, f_lo=F_LO, f_hi=F_HI):
    """Each source's output phase noise and its rms jitter at the carrier f0.

    sources   dict name -> input spectrum at offsets f, in the unit its path takes:
              ring, bias: open-loop ring phase noise (rad^2/Hz); cp: A^2/Hz at the pump
              output; r1: V^2/Hz in series with R1; refbuf, pfd, div: phase at the
              reference (rad^2/Hz of the 500 MHz edge); outbuf: output phase (rad^2/Hz)
    transfer  dict of |H|^2 at f with keys vco, icp, r1, ref (model.linear.noise_transfer)
    Every name of SOURCES must be given (a missing source fails: it would read as zero).
    """
    f = _arr("f", f, positive=True, ndim=1)
    if f[0] > f_lo or f[-1] < f_hi:
        raise JitterError("offsets must span the integration band")
    missing = [s for s in SOURCES if s not in sources]
    extra = [s for s in sources if s not in SOURCES]
    if missing or extra:
        raise JitterError(f"sources: missing {missing}, unknown {extra}")
    for k in ("vco", "icp", "r1", "ref"):
        if k not in transfer:
            raise JitterError(f"transfer: no '{k}'")
    out, jit = {}, {}
    for name in SOURCES:
        s = _arr(f"source {name}", sources[name], nonneg=True, ndim=1)
        if s.shape != f.shape:
            raise JitterError(f"source {name}: {s.shape} points, {f.shape} offsets")
        p = PATH[name]
        h = 1.0 if p is None else _arr(f"transfer {p}", transfer[p], nonneg=True)
        so = s * h
        out[name] = so
        jit[name] = jitter_of(f, so, f0, f_lo, f_hi)
    total = rss(jit.values())
    return Estimate(f=f, s_out=out, jitter=jit, total=total, f0=f0)


def jitter_of(f, s_phi, f0, f_lo=F_LO, f_hi=F_HI):
    """rms jitter (s) of one-sided output phase noise s_phi (rad^2/Hz) at carrier f0,
    integrated from f_lo to f_hi (model.measure's piecewise power law). A zero spectrum
    gives 0."""
    s = _arr("s_phi", s_phi, nonneg=True)
    f0 = _num("f0", f0, positive=True)
    if not np.any(s > 0):
        return 0.0
    floor = s[s > 0].min() * 1e-12
    return measure.integrate_phase_noise(f, np.maximum(s, floor), f_lo, f_hi) / (2 * np.pi * f0)


def rss(values):
    """Root of the sum of squares of independent contributions."""
    v = [_num("value", x) for x in values]
    if not v:
        raise JitterError("rss: nothing to sum")
    return math.sqrt(sum(x * x for x in v))


def fom_db(jitter_s, power_w):
    """Jitter-power figure of merit, 10 log10((jitter / 1 s)^2 (power / 1 mW)) (dB)."""
    j = _num("jitter", jitter_s, positive=True)
    p = _num("power", power_w, positive=True)
    return 10 * math.log10(j ** 2 * (p / 1e-3))


def estimate_json(est: Estimate, others=None):
    """An Estimate (and optional {label: Estimate} of other loops) as plain data, so that
    its plot can be drawn again from the run that made it (estimate_from_json)."""
    def one(e):
        return {"f": [float(x) for x in e.f], "f0": float(e.f0), "total": float(e.total),
                "jitter": {k: float(v) for k, v in e.jitter.items()},
                "s_out": {k: [float(x) for x in v] for k, v in e.s_out.items()}}
    return {"estimate": one(est), "others": {k: one(v) for k, v in (others or {}).items()}}


def estimate_from_json(data):
    """(Estimate, {label: Estimate}) from estimate_json's data; a missing source fails."""
    def one(d):
        try:
            f = _arr("f", d["f"], positive=True, ndim=1)
            s_out = {k: _arr(f"s_out[{k}]", d["s_out"][k], nonneg=True, ndim=1)
                     for k in SOURCES}
            jit = {k: _num(f"jitter[{k}]", d["jitter"][k]) for k in SOURCES}
            tot, f0 = _num("total", d["total"], positive=True), _num("f0", d["f0"], True)
        except (KeyError, TypeError) as e:
            raise JitterError(f"estimate data: {e!r} missing or garbled") from e
        if any(v.shape != f.shape for v in s_out.values()):
            raise JitterError("estimate data: a spectrum's length differs from f's")
        return Estimate(f=f, s_out=s_out, jitter=jit, total=tot, f0=f0)
    if not isinstance(data, dict) or "estimate" not in data:
        raise JitterError("estimate data: no 'estimate'")
    return one(data["estimate"]), {k: one(v) for k, v in data.get("others", {}).items()}


def plot(est: Estimate, path, title, others=None):
    """The output phase noise by source and in all, L(f) = S_phi / 2 in dBc/Hz; the totals
    of `others` ({label: Estimate}: the same sources through other loops) dashed."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    tot = sum(est.s_out.values())
    for name in SOURCES:
        s = est.s_out[name]
        if np.any(s > 0):
            ax.semilogx(est.f, 10 * np.log10(np.maximum(s / 2, 1e-30)), lw=1,
                        label=f"{name} {est.jitter[name] * 1e15:.0f} fs")
    ax.semilogx(est.f, 10 * np.log10(tot / 2), "k", lw=1.8,
                label=f"total {est.total * 1e15:.0f} fs rms")
    for (label, e), ls in zip(sorted((others or {}).items()), ("--", ":", "-.")):
        ax.semilogx(e.f, 10 * np.log10(sum(e.s_out.values()) / 2), "k", ls=ls, lw=1,
                    label=f"total, {label.replace('_', ' ')} {e.total * 1e15:.0f} fs")
    lo = 10 * np.log10(tot.min() / 2)
    ax.set_ylim(max(lo - 40, -200), 10 * np.log10(tot.max() / 2) + 10)
    ax.set_xlim(est.f[0], est.f[-1])
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left", ncol=2)
    import textwrap
    ax.set_title("\n".join(w for line in title.split("\n") for w in textwrap.wrap(line, 88)),
                 fontsize=7.5)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)
