"""Measurements on simulated waveforms: edges, phase error, frequency and reference spur.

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
