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


def trapezoid(t, f0, d, tr, t_on=0.0, t_off=None):
    """A clock of 0-1 V at f0, high for d of each period at half swing, 0-100 % edges of
    tr; low before t_on and, if given, from the first falling edge after t_off."""
    per = 1 / f0
    x = ((t - t_on + tr) % per) - tr                    # the rising edge not split
    hi = d * per
    v = np.clip(np.minimum((x + tr / 2) / tr, (hi + tr / 2 - x) / tr), 0, 1)
    v = np.where(t < t_on - tr / 2, 0.0, v)
    if t_off is not None:
        k_off = np.ceil((t_off - t_on) / per)
        v = np.where(t - t_on > k_off * per - tr / 2, 0.0, v)
    return v


@pytest.mark.parametrize("d", [0.45, 0.5, 0.537])
def test_duty_cycles_known_duty_and_halves(d):
    """A 7 GHz trapezoid of duty d: duty_cycles reads d over 20 periods, both halves too."""
    t = np.arange(0, 4e-9, 0.1e-12)
    v = trapezoid(t, 7e9, d, 15e-12)
    got, first, second = measure.duty_cycles(t, v, 0.5, 0.3e-9, 20)
    assert got == pytest.approx(d, abs=1e-4)
    assert first == pytest.approx(d, abs=1e-4) and second == pytest.approx(d, abs=1e-4)


def test_duty_cycles_sees_a_drift_between_halves():
    """Duty moving from 0.48 to 0.52 over the window: the halves differ, the mean sits
    between them."""
    t = np.arange(0, 4e-9, 0.1e-12)
    f0, per = 7e9, 1 / 7e9
    dd = 0.48 + 0.04 * t / 4e-9
    x = ((t + 15e-12) % per) - 15e-12
    v = np.clip(np.minimum((x + 7.5e-12) / 15e-12, (dd * per + 7.5e-12 - x) / 15e-12), 0, 1)
    got, first, second = measure.duty_cycles(t, v, 0.5, 0.0, 24)
    assert first < got < second
    assert second - first == pytest.approx(0.04 * 12 * per / 4e-9, rel=0.05)


def test_duty_cycles_refuses_too_few_periods():
    t = np.arange(0, 1e-9, 0.1e-12)
    v = trapezoid(t, 7e9, 0.5, 15e-12)
    with pytest.raises(ValueError):
        measure.duty_cycles(t, v, 0.5, 0.0, 10)
    with pytest.raises(ValueError):
        measure.duty_cycles(t, v, 0.5, 0.0, 3)


def test_pulses_of_a_clean_burst():
    """A 7 GHz burst of duty 0.5 from 1 ns, stopped after 1.95 ns, restarted at 3.5 ns: every
    whole pulse is 71.4 ps wide and swings 1 V; the standby low is one long low pulse; the
    pulses cut by the window are not counted."""
    t = np.arange(0, 5e-9, 0.1e-12)
    per = 1 / 7e9
    v = np.maximum(trapezoid(t, 7e9, 0.5, 15e-12, t_on=1e-9, t_off=1.95e-9) * (t < 3e-9),
                   trapezoid(t, 7e9, 0.5, 15e-12, t_on=3.5e-9))
    ps = measure.pulses(t, v, 1.0, 0.5e-9, 4.6e-9)
    highs = [p for p in ps if p[0] == "high"]
    lows = [p for p in ps if p[0] == "low"]
    assert all(p[3] == pytest.approx(per / 2, abs=0.05e-12) for p in highs)
    assert all(p[4] == pytest.approx(1.0) for p in ps)
    assert max(p[3] for p in lows) == pytest.approx(3.5e-9 - (1e-9 + 6.5 * per),
                                                    abs=1e-12)
    assert min(p[3] for p in lows) == pytest.approx(per / 2, abs=0.05e-12)
    # the whole pulses only: 7 in the first burst, 8 after the restart (the 9th, from
    # 3.5 ns + 8 periods = 4.643 ns, is past the window), and the low after the last is cut
    assert len(highs) == 15 and highs[-1][2] < 4.6e-9
    assert lows[-1][1] < highs[-1][1]


def test_pulses_see_a_narrow_pulse_and_a_runt():
    """A 20 ps pulse to full swing, and a bump to 0.3 V that never crosses half swing:
    width 20 ps and swing 1; width 0 and swing 0.3."""
    t = np.arange(0, 1e-9, 0.1e-12)
    v = np.zeros_like(t)
    edge = 5e-12
    for (a, w, h) in ((0.2e-9, 20e-12, 1.0), (0.6e-9, 30e-12, 0.3)):
        v = np.maximum(v, h * np.clip(np.minimum((t - a + edge / 2) / edge,
                                                 (a + w + edge / 2 - t) / edge), 0, 1))
    ps = measure.pulses(t, v, 1.0, 0.0, 1e-9)
    highs = [p for p in ps if p[0] == "high"]
    assert len(highs) == 2
    assert highs[0][3] == pytest.approx(20e-12, abs=0.05e-12)
    assert highs[0][4] == pytest.approx(1.0)
    assert highs[1][3] == 0.0
    assert highs[1][4] == pytest.approx(0.3, abs=1e-6)


def test_pulses_swing_ignores_a_level_cut_by_the_window():
    """The window ends on the falling edge after the last whole pulse: that pulse's swing
    is still the whole 1 V (the cut low beside it is not a level)."""
    t = np.arange(0, 2e-9, 0.1e-12)
    per = 1 / 7e9
    v = trapezoid(t, 7e9, 0.5, 15e-12, t_on=0.5e-9)
    k = 6
    t_fall = 0.5e-9 + k * per + per / 2                  # the 7th pulse's falling crossing
    ps = measure.pulses(t, v, 1.0, 0.2e-9, t_fall + 6.8e-12)   # 0.1 V crossed at +6 ps
    highs = [p for p in ps if p[0] == "high"]
    assert len(highs) == k + 1
    assert highs[-1][4] == pytest.approx(1.0, abs=1e-3)
    assert all(p[4] == pytest.approx(1.0, abs=1e-3) for p in ps)
