"""Known-answer cases for the linear loop (model/linear.py)."""
import math

import numpy as np
import pytest

from model.linear import (LoopPoint, closed_loop_bw_peaking, count, loop_gain,
                          noise_transfer, open_loop, trim_code)


def second_order(icp, kv, n, r1, c1):
    """Hand-solved continuous second-order loop: wn, zeta, -3 dB point and peaking of
    H = (2 zeta wn s + wn^2)/(s^2 + 2 zeta wn s + wn^2)."""
    wn = math.sqrt(icp * kv / (n * c1))
    zeta = r1 * c1 * wn / 2
    a = 1 + 2 * zeta ** 2
    w3 = wn * math.sqrt(a + math.sqrt(a * a + 1))
    x = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)      # (w/wn)^2 at the peak
    peak = 10 * math.log10((1 + 4 * zeta ** 2 * x) / ((1 - x) ** 2 + 4 * zeta ** 2 * x))
    return wn, zeta, w3 / (2 * math.pi), peak


@pytest.mark.parametrize("r1", [3e3, 14e3])
def test_reduces_to_the_second_order_loop(r1):
    """C2 -> 0 and fref -> large: the sampled third-order loop is the continuous second-order
    one (zeta 0.32 and 1.5 here)."""
    icp, kv, n, c1 = 40e-6, 2e9, 14, 8e-12
    wn, zeta, f3, peak = second_order(icp, kv, n, r1, c1)
    bw, pk = closed_loop_bw_peaking(LoopPoint(icp, r1, c1, c1 * 1e-7, kv, n, 2e11))
    assert bw == pytest.approx(f3, rel=2e-3)
    assert pk == pytest.approx(peak, rel=2e-3, abs=2e-3)


def test_hand_values_of_the_second_order_case():
    """The hand solution itself: zeta 0.7071 gives the textbook 2.09 dB and 2.06 wn."""
    icp, kv, n, c1 = 40e-6, 2e9, 14, 8e-12
    wn = math.sqrt(icp * kv / (n * c1))
    r1 = 2 * 0.70710678 / (c1 * wn)
    wn, zeta, f3, peak = second_order(icp, kv, n, r1, c1)
    assert peak == pytest.approx(2.09, abs=0.01)
    assert f3 * 2 * math.pi / wn == pytest.approx(2.058, abs=0.002)
    bw, pk = closed_loop_bw_peaking(LoopPoint(icp, r1, c1, c1 * 1e-7, kv, n, 2e11))
    assert bw == pytest.approx(f3, rel=2e-3) and pk == pytest.approx(2.09, abs=0.01)


def test_control_tf_agrees_with_the_partial_fractions():
    lp = LoopPoint(30e-6, 14e3, 8e-12, 270e-15, 5.9e9, 14, 500e6, t_delay=0.3e-9)
    tf = open_loop(lp)
    assert tf.dt == pytest.approx(2e-9)
    f = np.array([1e5, 3e6, 2e7, 1e8])
    want = loop_gain(lp, f)
    got = np.array([complex(tf(np.exp(2j * np.pi * x * 2e-9))) for x in f])
    assert np.allclose(got, want, rtol=1e-7)


def test_sampling_and_c2_cost_phase():
    """The full loop at the first cut peaks more than its second-order formula, and an
    extra delay raises the peaking further (R1: never the second-order formula)."""
    icp, kv, n, r1, c1, c2 = 25e-6, 5.9e9, 14, 14e3, 8e-12, 270e-15
    _, _, f3, peak2 = second_order(icp, kv, n, r1, c1)
    bw, pk = closed_loop_bw_peaking(LoopPoint(icp, r1, c1, c2, kv, n, 500e6))
    bw_d, pk_d = closed_loop_bw_peaking(LoopPoint(icp, r1, c1, c2, kv, n, 500e6, t_delay=0.5e-9))
    assert pk > peak2 + 0.1
    assert pk_d > pk + 0.05


def test_noise_transfers_in_band_and_out_of_band():
    lp = LoopPoint(25e-6, 14e3, 8e-12, 270e-15, 5.9e9, 14, 500e6)
    lo, hi = np.array([1e3]), np.array([200e6])
    h = noise_transfer(lp, np.r_[lo, hi])
    # in band: pump noise -> 2 pi N / Icp, reference -> N, ring suppressed
    assert math.sqrt(h["icp"][0]) == pytest.approx(2 * math.pi * 14 / 25e-6, rel=1e-3)
    assert math.sqrt(h["ref"][0]) == pytest.approx(14, rel=1e-4)
    assert h["vco"][0] < 1e-6
    # R1 in band: 2 pi N C1 w / Icp
    assert math.sqrt(h["r1"][0]) == pytest.approx(2 * math.pi * 14 * 8e-12 * 2 * math.pi * 1e3 / 25e-6,
                                                  rel=1e-3)
    # far out: the ring passes (within the sampled loop's residue), R1 seen open loop
    assert h["vco"][1] == pytest.approx(1, abs=0.15)
    s = 2j * math.pi * 200e6
    tau2 = 14e3 * 8e-12 * 270e-15 / (8.27e-12)
    open_r1 = abs(2 * math.pi * 5.9e9 / s * 8e-12 / (8.27e-12 * (1 + s * tau2)))
    assert math.sqrt(h["r1"][1]) == pytest.approx(open_r1, rel=0.15)


def test_trim_rule_counts_and_code():
    """counts are whole fb periods in W reference cycles; 239 and 282 give dcount 43."""
    fref, n, w = 500e6, 14, 256
    f_lo = 239.5 * n * fref / w
    f_hi = 282.2 * n * fref / w
    assert count(f_lo, n, fref, w) == 239 and count(f_hi, n, fref, w) == 282
    assert trim_code(f_lo, f_hi, n, fref, g0=860, w=w) == 20              # 860/43 = 20.0
    assert trim_code(f_lo, f_hi, n, fref, g0=860, w=w, dcount_err=-1) == 20   # 860/42 = 20.5 -> 20
    assert trim_code(f_lo, f_hi, n, fref, g0=2000, w=w) == 47               # 2000/43: no clamp
    assert trim_code(f_lo, f_hi, n, fref, g0=4000, w=w) == 63               # clamped (6 bits)
    assert trim_code(f_lo, f_hi, n, fref, g0=10, w=w) == 1                  # clamped below
    assert trim_code(f_lo, f_lo + 1e6, n, fref, g0=860, w=w) == 63          # no count: top code
    assert trim_code(f_lo, f_hi, n, fref, g0=2000, w=w, code_max=31) == 31  # a 5-bit clamp


# ---- the ring's lag on vt (tau_ring) --------------------------------------------------

LAGGED = dict(icp=22e-6, r1=12.6e3, c1=8e-12, c2=270e-15, kv=5.6e9, n=14, fref=500e6,
              t_delay=80e-12)


def test_lag_to_zero_is_the_loop_without_it():
    """tau_ring -> 0: L(z) and the bandwidth and peaking tend to those of the loop without
    the lag (the same function at tau_ring = 0)."""
    f = np.geomspace(1e4, 2.4e8, 200)
    l0 = loop_gain(LoopPoint(**LAGGED), f)
    l1 = loop_gain(LoopPoint(**LAGGED, tau_ring=1e-16), f)
    assert np.max(np.abs(l1 / l0 - 1)) < 1e-6
    bw0, pk0 = closed_loop_bw_peaking(LoopPoint(**LAGGED))
    bw1, pk1 = closed_loop_bw_peaking(LoopPoint(**LAGGED, tau_ring=1e-16))
    assert bw1 == pytest.approx(bw0, rel=1e-6) and pk1 == pytest.approx(pk0, abs=1e-6)


@pytest.mark.parametrize("tau", [0.25e-9, 1e-9])
def test_lag_in_the_continuous_limit(tau):
    """C2 -> 0 and fref large: L -> Icp Kv (R1 + 1/(s C1))/(N s (1 + s tau)), the lag's pole
    at 1/(2 pi tau); twice the lag is off by far more than the tolerance."""
    icp, kv, n, r1, c1, fref = 40e-6, 2e9, 14, 14e3, 8e-12, 2e11
    f = np.array([1e6, 1e7, 1e8, 3e8, 1e9])
    s = 2j * np.pi * f

    def cont(t):
        return icp * kv * (r1 + 1 / (s * c1)) / (n * s * (1 + s * t))
    got = loop_gain(LoopPoint(icp, r1, c1, c1 * 1e-7, kv, n, fref, tau_ring=tau), f)
    assert np.max(np.abs(got / cont(tau) - 1)) < 2e-3
    assert np.max(np.abs(got / cont(2 * tau) - 1)) > 0.1


def test_lag_control_tf_and_stability():
    """python-control's L(z) with the lag (a fourth pole) equals the partial fractions, also
    with a whole period of delay and at tau_ring = tau2 (equal poles); the lag adds a little peaking."""
    tau2 = 12.6e3 * 8e-12 * 270e-15 / 8.27e-12
    for kw in (dict(tau_ring=0.25e-9), dict(tau_ring=0.25e-9, t_delay=2.3e-9),
               dict(tau_ring=tau2)):
        lp = LoopPoint(**{**LAGGED, **kw})
        tf = open_loop(lp)
        f = np.array([1e5, 3e6, 2e7, 1e8])
        got = np.array([complex(tf(np.exp(2j * np.pi * x * 2e-9))) for x in f])
        assert np.allclose(got, loop_gain(lp, f), rtol=1e-6)
    _, pk0 = closed_loop_bw_peaking(LoopPoint(**LAGGED))
    _, pk1 = closed_loop_bw_peaking(LoopPoint(**LAGGED, tau_ring=0.25e-9))
    assert pk1 > pk0 + 0.005        # 0.695 -> 0.709 dB when run


def test_lag_in_the_noise_transfers():
    """The pump's and R1's noise reach the ring through the lag: far out of band their
    open-loop transfer carries |1/(1 + s tau)|; in band the pump's is still 2 pi N/Icp."""
    lp = LoopPoint(**LAGGED, tau_ring=0.25e-9)
    h = noise_transfer(lp, np.array([1e3, 200e6]))
    h0 = noise_transfer(LoopPoint(**LAGGED), np.array([1e3, 200e6]))
    assert math.sqrt(h["icp"][0]) == pytest.approx(2 * math.pi * 14 / 22e-6, rel=1e-3)
    s = 2j * math.pi * 200e6
    ratio = math.sqrt(h["r1"][1] / h0["r1"][1])
    l0 = abs(1 + loop_gain(LoopPoint(**LAGGED), [200e6])[0])
    l1 = abs(1 + loop_gain(lp, [200e6])[0])
    assert ratio == pytest.approx(abs(1 / (1 + s * 0.25e-9)) * l0 / l1, rel=1e-9)
