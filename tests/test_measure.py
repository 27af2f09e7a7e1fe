"""Known-answer cases for the measurement code of model/measure.py."""
import math

import numpy as np
import pytest
from scipy.special import jv

from model import measure


def test_crossings_of_a_sine():
    t = np.linspace(0, 10e-9, 200001)
    v = np.sin(2 * np.pi * 1e9 * t)
    tc = measure.crossings(t, v, 0.0)
    assert len(tc) == 9                     # rising zero crossings at 1, 2, ... 9 ns
    assert np.allclose(tc, np.arange(1, 10) * 1e-9, atol=1e-15)


def test_edge_offsets_sign_and_size():
    ref = np.arange(10) * 2e-9
    fb = ref + 7e-12
    off = measure.edge_offsets(ref, fb, 0, 20e-9)
    assert np.allclose(off, 7e-12)


@pytest.mark.parametrize("beta", [0.02, 0.005])
def test_spur_of_a_phase_modulated_clock(beta):
    """A square clock at 7 GHz phase-modulated by beta at 500 MHz has its fundamental's
    sidebands at J1(beta)/J0(beta) of the carrier."""
    f0, fm = 7e9, 500e6
    t = np.arange(0, 128e-9, 0.25e-12)
    # edges of a few ps, as a ring clock has: a function of the phase alone, so pure PM
    v = 0.35 * (1 + np.tanh(6 * np.sin(2 * np.pi * f0 * t + beta * np.sin(2 * np.pi * fm * t))))
    got = measure.spur_dbc(t, v, 0, 128e-9, fm)
    want = 20 * np.log10(jv(1, beta) / jv(0, beta))
    assert got == pytest.approx(want, abs=0.3)


def test_mean_frequency():
    e = np.arange(100) / 7e9
    assert measure.mean_frequency(e, 0, 1) == pytest.approx(7e9)


# ---- duty, settling, worst, jitter ------------------------------------------------------

@pytest.mark.parametrize("d", [0.30, 0.5, 0.62])
def test_duty_of_a_pulse_train(d):
    """A 7 GHz trapezoid, high for d of each period (at half swing), edges 10 ps."""
    f0, tr = 7e9, 10e-12
    t = np.arange(0, 3e-9, 0.05e-12)
    ph = (t * f0) % 1.0
    per = 1 / f0
    x = ph * per                                        # time into the period
    hi = d * per
    v = np.clip(np.minimum((x + tr / 2) / tr, (hi + tr / 2 - x) / tr), 0, 1)
    got = measure.duty(t, v, 0.1e-9, 2.9e-9, level=0.5)
    assert got == pytest.approx(d, abs=2e-3)


def test_settle_time_first_of_the_last_run_inside():
    t = np.arange(10) * 2e-9
    err = [50e-12, None, 12e-12, 9e-12, -11e-12, 8e-12, -3e-12, 2e-12, 1e-12, 0.5e-12]
    assert measure.settle_time(t, err, 10e-12) == pytest.approx(5 * 2e-9)
    assert measure.settle_time(t, err, 10e-12, t_from=1e-9) == pytest.approx(9e-9)
    assert measure.settle_time(t, err, 12.5e-12) == pytest.approx(2 * 2e-9)


def test_settle_time_fails_when_not_reached():
    t = np.arange(5) * 2e-9
    with pytest.raises(ValueError):
        measure.settle_time(t, [1e-12, 1e-12, 1e-12, 1e-12, 20e-12], 10e-12)
    with pytest.raises(ValueError):
        measure.settle_time(t, [20e-12, 1e-12, 1e-12, 1e-12, float("nan")], 10e-12)
    with pytest.raises(ValueError):                     # held for fewer than hold_min samples
        measure.settle_time(t, [20e-12, 20e-12, 20e-12, 1e-12, 1e-12], 10e-12, hold_min=3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    """Unequal values in both orders: the worst is found wherever it stands."""
    bw = {"tt": 21.0, "ss_hot": 16.2, "ff_cold": 28.0}
    items = list(bw.items())[::order]
    assert measure.worst(dict(items), lo=15, hi=30) == ("ss_hot", 16.2)
    assert measure.worst(dict(items), hi=30) == ("ff_cold", 28.0)
    pk = [0.4, 0.9, 1.2][::order]
    k, v = measure.worst(pk, hi=1.5)
    assert v == 1.2 and k == (2 if order == 1 else 0)
    lock = [2.1, 2.9, 2.5][::order]
    assert measure.worst(lock, hi=3.0)[1] == 2.9
    assert measure.worst([3.0, float("nan"), 1.0][::order], hi=5)[1] != 1.0


def test_integral_of_a_flat_spectrum():
    """L = -100 dBc/Hz from 10 kHz to 100 MHz: phi^2 = 2e-10 (1e8 - 1e4) rad^2,
    jitter 0.14141 rad / (2 pi 7 GHz) = 3.215 ps."""
    f = np.geomspace(1e3, 1e9, 61)
    j = measure.jitter_rms(f, np.full_like(f, -100.0), 1e4, 1e8, 7e9)
    want = math.sqrt(2e-10 * (1e8 - 1e4)) / (2 * math.pi * 7e9)
    assert j == pytest.approx(want, rel=1e-9)
    assert j == pytest.approx(3.215e-12, rel=1e-3)


def test_integral_of_a_1_over_f2_spectrum():
    """S_phi = S0 (f0/f)^2 on a coarse grid: integral S0 f0^2 (1/f1 - 1/f2), exact for a
    power law whatever the grid."""
    f = np.array([1e3, 1e4, 3e5, 1e7, 1e9])
    s0, f0 = 1e-8, 1e4
    s = s0 * (f0 / f) ** 2
    got = measure.integrate_phase_noise(f, s, 1e4, 1e8)
    assert got ** 2 == pytest.approx(s0 * f0 ** 2 * (1 / 1e4 - 1 / 1e8), rel=1e-9)
    # and a 1/f piece (the log branch)
    s1 = 1e-9 * 1e4 / f
    got1 = measure.integrate_phase_noise(f, s1, 1e4, 1e8)
    assert got1 ** 2 == pytest.approx(1e-9 * 1e4 * math.log(1e4), rel=1e-9)


def test_integral_rejects_a_band_outside_the_spectrum():
    f = np.geomspace(1e5, 1e8, 10)
    with pytest.raises(ValueError):
        measure.integrate_phase_noise(f, np.ones_like(f) * 1e-12, 1e4, 1e8)


def lagged_ring_edges(tau, f0=7.0e9, f1=7.3e9, ts=1e-9, tend=4e-9):
    """Rising edges of a ring at f0 that steps towards f1 at ts with a first-order lag tau
    (phase integrated in closed form)."""
    t = np.arange(0, tend, 0.02e-12)
    x = np.maximum(t - ts, 0)
    g = tau * (1 - np.exp(-x / tau))
    phi = f0 * np.minimum(t, ts) + f1 * x + (f0 - f1) * g
    return np.interp(np.arange(1, int(phi[-1])), phi, t)


@pytest.mark.parametrize("tau", [150e-12, 250e-12, 400e-12])
def test_step_lag_of_a_first_order_ring(tau):
    """The fitted lag of a first-order ring is its tau (0.5 %); twice or half it is far."""
    e = lagged_ring_edges(tau)
    got = measure.step_lag(e, 1e-9, 4e-9)
    assert got == pytest.approx(tau, rel=5e-3)
    assert not got == pytest.approx(2 * tau, rel=0.2) and not got == pytest.approx(tau / 2, rel=0.2)


def test_step_lag_downward_step_and_refusals():
    e = lagged_ring_edges(250e-12, f0=7.3e9, f1=7.0e9)
    assert measure.step_lag(e, 1e-9, 4e-9) == pytest.approx(250e-12, rel=5e-3)
    with pytest.raises(ValueError):                  # too few periods in the window
        measure.step_lag(e, 1e-9, 1.5e-9)
    with pytest.raises(ValueError):                  # not settled within the window
        measure.step_lag(lagged_ring_edges(2e-9, tend=4e-9), 1e-9, 4e-9)
    with pytest.raises(ValueError):                  # no step at all
        measure.step_lag(np.arange(0, 4e-9, 1 / 7e9), 1e-9, 4e-9)
