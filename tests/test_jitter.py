"""Known-answer cases for the jitter estimate (model/jitter.py) and the noise decks'
readers (benches/lib/noise.py). Each is tight enough to catch a factor of 2 or a sign."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from model import jitter as J

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "lib"))
import noise  # noqa: E402

F0 = 7.0e9


# ---------------------------------------------------------------- integration ---------

def test_flat_phase_noise_integrates_to_closed_form():
    """L = -100 dBc/Hz flat from 10 kHz to 100 MHz at 7 GHz:
    sigma = sqrt(2 * 1e-10 * (1e8 - 1e4)) / (2 pi 7e9) = 3.2155 ps."""
    f = np.logspace(3, 9, 61)
    s_phi = np.full_like(f, 2 * 1e-10)
    want = math.sqrt(2e-10 * (1e8 - 1e4)) / (2 * math.pi * F0)
    assert want == pytest.approx(3.2155e-12, rel=1e-4)
    assert J.jitter_of(f, s_phi, F0) == pytest.approx(want, rel=1e-9)


def test_one_over_f2_phase_noise_integrates_to_closed_form():
    """L = -100 dBc/Hz at 1 MHz falling 20 dB a decade: the integral is
    2e-10 * 1e12 * (1/1e4 - 1/1e8), on a coarse grid (piecewise power law is exact)."""
    f = np.logspace(3, 9, 7)
    s_phi = 2e-10 * (1e6 / f) ** 2
    want = math.sqrt(2e-10 * 1e12 * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * F0)
    assert J.jitter_of(f, s_phi, F0) == pytest.approx(want, rel=1e-9)


def test_jitter_of_rejects_bad_spectra():
    f = np.logspace(3, 9, 7)
    with pytest.raises(J.JitterError):
        J.jitter_of(f, -np.ones_like(f), F0)
    with pytest.raises(J.JitterError):
        J.jitter_of(f, np.full_like(f, np.nan), F0)
    with pytest.raises(ValueError):                # band outside the offsets
        J.jitter_of(np.logspace(5, 9, 5), np.ones(5), F0)


# ---------------------------------------------------------------- kicked edges --------

def synthetic_edges(g_of_phase, kicks_phase, q, period=1 / F0, n_series=6, drift=1e-17,
                    spacing=3, overlap=0.0):
    """An oscillator's crossings (n_series nodes and directions, each its own offset and a
    slow drift of its own), kicked at the given phases of series 0's rising crossings as
    the kicks before have already moved them: each kick moves every later edge by
    -g q T / (2 pi), T the local period, with a decaying extra in the first period after
    it (amplitude settling, to be skipped). Returns the series, kick times, true shifts
    and true phases."""
    n_cyc = 12 + len(kicks_phase) * (spacing + 2)
    n = np.arange(n_cyc)
    # crossings of the series placed off the kicks' phases (a kick within a shift of an
    # edge would move it across the kick)
    base = [(s / n_series + 0.013 * s + 0.011) * period + n * period + drift * (s + 1) * n ** 2
            for s in range(n_series)]
    series = [b.copy() for b in base]
    kicks, shifts, phases = [], [], []
    m, prev = 8, 0.0
    for i, ph in enumerate(kicks_phase):
        m += (spacing + (1 if (ph - prev) % 1.0 < 0 else 0)) if i else 0
        if i and ph < prev:
            m += 1
        e0 = series[0]
        t_loc = e0[m + 1] - e0[m]
        tk = e0[m] + ph * t_loc
        d = -g_of_phase(2 * np.pi * ph) * q * t_loc / (2 * np.pi)
        for e in series:
            after = e > tk
            e[after] += d
            e[after & (e < tk + period)] += 0.3 * d      # unsettled: an extra that decays
            e[(e <= tk) & (e > tk - overlap)] += 0.5 * d  # a crossing that the kick overlaps
        kicks.append(tk)
        shifts.append(d)
        phases.append(2 * np.pi * ph)
        prev = ph
    return series, np.array(kicks), np.array(shifts), np.array(phases)


def test_isf_read_from_synthetic_kicked_edges():
    g_true = lambda ph: 3e13 * np.sin(ph - 0.4) + 4e12   # rad/C, with a dc part
    phases = np.arange(24) / 24
    series, kicks, shift, ph = synthetic_edges(g_true, phases, 1e-15)
    k = J.kick_shifts(series, kicks, 0.0, settle=1.3)
    dph = np.angle(np.exp(1j * (k.phase - ph)))          # modulo 2 pi
    assert np.allclose(dph, 0, atol=1e-6)
    assert np.allclose(k.shift, shift, rtol=1e-6, atol=1e-19)
    g = k.dphi / 1e-15
    assert np.allclose(g, g_true(ph), rtol=1e-5, atol=1e8)
    assert k.resid_rms < 1e-18


def test_isf_sign_positive_charge_that_advances_edges():
    """A kick that moves the edges earlier is a positive phase shift, g > 0."""
    series, kicks, shift, _ = synthetic_edges(lambda ph: 2e13 + 0 * ph, [0.1, 0.3, 0.6],
                                              1e-15)
    k = J.kick_shifts(series, kicks, 0.0)
    assert np.all(k.shift < 0) and np.all(k.dphi > 0)
    assert np.allclose(k.dphi / 1e-15, 2e13, rtol=1e-6)


def test_kick_overlapping_a_crossing_is_guarded():
    """A kick 0.3 ps after a crossing of series 0 already moves that crossing (its width):
    read as an unkicked edge it spoils the fit; with a guard before each kick it is left
    out and every shift comes back exact."""
    g_true = lambda ph: 3e13 * np.sin(ph) + 1e12
    phases = np.array([0.1, 0.3, 0.0021, 0.7, 0.9])    # the third 0.3 ps after an edge
    series, kicks, shift, _ = synthetic_edges(g_true, phases, 2e-15, overlap=1e-12)
    bad = J.kick_shifts(series, kicks, 0.0)
    good = J.kick_shifts(series, kicks, 0.0, guard=2e-12)
    assert np.allclose(good.shift, shift, rtol=1e-6, atol=1e-19)
    assert good.resid_rms < 1e-18 < 1e-16 < bad.resid_rms


def test_kick_shifts_rejects_missing_edge_and_short_spacing():
    series, kicks, _, _ = synthetic_edges(lambda ph: 1e13 * np.cos(ph), np.arange(6) / 6,
                                          1e-15)
    bad = [np.delete(series[0], 20)] + series[1:]
    with pytest.raises(J.JitterError):
        J.kick_shifts(bad, kicks, 0.0)
    with pytest.raises(J.JitterError):                     # no settled edge between kicks
        J.kick_shifts(series, kicks, 0.0, settle=5.0)
    with pytest.raises(J.JitterError):
        J.kick_shifts(series, kicks[::-1], 0.0)
    with pytest.raises(J.JitterError):
        J.kick_shifts(series, kicks, kicks[0])              # no unkicked stretch


def test_periodic_spline_of_a_smooth_isf():
    """12 samples of a two-harmonic curve, read back between them within 1 % of its
    amplitude, across the wrap at 2 pi too; too few or doubled samples fail."""
    ph = 2 * np.pi * (np.arange(12) + 0.3) / 12
    y = lambda p: np.sin(p - 0.2) + 0.3 * np.cos(2 * p)
    q = np.linspace(0, 2 * np.pi, 97)
    assert np.max(np.abs(J.periodic_spline(q, ph, y(ph)) - y(q))) < 0.01
    assert np.allclose(J.periodic_spline(ph, ph, y(ph)), y(ph))
    with pytest.raises(J.JitterError):
        J.periodic_spline(q, ph[:3], y(ph[:3]))
    with pytest.raises(J.JitterError):
        J.periodic_spline(q, np.r_[ph, ph[0] + 2 * np.pi], np.r_[y(ph), 0.0])


def test_isf_stats_of_a_sine():
    ph = 2 * np.pi * np.arange(72) / 72
    g = 1e13 * np.sin(ph) + 2e12
    rms, dc = J.isf_stats(ph, g, 50e-15)
    assert dc == pytest.approx(2e12 * 50e-15, rel=1e-3)
    assert rms == pytest.approx(50e-15 * math.sqrt(1e26 / 2 + 4e24), rel=2e-3)


# ---------------------------------------------------------------- ring phase noise -----

def ring_case(g0, s_w, a_fl, split):
    """One node, g = +g0 in the first half cycle and -g0 in the second (or g0 throughout),
    white S_w throughout; flicker a_fl^2/f from device 'p' in the first half and 'n' in
    the second (or one device throughout)."""
    J_ = 36
    ph = 2 * np.pi * np.arange(J_) / J_
    fr = np.logspace(3, 10, 36)
    half = ph < np.pi
    pfl = np.where(half[:, None], a_fl ** 2 / fr[None, :], 0.0)
    nfl = np.where(~half[:, None], a_fl ** 2 / fr[None, :], 0.0)
    fl = {"p": pfl, "n": nfl} if split else {"pn": pfl + nfl}
    rn = J.RingNoise(phase=ph, freq=fr, white={"x": np.full(J_, s_w)}, flicker={"x": fl})
    g = (lambda p: np.where(np.mod(p, 2 * np.pi) < np.pi, g0, -g0))
    return rn, g


def test_ring_white_phase_noise_is_hajimiri_eq21():
    """Constant g and S_w: S_phi = 2 L = g^2 S_w / (2 pi f)^2."""
    rn, _ = ring_case(3e13, 1e-22, 0.0, split=True)
    f = np.array([1e5, 1e6, 1e7])
    sw, sfl = J.ring_phase_noise(f, {"x": lambda p: 3e13 + 0 * p}, rn)
    assert np.allclose(sw, (3e13) ** 2 * 1e-22 / (2 * np.pi * f) ** 2, rtol=1e-12)
    assert np.all(sfl == 0)


def test_ring_flicker_is_coherent_per_device_not_lumped():
    """Pull-up flicker in the half where g = +g0, pull-down in the half where g = -g0:
    each device's mean of g sqrt(S) is g0 a / 2 (in size), so the sum of their squares is
    g0^2 a^2 / (2 f); lumped into one device they would cancel to zero."""
    g0, a = 2e13, 1e-8
    f = np.array([1e4, 1e6, 1e8])
    rn, g = ring_case(g0, 0.0, a, split=True)
    _, sfl = J.ring_phase_noise(f, {"x": g}, rn)
    want = 2 * (g0 * a / 2) ** 2 / f / (2 * np.pi * f) ** 2
    assert np.allclose(sfl, want, rtol=1e-9)
    rn1, g1 = ring_case(g0, 0.0, a, split=False)
    _, lumped = J.ring_phase_noise(f, {"x": g1}, rn1)
    assert np.all(lumped < 1e-9 * want)


def test_ring_phase_noise_rejects_garbled_input():
    rn, g = ring_case(1e13, 1e-22, 1e-8, split=True)
    f = np.array([1e5])
    with pytest.raises(J.JitterError):
        J.ring_phase_noise(f, {}, rn)                      # no g for node x
    bad = J.RingNoise(rn.phase, rn.freq, {"x": rn.white["x"][:-1]}, rn.flicker)
    with pytest.raises(J.JitterError):
        J.ring_phase_noise(f, {"x": g}, bad)
    bad = J.RingNoise(rn.phase, rn.freq, {"x": np.full(36, np.nan)}, rn.flicker)
    with pytest.raises(J.JitterError):
        J.ring_phase_noise(f, {"x": g}, bad)
    with pytest.raises(J.JitterError):
        J.ring_phase_noise(np.array([1e11]), {"x": g}, rn)   # outside the .noise sweep


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_dominant_node_takes_the_larger_in_either_order(order):
    vals = {"a": 1e-24, "b": 3e-24}
    contrib = {k: vals[k] for k in order}
    assert J.dominant_node(contrib) == "b"
    vals = {"a": 3e-24, "b": 1e-24}
    assert J.dominant_node({k: vals[k] for k in order}) == "a"
    with pytest.raises(J.JitterError):
        J.dominant_node({})
    with pytest.raises(J.JitterError):
        J.dominant_node({"a": "x"})


# ---------------------------------------------------------------- other sources --------

def test_pump_noise_duty_white_d_flicker_d2():
    s = J.pump_current_noise(np.array([4e-24]), np.array([9e-24]), 0.05,
                             np.array([1e-26]), np.array([0.0]))
    assert s[0] == pytest.approx(0.05 * 4e-24 + 0.0025 * 9e-24 + 0.95 * 1e-26, rel=1e-12)
    with pytest.raises(J.JitterError):
        J.pump_current_noise(np.ones(1), np.ones(1), 1.5)


def test_thermal_noise_of_r1():
    assert J.thermal_voltage_noise(14e3, 25.0) == pytest.approx(
        4 * 1.380649e-23 * 298.15 * 14e3, rel=1e-12)
    with pytest.raises(J.JitterError):
        J.thermal_voltage_noise(-1.0, 25.0)


def test_sampled_white_edge_jitter_through_an_ideal_reference_path():
    """Independent jitter sigma on each 500 MHz edge, passed whole (|H|^2 = N^2) from
    10 kHz to 100 MHz: sigma_out = sigma sqrt(2 (f2 - f1) / fref)."""
    f = np.logspace(4, 8, 41)
    sigma, fref, n = 100e-15, 500e6, 14
    s_ref = (2 * np.pi * fref) ** 2 * J.sampled_timing_noise(f, sigma, fref)
    got = J.jitter_of(f, s_ref * n ** 2, n * fref)
    assert got == pytest.approx(sigma * math.sqrt(2 * (1e8 - 1e4) / fref), rel=1e-9)
    with pytest.raises(J.JitterError):
        J.sampled_timing_noise(np.array([3e8]), sigma, fref)    # above fs/2


def test_frequency_noise_to_phase_noise():
    f = np.array([1e4, 1e6])
    assert np.allclose(J.s_phi_from_freq_noise(f, np.array([1e2, 1e2])), 1e2 / f ** 2)


# ---------------------------------------------------------------- the loop ------------

LP = J.LoopPointCT(icp=40e-6, r1=14e3, c1=8e-12, c2=270e-15, kv=5.93e9, n=14, fref=500e6)


def test_ct_loop_limits():
    """Far inside the loop the output follows N times the reference and the pump's noise
    reads through 2 pi N / Icp; far outside it the ring's own noise passes whole."""
    lo, hi = np.array([1e2]), np.array([5e9])
    h = J.noise_transfer_ct(LP, lo)
    assert h["ref"][0] == pytest.approx(14 ** 2, rel=1e-4)
    assert h["icp"][0] == pytest.approx((2 * np.pi * 14 / 40e-6) ** 2, rel=1e-4)
    assert h["vco"][0] < 1e-9
    assert J.noise_transfer_ct(LP, hi)["vco"][0] == pytest.approx(1.0, rel=1e-3)
    # R1's noise in series with R1 at low f: |vt/vn| -> C1/(C1+C2) times the pump's
    # transfer over Z, i.e. (2 pi N 2 pi f C1 / Icp)^2
    want = (2 * np.pi * 14 * 2 * np.pi * 1e2 * 8e-12 / 40e-6) ** 2
    assert h["r1"][0] == pytest.approx(want, rel=1e-3)


def sources_flat(values):
    f = np.logspace(4, 8, 41)
    return f, {k: np.full_like(f, v) for k, v in values.items()}


def unit_transfer(f):
    return {k: np.ones_like(f) for k in ("vco", "icp", "r1", "ref")}


def test_propagate_sums_in_rss_and_keeps_each_source_in_either_order():
    base = {k: 0.0 for k in J.SOURCES}
    a = dict(base, ring=2e-10, cp=8e-10)
    b = dict(base, ring=8e-10, cp=2e-10)
    f, sa = sources_flat(a)
    _, sb = sources_flat(b)
    ea = J.propagate(f, sa, unit_transfer(f), F0)
    eb = J.propagate(f, sb, unit_transfer(f), F0)
    one = math.sqrt(2e-10 * (1e8 - 1e4)) / (2 * math.pi * F0)
    assert ea.jitter["ring"] == pytest.approx(one, rel=1e-9)
    assert ea.jitter["cp"] == pytest.approx(2 * one, rel=1e-9)
    assert eb.jitter["ring"] == pytest.approx(2 * one, rel=1e-9)
    assert eb.jitter["cp"] == pytest.approx(one, rel=1e-9)
    assert ea.total == pytest.approx(math.sqrt(5) * one, rel=1e-9)
    assert eb.total == pytest.approx(ea.total, rel=1e-12)
    assert ea.jitter["bias"] == 0.0


def test_propagate_fails_on_a_missing_or_garbled_source():
    f, s = sources_flat({k: 1e-12 for k in J.SOURCES})
    del s["outbuf"]
    with pytest.raises(J.JitterError):
        J.propagate(f, s, unit_transfer(f), F0)
    f, s = sources_flat({k: 1e-12 for k in J.SOURCES})
    s["pfd"] = s["pfd"][:-1]
    with pytest.raises(J.JitterError):
        J.propagate(f, s, unit_transfer(f), F0)
    f, s = sources_flat({k: 1e-12 for k in J.SOURCES})
    s["r1"] = np.full_like(f, np.nan)
    with pytest.raises(J.JitterError):
        J.propagate(f, s, unit_transfer(f), F0)
    tr = unit_transfer(f)
    del tr["icp"]
    f, s = sources_flat({k: 1e-12 for k in J.SOURCES})
    with pytest.raises(J.JitterError):
        J.propagate(f, s, tr, F0)


def test_fom_known_values():
    assert J.fom_db(1e-12, 1e-3) == pytest.approx(-240.0, abs=1e-9)
    assert J.fom_db(2e-12, 4e-3) == pytest.approx(-240 + 20 * math.log10(2)
                                                  + 10 * math.log10(4), abs=1e-9)
    with pytest.raises(J.JitterError):
        J.fom_db(1e-12, -1e-3)
    with pytest.raises(J.JitterError):
        J.fom_db(float("nan"), 1e-3)


def test_rss_of_nothing_fails():
    with pytest.raises(J.JitterError):
        J.rss([])
    assert J.rss([3.0, 4.0]) == 5.0


# ---------------------------------------------------------------- deck readers --------

RAW = """Title: * t
Date: x
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_n.x.m1\tvoltage-density
\t3\tonoise_n.x.m1_1overf\tvoltage-density
\t4\tonoise_n.x.m1_id\tvoltage-density
\t5\tonoise_spectrum\tvoltage-density
Values:
 0\t1.000000e+03
\t1.0e-9
\t3.0e-12
\t2.0e-12
\t1.0e-12
\t3.0e-12
 1\t1.000000e+06
\t1.0e-9
\t2.0e-12
\t0.0
\t2.0e-12
\t2.0e-12
"""


def test_noise_reader_gives_psd_per_device(tmp_path):
    p = tmp_path / "n.raw"
    p.write_text(RAW)
    f, tot, devs = noise.noise_by_device(p)
    assert list(f) == [1e3, 1e6]
    assert np.allclose(tot, [9e-24, 4e-24])
    s, fl = devs["n.x.m1"]
    assert np.allclose(s, [9e-24, 4e-24]) and np.allclose(fl, [4e-24, 0.0])


def test_noise_reader_rejects_a_truncated_file(tmp_path):
    p = tmp_path / "n.raw"
    p.write_text(RAW.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(noise.NoiseError):
        noise.noise_by_device(p)
    p.write_text("garbage\n")
    with pytest.raises(noise.NoiseError):
        noise.noise_by_device(p)


def test_header_without_temperature_fails(tmp_path):
    h = tmp_path / "h.spice"
    h.write_text(".param vdd=0.7\n")
    with pytest.raises(noise.NoiseError):
        noise.header_values(h)
    h.write_text("* c\n.temp 25\n.param vdd=0.7\n.param cload=20f\n")
    hv = noise.header_values(h)
    assert hv["temp"] == 25.0 and hv["vdd"] == 0.7 and hv["cload"] == "20f"


def test_switching_nodes_find_the_crossing_and_its_start():
    t = np.linspace(0, 100e-12, 1001)
    v = np.clip((t - 40e-12) / 20e-12, 0, 1) * 0.7       # 0 at 40 ps, 0.7 at 60 ps
    sw = noise.switching_nodes(t, {"a": v, "b": 0.7 - v, "c": 0 * t}, ["a", "b", "c"],
                               0.7, 0, 100e-12)
    assert set(sw) == {"a", "b"}
    tx, t0, rising = sw["a"]
    assert rising and tx == pytest.approx(50e-12, abs=0.2e-12)
    assert t0 == pytest.approx(42e-12, abs=0.2e-12)
    assert not sw["b"][2]


def test_sampled_loop_transfer_agrees_with_the_ct_loop_well_inside_fref():
    """model.linear's z-domain transfers (contract E) against this file's continuous-time
    third-order loop, far below fref where sampling moves nothing: within 2 %."""
    from model import linear
    lp = linear.LoopPoint(icp=40e-6, r1=14e3, c1=8e-12, c2=270e-15, kv=5.93e9, n=14,
                          fref=500e6)
    f = np.logspace(4, 6.3, 12)
    hz = linear.noise_transfer(lp, f)
    hc = J.noise_transfer_ct(LP, f)
    for k in ("vco", "icp", "r1", "ref"):
        assert np.allclose(hz[k], hc[k], rtol=0.02), k


# ---------------------------------------------------------------- four gates, code +-1 --

def test_gate_gains_recover_each_gate_from_its_step_against_a_drifting_base():
    """find_vt's levels: a known gain on each of the four gates, read through
    gain_levels/gate_gains, with a linear drift over the levels that must cancel."""
    k = {"vbn": 20.9e9, "vbp": -16.0e9, "vfn": 3.1e9, "vfp": -2.4e9}
    levels = noise.gain_levels((0.25, 0.35, 0.45))
    assert len(levels) == 3 + 2 * len(noise.GATES)
    f = []
    for i, lv in enumerate(levels):
        f.append(7e9 + 5e9 * (lv[0] - 0.35) + 1e5 * i
                 + sum(k[g] * lv[1 + j] for j, g in enumerate(noise.GATES)))
    got = noise.gate_gains(f)
    for g in noise.GATES:
        assert got[g] == pytest.approx(k[g], rel=1e-9), g
    with pytest.raises(noise.NoiseError):
        noise.gate_gains(f[:-1])


def test_weighted_sum_is_a_chain_that_keeps_each_sign():
    lines = noise.weighted_sum("fn", {"vbn": 20.9, "vbp": -16.0, "vfn": 3.0})
    assert lines == ["efn0 fn fn_1 vbn 0 20.9", "efn1 fn_1 fn_2 vbp 0 -16",
                     "efn2 fn_2 0 vfn 0 3"]
    with pytest.raises(noise.NoiseError):
        noise.weighted_sum("fn", {})
    with pytest.raises(J.JitterError):
        noise.weighted_sum("fn", {"vbn": float("nan")})


def _netlist(tmp_path, bias_ports, vco_ports):
    p = tmp_path / "cells.spice"
    p.write_text(f".subckt bias {bias_ports}\nr1 vt vss 1k\n.ends bias\n"
                 f".subckt vco {vco_ports}\nr1 out vss 1k\n.ends vco\n")
    return p


def test_cells_with_the_old_gates_are_refused(tmp_path):
    """The decks wire four gates, ring_en and cal: a bias or vco with the ports of before
    (two gates; no cal) must fail, not run with a gate or the short's input left open."""
    new_b = "vt en ring_en cal fsel0 fsel1 vf iref vbn vbp vfn vfp vtok vdd vss"
    new_v = "vbn vbp vfn vfp b0 b1 b2 b3 b4 en out vdd vss"
    noise.cells_text(_netlist(tmp_path, new_b, new_v), ["bias", "vco"])
    with pytest.raises(noise.NoiseError):
        noise.cells_text(_netlist(tmp_path, "vt en fsel0 fsel1 vf iref vbn vbp vtok vdd vss",
                                  new_v), ["bias"])
    with pytest.raises(noise.NoiseError):
        noise.cells_text(_netlist(tmp_path, "vt en ring_en fsel0 fsel1 vf iref vbn vbp vfn vfp "
                                  "vtok vdd vss", new_v), ["bias"])
    with pytest.raises(noise.NoiseError):
        noise.cells_text(_netlist(tmp_path, new_b, "vbn vbp b0 b1 b2 b3 b4 en out vdd vss"),
                         ["vco"])


def test_ring_deck_takes_the_bias_or_gate_sources_and_needs_every_gate(tmp_path):
    hv = {"vdd": 0.7, "temp": 25.0}
    deck = noise._ring_deck("h.spice", "", {}, hv, 9,
                            gates={"vbn": 0.3, "vbp": 0.4, "vfn": 0.31, "vfp": 0.39})
    assert "xv vbn vbp vfn vfp b0 b1 b2 b3 b4 en out vdd 0 vco" in deck
    assert "vvfn vfn 0 dc 0.310000" in deck and " bias\n" not in deck
    deck = noise._ring_deck("h.spice", "", {}, hv, 9, vt_pwl="0.35",
                            steps={"vfp": "pwl(0 0 1n 0.005)"})
    assert "xb vt vddb en 0 0 vddb vf iref vbn_b vbp_b vfn_b vfp_b vtok vddb 0 bias" in deck
    assert "vsvfp vfp vfp_b pwl(0 0 1n 0.005)" in deck and "vsvbn vbn vbn_b 0" in deck
    with pytest.raises(noise.NoiseError):
        noise._ring_deck("h.spice", "", {}, hv, 9, gates={"vbn": 0.3, "vbp": 0.4})
    with pytest.raises(noise.NoiseError):
        noise._ring_deck("h.spice", "", {}, hv, 9)


def _estimate(scale=1.0):
    f, s = sources_flat({k: scale * 1e-12 * (i + 1) for i, k in enumerate(J.SOURCES)})
    return J.propagate(f, s, unit_transfer(f), F0)


def test_estimate_data_round_trip_and_a_missing_source_fails():
    est, lo = _estimate(), _estimate(1.2)
    data = J.estimate_json(est, {"code_lo": lo})
    back, others = J.estimate_from_json(data)
    assert back.total == pytest.approx(est.total, rel=1e-12)
    assert others["code_lo"].total == pytest.approx(lo.total, rel=1e-12)
    for k in J.SOURCES:
        assert np.allclose(back.s_out[k], est.s_out[k], rtol=1e-12)
    del data["estimate"]["s_out"]["bias"]
    with pytest.raises(J.JitterError):
        J.estimate_from_json(data)
    with pytest.raises(J.JitterError):
        J.estimate_from_json({})


def test_phase_noise_plot_with_the_other_codes_is_written(tmp_path):
    p = tmp_path / "pn.png"
    J.plot(_estimate(), p, "title", others={"code_lo": _estimate(1.2),
                                            "code_hi": _estimate(0.9)})
    assert p.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_report_lines_name_every_source_and_five_bias_devices():
    res = {"others": {"code_hi": _estimate(0.9), "code_lo": _estimate(1.2)},
           "bias_devices": [(f"xb.n{i}", (10 - i) * 1e-13) for i in range(8)]}
    lines = noise.report_lines(res)
    for k in J.SOURCES:
        assert f"jitter_{k}_ps" in lines[0]
    assert "jitter_code_hi_ps" in lines[1] and "jitter_code_lo_ps" in lines[1]
    assert "xb.n4 0.600" in lines[2] and "xb.n5" not in lines[2]


def test_kick_phases_cover_the_period_only_on_the_true_period():
    """Each node's 12 kicks spread over the whole period when they are planned on the
    ring's own period; planned on a period 0.23 % off they bunch into ~70 % of it (the
    case that made the ISF deck measure its period first)."""
    T = 1 / 6.984e9
    plan = noise._kick_plan(T)

    def spread(t_plan):
        ph = np.mod((np.array(noise.kick_times(plan, t_plan, 0.0))) / T, 1.0)
        own = np.sort(ph[[i for i, p in enumerate(plan)
                          if p[0] == "out" and p[1] == noise.KICK_Q]])
        gaps = np.diff(np.r_[own, own[0] + 1])
        return gaps.max()
    assert spread(T) == pytest.approx(1 / 12, rel=1e-6)
    assert spread(1 / 7.0e9) > 0.25
