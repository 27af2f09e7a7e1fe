"""Known-answer cases for the measurement code of model/measure.py."""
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
