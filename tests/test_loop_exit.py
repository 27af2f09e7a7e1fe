"""Known-answer cases for the exit deck's pure helpers (benches/loop.py): the logic's pin
order through a standby entry and exit, the pins' pwl points, the pfd's edge pairing after
a release, the largest deck-model edge difference and the relock times' error."""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT))
_spec = importlib.util.spec_from_file_location("elaqon_loop", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)

T = loop.TREF


def test_out_wait_is_the_logic_default():
    assert loop.OUT_WAIT == 2


def test_exit_schedule_follows_seq():
    # entry decided at edge 5: out_en low there; E_OUT two cycles, E_HOLD at edge 8 (its
    # pins through the falling-edge flop at 8.5), E_WAIT 9, E_RING 10; exit decided at 13
    got = loop.exit_schedule(5, 13, out_wait=2)
    assert got == [(5, "out_en", 0),
                   (8.5, "pump_en", 0), (8.5, "pfd_rst", 1), (8.5, "hold", 1),
                   (10, "ring_en", 0), (10, "div_arm", 0),
                   (13, "div_arm", 1), (14, "ring_en", 1),
                   (14.5, "pfd_rst", 0), (14.5, "pump_en", 1), (14.5, "hold", 0)]
    assert [e for e, _, _ in got] == sorted(e for e, _, _ in got)


def test_exit_schedule_earliest_exit():
    # E_IDLE is first reached at the edge after E_RING (edge 11 here)
    assert loop.exit_schedule(5, 11, out_wait=2)[6] == (11, "div_arm", 1)
    with pytest.raises(ValueError):
        loop.exit_schedule(5, 10, out_wait=2)


def test_exit_edges():
    k_exit, k_first = loop.exit_edges(5, out_wait=2, hold=3)
    assert (k_exit, k_first) == (13, 15)


def test_pin_pts():
    e = 10e-12
    assert loop.pin_pts(0, [(1e-9, 1), (3e-9, 0)], edge=e) == [
        (0.0, 0), (1e-9, 0), (1e-9 + e, 1), (3e-9, 1), (3e-9 + e, 0)]
    # a change to the level the pin already has adds nothing
    assert loop.pin_pts(1, [(2e-9, 1)], edge=e) == [(0.0, 1)]
    with pytest.raises(ValueError):
        loop.pin_pts(0, [(2e-9, 1), (1e-9, 0)], edge=e)
    with pytest.raises(ValueError):
        loop.pin_pts(0, [(1e-9, 1), (1e-9 + 5e-12, 0)], edge=e)


def test_pair_edges_in_rank_order():
    ref = 1e-9 + T * np.arange(10)
    err = np.array([150, 80, -20, 5, 1, 0, 0, 0, 0, 0]) * 1e-12
    # fb edges before the release (the locked cycles before the standby) are not paired
    fb = np.r_[ref[:3] - 3 * T, ref + err]
    t, e = loop.pair_edges(ref, fb, t_from=ref[0] - 0.5 * T, n=10)
    assert np.allclose(t, ref)
    assert np.allclose(e, err)


def test_pair_edges_too_few_or_slipped():
    ref = T * np.arange(1, 6)
    with pytest.raises(ValueError):
        loop.pair_edges(ref, ref[:3], t_from=0.5 * T, n=5)
    with pytest.raises(ValueError):
        loop.pair_edges(ref, ref + 0.6 * T, t_from=0.5 * T, n=4)


def test_exit_edge_err_from_the_tenth():
    d = np.zeros(20)
    m = np.zeros(20)
    d[0] = 100e-12                 # the first nine are not judged
    d[8] = 50e-12
    d[12] = 2e-12
    m[15] = -2.5e-12
    x, k = loop.exit_edge_err(d, m, first=10)
    assert x == pytest.approx(2.5e-12)
    assert k == 16
    with pytest.raises(ValueError):
        loop.exit_edge_err(d, m[:19], first=10)
    m[11] = np.nan
    with pytest.raises(ValueError):
        loop.exit_edge_err(d, m, first=10)


def test_relock_times():
    t = T * np.arange(40)
    e_deck = np.where(np.arange(40) < 20, 30e-12, 2e-12)     # within 10 ps from cmp 20
    e_model = np.where(np.arange(40) < 16, 30e-12, 2e-12)    # from cmp 16
    td, tm, pct = loop.relock_times(t, e_deck, t + 5e-9, e_model, before=2 * T, bound=10e-12)
    assert td == pytest.approx(22 * T)
    assert tm == pytest.approx(18 * T)
    assert pct == pytest.approx(100 * (22 / 18 - 1))
    # a trace that leaves the bound again at its end did not relock
    e_deck[-1] = 12e-12
    with pytest.raises(ValueError):
        loop.relock_times(t, e_deck, t, e_model)
