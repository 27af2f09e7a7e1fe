"""Measurements on simulated waveforms and model traces: edges, phase error, frequency,
reference spur, duty (and its settling), output pulses' widths and swings, a ring's lag after a step of its control, settling time, the worst of a set, and rms jitter from a phase-noise
spectrum.

Product code, used by the benches and tested with known answers in tests/test_measure.py.
"""
import numpy as np


def crossings(t, v, level, rising=True):
    """Times at which v crosses level (rising, or falling), by linear interpolation."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if rising:
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    frac = -v[idx] / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def edge_offsets(t_ref, t_fb, t0, t1):
    """For each feedback edge in [t0, t1], its offset from the nearest reference edge
    (positive: feedback late)."""
    t_ref = np.asarray(t_ref)
    out = []
    for tf in np.asarray(t_fb):
        if t0 <= tf <= t1 and len(t_ref):
            k = np.argmin(np.abs(t_ref - tf))
            out.append(tf - t_ref[k])
    return np.array(out)


def mean_frequency(t_edges, t0, t1):
    """Mean frequency of the rising edges inside [t0, t1]."""
    e = np.asarray(t_edges)
    e = e[(e >= t0) & (e <= t1)]
    if len(e) < 2:
        raise ValueError("fewer than two edges in the window")
    return (len(e) - 1) / (e[-1] - e[0])


def spectrum(t, v, t0, t1, dt=0.5e-12):
    """Amplitude spectrum of v over [t0, t1], resampled at dt, with a Hann window,
    scaled so that a sine of amplitude A reads A at its bin."""
    tu = np.arange(t0, t1, dt)
    vu = np.interp(tu, t, v)
    vu = vu - vu.mean()
    w = np.hanning(len(vu))
    s = np.abs(np.fft.rfft(vu * w)) * 2 / w.sum()
    f = np.fft.rfftfreq(len(vu), dt)
    return f, s


def spur_dbc(t, v, t0, t1, fref):
    """The larger of the two sidebands at +-fref around the carrier, in dB below it.

    The window [t0, t1] should hold a whole number of reference cycles, so that carrier and
    sidebands fall on bins; each is read as the largest bin within one bin of its place."""
    f, s = spectrum(t, v, t0, t1)
    df = f[1] - f[0]
    c = int(np.argmax(s[f > 0.1 * fref])) + int(np.count_nonzero(f <= 0.1 * fref))
    k = int(round(fref / df))

    def peak(i):
        return s[max(i - 1, 0):i + 2].max()

    carrier = peak(c)
    side = max(peak(c - k), peak(c + k))
    return 20 * np.log10(side / carrier)


def duty(t, v, t0, t1, level=None):
    """Mean duty cycle (0..1) of v over the whole periods inside [t0, t1]: each period from
    one rising crossing of `level` (default: halfway between v's extremes there) to the
    next, high from its rising to its falling crossing."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    sel = (t >= t0) & (t <= t1)
    if level is None:
        level = 0.5 * (v[sel].max() + v[sel].min())
    r = crossings(t[sel], v[sel], level, rising=True)
    f = crossings(t[sel], v[sel], level, rising=False)
    highs, periods = [], []
    for a, b in zip(r[:-1], r[1:]):
        fall = f[(f > a) & (f < b)]
        if len(fall) != 1:
            raise ValueError("duty: not one falling crossing between two rising ones")
        highs.append(fall[0] - a)
        periods.append(b - a)
    if not periods:
        raise ValueError("duty: no whole period in the window")
    return float(np.sum(highs) / np.sum(periods))


def duty_cycles(t, v, level, t0, ncyc):
    """The duty (0..1) of v over its first `ncyc` whole periods after t0, each period from
    one rising crossing of `level` to the next, high from its rising to its falling
    crossing; and the duty of the first and of the second ncyc // 2 of them (ncyc even),
    whose difference shows whether the waveform had settled.  Returns (duty, first,
    second).  Raises ValueError when fewer than ncyc whole periods follow t0, or a period
    does not hold exactly one falling crossing: a duty that was not measured is never
    returned."""
    if ncyc < 2 or ncyc % 2:
        raise ValueError("duty_cycles: an even number of cycles, at least 2, is needed")
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    r = crossings(t, v, level, rising=True)
    f = crossings(t, v, level, rising=False)
    r = r[r > t0]
    if len(r) < ncyc + 1:
        raise ValueError(f"duty_cycles: {max(len(r) - 1, 0)} whole periods after t0, "
                         f"{ncyc} needed")
    highs, periods = [], []
    for a, b in zip(r[:ncyc], r[1:ncyc + 1]):
        fall = f[(f > a) & (f < b)]
        if len(fall) != 1:
            raise ValueError(f"duty_cycles: {len(fall)} falling crossings in the period "
                             f"from {a:g} s")
        highs.append(fall[0] - a)
        periods.append(b - a)
    h, p, m = np.array(highs), np.array(periods), ncyc // 2
    return (float(h.sum() / p.sum()), float(h[:m].sum() / p[:m].sum()),
            float(h[m:].sum() / p[m:].sum()))


def pulses(t, v, vdd, t0, t1, lo=0.1, hi=0.9):
    """Every whole output pulse of v inside [t0, t1], high and low, by levels that are
    shares of the supply vdd.

    A high pulse is a stretch where v stands above lo * vdd between two stretches below
    it; a low pulse a stretch below hi * vdd between two above it.  Its width is the time
    between its two crossings of vdd / 2 (0 where it does not cross: a runt), its swing
    how far it goes from the level it leaves: for a high pulse its peak less the higher of
    the two lows beside it (each stretch's least value), for a low pulse the lower of the
    two highs beside it less its trough; a stretch beside it that the window cuts is left
    out (it may not have reached its level) unless both are cut.  A pulse counts only when it begins and ends
    inside the window: a stretch cut by t0 or t1 is not a pulse.
    Returns [(kind, t_start, t_end, width, swing)], kind 'high' or 'low', t_start and
    t_end its crossings of the lo (or hi) level, in time order.  A level stretch that
    never ends (the output held low) is no pulse."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    sel = (t >= t0) & (t <= t1)
    t, v = t[sel], v[sel]
    if len(t) < 3:
        raise ValueError("pulses: fewer than three points in the window")
    out = []
    for kind, thr in (("high", lo * vdd), ("low", hi * vdd)):
        above = v > thr
        # stretch boundaries: indices where `above` changes
        edges = np.nonzero(above[1:] != above[:-1])[0] + 1
        bounds = np.concatenate([[0], edges, [len(v)]])
        stretches = [(bounds[i], bounds[i + 1], bool(above[bounds[i]]))
                     for i in range(len(bounds) - 1)]
        want = (kind == "high")
        for j in range(1, len(stretches) - 1):
            a, b, up = stretches[j]
            if up != want:
                continue
            # the levels beside it: from the whole stretches beside it where there are any
            # (a stretch cut by the window may not have reached its level)
            side = [stretches[i][:2] for i in (j - 1, j + 1) if 0 < i < len(stretches) - 1]
            if not side:
                side = [stretches[j - 1][:2], stretches[j + 1][:2]]
            seg_t, seg_v = t[max(a - 1, 0):b + 1], v[max(a - 1, 0):b + 1]
            mid = 0.5 * vdd
            if want:
                swing = float(v[a:b].max() - max(v[x:y].min() for x, y in side))
                r = crossings(seg_t, seg_v, mid, rising=True)
                f = crossings(seg_t, seg_v, mid, rising=False)
                width = float(f[-1] - r[0]) if len(r) and len(f) and f[-1] > r[0] else 0.0
            else:
                swing = float(min(v[x:y].max() for x, y in side) - v[a:b].min())
                f = crossings(seg_t, seg_v, mid, rising=False)
                r = crossings(seg_t, seg_v, mid, rising=True)
                width = float(r[-1] - f[0]) if len(r) and len(f) and r[-1] > f[0] else 0.0
            ts = float(crossings(t[a - 1:a + 1], v[a - 1:a + 1], thr, rising=want)[0])
            te = float(crossings(t[b - 1:b + 1], v[b - 1:b + 1], thr, rising=not want)[0])
            out.append((kind, ts, te, width, swing))
    return sorted(out, key=lambda p: p[1])


def step_lag(t_edges, t_step, t_end, min_cycles=6):
    """The time constant with which a ring's frequency follows a step of its control (the
    ring's lag on vt, model/params.py's tau_ring), from its rising edges: each whole period
    that starts at or after t_step and ends by t_end gives a frequency 1/period at its
    midpoint, and f(t) = f_inf + A exp(-(t - t_step)/tau) is fitted to them by least
    squares (f_inf free, so that no settled window is assumed).  A first-order lag's
    period means are that same exponential (each scaled by one near-constant factor), so
    the fit is exact for it.  Raises ValueError when too few periods lie in the window, the
    fit fails, or tau is not positive and under a third of the window: a lag that was not
    seen to settle, or a step lost in the periods' scatter, is never returned."""
    import warnings
    from scipy.optimize import OptimizeWarning, curve_fit
    e = np.asarray(t_edges, float)
    e = e[(e >= t_step) & (e <= t_end)]
    if len(e) < min_cycles + 1:
        raise ValueError(f"step_lag: {max(len(e) - 1, 0)} periods after the step, "
                         f"{min_cycles} needed")
    tm = 0.5 * (e[1:] + e[:-1]) - t_step
    fc = 1.0 / np.diff(e)
    span = t_end - t_step
    f_inf0 = float(np.mean(fc[-max(2, len(fc) // 4):]))
    a0 = float(fc[0] - f_inf0)
    if a0 == 0:
        raise ValueError("step_lag: the frequency did not move after the step")
    try:
        with warnings.catch_warnings():         # the scatter test below judges the fit
            warnings.simplefilter("ignore", OptimizeWarning)
            (f_inf, a, tau), _ = curve_fit(lambda x, fi, aa, tt: fi + aa * np.exp(-x / tt),
                                           tm, fc, p0=(f_inf0, a0, span / 8), maxfev=20000)
    except (RuntimeError, ValueError) as err:
        raise ValueError(f"step_lag: the fit failed ({err})") from err
    rms = float(np.sqrt(np.mean((fc - f_inf - a * np.exp(-tm / tau)) ** 2)))
    if not abs(a) > 10 * rms or not abs(a) > 1e-6 * abs(f_inf):
        raise ValueError(f"step_lag: the step ({a:g} Hz) does not stand out of the "
                         f"periods' scatter ({rms:g} Hz rms)")
    if not (np.isfinite(tau) and 0 < tau < span / 3):
        raise ValueError(f"step_lag: tau {tau:g} s is not positive and under a third of "
                         f"the {span:g} s window")
    return float(tau)


def settle_time(t, err, bound, t_from=None, hold_min=1):
    """First time after which |err| stays within `bound` to the end of the trace, measured
    from t_from (default t[0]): the time of the first sample of the final run of samples
    inside the bound. A sample that is None or NaN (no comparison) is outside. Raises
    ValueError when the trace ends outside the bound or holds it for fewer than hold_min
    samples: a figure that was not reached is never returned."""
    t = np.asarray(t, float)
    e = np.array([np.nan if x is None else x for x in err], float)
    if len(t) != len(e) or not len(t):
        raise ValueError("settle_time: t and err of equal, non-zero length needed")
    inside = np.abs(e) < bound                      # NaN compares False: outside
    out = np.nonzero(~inside)[0]
    k = out[-1] + 1 if len(out) else 0
    if len(t) - k < hold_min:
        raise ValueError(f"settle_time: held {len(t) - k} samples inside +-{bound}, "
                         f"{hold_min} needed")
    return float(t[k] - (t[0] if t_from is None else t_from))


def worst(values, lo=None, hi=None):
    """The worst of a set against its limits: (key, value) with the least margin, where the
    margin is value - lo against a minimum, hi - value against a maximum, and the smaller
    of the two for a window. `values` is a dict (key -> value) or a sequence (its index is
    the key). A NaN or None value is the worst of all."""
    if lo is None and hi is None:
        raise ValueError("worst: a limit (lo, hi or both) is needed")
    items = list(values.items()) if isinstance(values, dict) else list(enumerate(values))
    if not items:
        raise ValueError("worst: an empty set has no worst")

    def margin(v):
        if v is None or not np.isfinite(v):
            return -np.inf
        m = np.inf
        if lo is not None:
            m = min(m, v - lo)
        if hi is not None:
            m = min(m, hi - v)
        return m
    return min(items, key=lambda kv: margin(kv[1]))


def integrate_phase_noise(f, s_phi, f1, f2):
    """rms phase (rad) of a one-sided phase-noise spectrum s_phi (rad^2/Hz) at offsets f,
    integrated from f1 to f2; piecewise power law between the points (exact for a spectrum
    that is a power law between them)."""
    f = np.asarray(f, float)
    s = np.asarray(s_phi, float)
    if np.any(np.diff(f) <= 0) or np.any(f <= 0) or np.any(s <= 0):
        raise ValueError("integrate_phase_noise: f rising and positive, s_phi positive")
    if f1 < f[0] or f2 > f[-1] or f1 >= f2:
        raise ValueError("integrate_phase_noise: [f1, f2] must lie inside f")
    # the spectrum on [f1, f2], its ends interpolated in log-log
    ff = np.r_[f1, f[(f > f1) & (f < f2)], f2]
    ss = np.exp(np.interp(np.log(ff), np.log(f), np.log(s)))
    a, b = ff[:-1], ff[1:]
    sa, sb = ss[:-1], ss[1:]
    k = np.log(sb / sa) / np.log(b / a)             # the slope of each piece in log-log
    near = np.abs(k + 1) < 1e-9
    kk = np.where(near, 0.0, k)
    piece = np.where(near, sa * a * np.log(b / a),
                     sa * a / (kk + 1) * ((b / a) ** (kk + 1) - 1))
    return float(np.sqrt(np.sum(piece)))


def jitter_rms(f, l_dbc, f1, f2, fc):
    """rms jitter (s) of a carrier at fc from its single-sideband phase noise L(f) in dBc/Hz:
    S_phi = 2 * 10^(L/10), integrated from f1 to f2, over 2 pi fc."""
    s = 2 * 10 ** (np.asarray(l_dbc, float) / 10)
    return integrate_phase_noise(f, s, f1, f2) / (2 * np.pi * fc)


def plot_lock(t, vt, t_ref, t_fb, t_rel, path, title):
    """The lock transient: vt, and each feedback edge's offset from its reference edge."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    ax[0].plot(np.asarray(t) * 1e9, vt, lw=0.8)
    ax[0].set_ylabel("vt (V)")
    ax[0].axvline(t_rel * 1e9, color="0.6", lw=0.6, ls="--")
    off = edge_offsets(t_ref, t_fb, t_rel, t[-1])
    tf = np.asarray([x for x in t_fb if x >= t_rel])[:len(off)]
    ax[1].plot(tf * 1e9, off * 1e12, ".", ms=3)
    ax[1].axhline(10, color="r", lw=0.6)
    ax[1].axhline(-10, color="r", lw=0.6)
    ax[1].set_ylabel("fb - ref (ps)")
    ax[1].set_xlabel("time (ns)")
    ax[0].set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)
