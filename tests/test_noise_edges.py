"""Known-answer cases for the ISF deck's edge reader (benches/lib/noise.py, edge_series):
a kick that lands on a crossing must not count one edge three times."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "lib"))
import noise  # noqa: E402

T = 1 / 7.0e9
VDD = 0.7


def _wave(glitch_at=None, depth=0.0, width=0.4e-12):
    """A 7 GHz sine about VDD/2, 0.35 V amplitude, 0.05 ps steps, 20 periods; optionally a
    glitch of `depth` volts against the slope, `width` s wide, centred at `glitch_at`."""
    t = np.arange(0, 20 * T, 0.05e-12)
    v = VDD / 2 + 0.35 * np.sin(2 * np.pi * t / T)
    if glitch_at is not None:
        slope = np.sign(np.cos(2 * np.pi * glitch_at / T))
        bump = np.clip(1 - np.abs(t - glitch_at) / (width / 2), 0, None)
        v = v - slope * depth * bump
    return t, v


def test_clean_wave_gives_every_edge_once():
    t, v = _wave()
    up, dn = noise.edge_series(t, v, VDD / 2, T)
    assert len(up) == 19 and len(dn) == 20
    assert np.diff(up) == pytest.approx(np.full(18, T), rel=1e-6)
    assert up[0] == pytest.approx(T, rel=1e-6)          # rising at each whole period
    assert dn[0] == pytest.approx(T / 2, rel=1e-6)      # falling half a period on


@pytest.mark.parametrize("k", [5, 11])
def test_glitch_on_a_falling_crossing_is_one_edge(k):
    """A glitch at the falling crossing of period k pushes the node back up across the
    level (fall, rise, fall within ~0.4 ps): one falling edge stays, no rising edge added."""
    tg = (k + 0.5) * T + 0.3e-12
    t, v = _wave(tg, depth=0.02)
    raw_up = noise.measure.crossings(t, v, VDD / 2, True)
    raw_dn = noise.measure.crossings(t, v, VDD / 2, False)
    assert len(raw_up) == 20 and len(raw_dn) == 21       # the glitch is really there
    up, dn = noise.edge_series(t, v, VDD / 2, T)
    assert len(up) == 19 and len(dn) == 20
    assert np.all(np.diff(up) > 0.9 * T) and np.all(np.diff(dn) > 0.9 * T)
    near = dn[np.argmin(np.abs(dn - tg))]
    assert abs(near - tg) < 0.5e-12                     # the edge kept is the glitch's own


def test_glitch_on_a_rising_crossing_is_one_edge():
    tg = 7 * T + 0.3e-12
    t, v = _wave(tg, depth=0.02)
    assert len(noise.measure.crossings(t, v, VDD / 2, True)) == 20     # the glitch is there
    up, dn = noise.edge_series(t, v, VDD / 2, T)
    assert len(up) == 19 and len(dn) == 20
    assert np.all(np.diff(up) > 0.9 * T)


def test_real_half_periods_are_not_taken_for_glitches():
    """Neighbouring crossings of opposite sense half a period apart are edges, not a
    glitch (the glitch window is an eighth of a period)."""
    t, v = _wave()
    up, dn = noise.edge_series(t, v, VDD / 2, T, glitch=0.125)
    assert len(up) + len(dn) == 39
