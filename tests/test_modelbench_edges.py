"""Known-answer cases for the model bench's figures at the vtok window's edges
(benches/lib/modelbench.py: edge_points, secant_kv, trim_kv, relock_at, edge_figures,
trip_offsets), on the synthetic parameter set of model/params.py (made-up values, not a
measurement): its 32 bands are straight lines of 0.8 f per volt about vmid."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import modelbench as mb  # noqa: E402
import spice  # noqa: E402
from model.linear import closed_loop_bw_peaking, loop_point  # noqa: E402
from model.params import synthetic  # noqa: E402
from model.zloop import BandCurves  # noqa: E402

T = 2e-9


BANDS = {10: 17, 12: 13, 14: 9}     # the synthetic bands that hold N fref near vmid


def cold_starts(p, ok=(True, True, True), code=40):
    """The three cold starts' results as the cosimulation returns the fields that
    edge_figures reads: each N locked (or not) at `code` in the band of BANDS, at the vt
    where that band runs at N fref (0.32-0.36 V on the synthetic curves)."""
    c = BandCurves(p)
    return {f"cold_start_n{n}": {"ok": good, "band": BANDS[n], "gain": code,
                                 "vt_locked": c.vt_for(BANDS[n], n * p.fref)}
            for n, good in zip((10, 12, 14), ok)}


# ---- the points ---------------------------------------------------------------------------

def test_edge_points_known_values():
    pts = mb.edge_points(0.22, 0.48, (0.004, 0.006))
    assert pts == pytest.approx({"lo5mv": 0.225, "hi5mv": 0.475, "lo3s": 0.232,
                                 "hi3s": 0.462}, abs=1e-15)


def test_edge_points_without_sigma_are_the_5mv_points_alone():
    assert set(mb.edge_points(0.22, 0.48)) == {"lo5mv", "hi5mv"}


@pytest.mark.parametrize("lo, hi, sig", [(0.48, 0.22, None), (0.22, 0.48, (-1e-3, 1e-3)),
                                         (0.22, 0.48, (float("nan"), 1e-3))])
def test_edge_points_refuse_garbled_input(lo, hi, sig):
    with pytest.raises(mb.BenchError):
        mb.edge_points(lo, hi, sig)


# ---- the local gain -----------------------------------------------------------------------

def test_secant_and_trim_gain_on_a_straight_band():
    """A straight band f = f9 (1 + 0.8 (vt - 0.35)): its secant anywhere is 0.8 f9, the
    trim's average the same, so the ratio is 1."""
    p = synthetic()
    c = BandCurves(p)
    f9 = 10.8e9 * 0.9555 ** 9
    for vt in (0.23, 0.35, 0.47):
        assert mb.secant_kv(c, 9, vt) == pytest.approx(0.8 * f9, rel=1e-9)
    assert mb.trim_kv(c, 9, p.vlo, p.vhi) == pytest.approx(0.8 * f9, rel=1e-9)


def test_secant_reads_a_bend():
    """A band whose slope halves above vhi (the grid's points about 0.50 V on the half
    slope, so the monotone cubic is straight there): the secant at 0.50 V reads the
    half, the trim's average (vlo to vhi, below the bend) the whole."""
    vt = [0.0, 0.25, 0.35, 0.45, 0.48, 0.52, 0.55, 0.7]
    k, f0 = 4e9, 7e9
    row = [f0 + k * (v - 0.35) if v <= 0.45 else f0 + k * 0.1 + 0.5 * k * (v - 0.45)
           for v in vt]
    p = synthetic(vt_grid=vt, f_band=[[x * 0.96 ** (b - 9) for x in row] for b in range(32)],
                  vlo=0.25, vmid=0.35, vhi=0.45, vtok_lo=0.22, vtok_hi=0.53)
    c = BandCurves(p)
    assert mb.secant_kv(c, 9, 0.50) == pytest.approx(0.5 * k, rel=1e-9)
    assert mb.trim_kv(c, 9, p.vlo, p.vhi) == pytest.approx(k, rel=1e-9)


# ---- the relock ---------------------------------------------------------------------------

def test_relock_of_a_perfect_exit_is_one_period():
    """No first-edge error, equal currents, no kick or pair charge: the first comparison
    is already within 10 ps, and the figure counts from the exit, one period before it
    (as relock_ns from the relock scenario's t_exit)."""
    p = synthetic(e_restart=0.0, mismatch_worst=0.0, q_kick=0.0, q_pair=0.0)
    vt = BandCurves(p).vt_for(9, 14 * p.fref)
    assert mb.relock_at(p, 9, 40, vt) == pytest.approx(T, abs=1e-15)


def test_relock_slower_where_the_gain_is_lower():
    """The same first-edge error at a band with half the slope takes longer to pull in;
    a relock cut short before it settles is no figure (ValueError)."""
    p = synthetic(e_restart=150e-12)
    lo = synthetic(e_restart=150e-12,
                   f_band=[[f * (1 + 0.4 * (v - 0.35)) / (1 + 0.8 * (v - 0.35))
                            for f, v in zip(row, synthetic().vt_grid)]
                           for row in synthetic().f_band])
    vt = 0.35
    fast = mb.relock_at(p, 9, 40, vt)
    slow = mb.relock_at(lo, 9, 40, vt)
    assert 2 * T < fast < slow < 1e-6
    with pytest.raises(ValueError):
        mb.relock_at(p, 9, 40, vt, cycles=3)


# ---- edge_figures -------------------------------------------------------------------------

def test_edge_figures_on_straight_bands_match_the_lock_point():
    """On straight bands the gain is the same everywhere: every point's ratio is 1 and its
    bandwidth and peaking are figures()' at the lock point (the curve's derivative there
    equals the secant)."""
    p = synthetic()
    res = cold_starts(p)
    pts = mb.edge_points(p.vtok_lo, p.vtok_hi, (0.004, 0.004))
    f, notes = mb.edge_figures(p, res, pts)
    assert not notes
    for n in (10, 12, 14):
        r = res[f"cold_start_n{n}"]
        assert 0.3 < r["vt_locked"] < 0.4
        bw, pk = closed_loop_bw_peaking(loop_point(p, BANDS[n], r["vt_locked"], 40, n))
        for tag in mb.EDGE_TAGS:
            assert f[f"edge_kv_ratio_n{n}_{tag}"] == pytest.approx(1.0, rel=1e-9)
            assert f[f"edge_bw_mhz_n{n}_{tag}"] == pytest.approx(bw / 1e6, rel=1e-6)
            assert f[f"edge_peaking_db_n{n}_{tag}"] == pytest.approx(pk, abs=1e-6)
    for tag in mb.EDGE_TAGS:
        assert f[f"edge_kv_ratio_{tag}"] == f[f"edge_kv_ratio_n14_{tag}"]
        assert 2 * T <= f[f"edge_relock_ns_{tag}"] * 1e-9 < 1e-6
    assert f["edge_vt_v_hi3s"] == pytest.approx(p.vtok_hi - 0.012, abs=1e-15)


def test_edge_figures_unlocked_n_and_points_off_the_grid():
    """An N whose cold start did not lock, and a point outside the band curves' grid, are
    left out with a note naming their keys; the rest stands."""
    p = synthetic()
    res = cold_starts(p, ok=(True, False, True))
    pts = {"lo5mv": 0.225, "hi5mv": 0.699}                 # the grid ends at 0.7 V
    f, notes = mb.edge_figures(p, res, pts)
    assert not any(k.endswith(tuple(f"n12_{t}" for t in mb.EDGE_TAGS)) for k in f)
    assert "edge_bw_mhz_n10_lo5mv" in f and "edge_relock_ns_lo5mv" in f
    assert "edge_bw_mhz_n14_hi5mv" not in f and "edge_relock_ns_hi5mv" not in f
    assert any(n.startswith("edge_*_n12_*") for n in notes)
    assert sum("outside the band curves' grid" in n for n in notes) == 2    # N 10, N 14
    with pytest.raises(mb.BenchError):
        mb.edge_figures(p, res, {"vmid": 0.35})            # an unknown point
    with pytest.raises(mb.BenchError):
        mb.edge_figures(p, {k: v for k, v in res.items() if k != "cold_start_n10"}, pts)


def test_edge_figures_note_a_relock_that_does_not_settle(monkeypatch):
    p = synthetic()

    def never(*a, **k):
        raise ValueError("settle_time: held 0 samples inside +-1e-11, 1 needed")
    monkeypatch.setattr(mb, "relock_at", never)
    f, notes = mb.edge_figures(p, cold_starts(p), mb.edge_points(p.vtok_lo, p.vtok_hi))
    assert not any(k.startswith("edge_relock_ns") for k in f)
    assert sum(n.startswith("edge_relock_ns_") for n in notes) == 3   # lock, lo5mv, hi5mv
    assert "edge_bw_mhz_n14_hi5mv" in f


# ---- the trip seeds -----------------------------------------------------------------------

def test_trip_offsets_pass_the_seeds_through_and_wrap_their_failure(monkeypatch, tmp_path):
    import osc
    got = {}

    def fake(hdr, net, wd, vdd, seeds, first=None, nominal=None):
        got.update(vdd=vdd, seeds=seeds, nominal=nominal)
        return {"lo_sigma": 0.004, "hi_sigma": 0.006, "n": seeds, "cone_dev": 1e-5,
                "lo_mean": 0.22, "hi_mean": 0.48}
    monkeypatch.setattr(osc, "trip_sigma", fake)
    cp = {"vdd": "0.665", "mc_seeds": "30"}
    lv = {"vtok_lo": 0.2085, "vtok_hi": 0.4545}
    s = mb.trip_offsets("h", "n", tmp_path, cp, lv)
    assert got == {"vdd": 0.665, "seeds": 30, "nominal": (0.2085, 0.4545)}
    assert (s["lo_sigma"], s["hi_sigma"], s["n"]) == (0.004, 0.006, 30)
    assert s["cpu_s"] >= 0 and s["wall_s"] >= 0

    for err in (spice.SimError("ngspice exit 1"), osc.BenchError("vtok crosses 0 times")):
        def failing(*a, err=err, **k):
            raise err
        monkeypatch.setattr(osc, "trip_sigma", failing)
        with pytest.raises(mb.TripError):
            mb.trip_offsets("h", "n", tmp_path, cp, lv)
