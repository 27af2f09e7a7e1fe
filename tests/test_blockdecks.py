"""The model bench's parsing and its parameter writer, without ngspice: a deck output that
is missing or garbled must raise, and the parameters and figures must come out right from
known inputs (benches/lib/blockdecks.py, benches/lib/modelbench.py)."""
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT))
import blockdecks as bd  # noqa: E402
import modelbench as mb  # noqa: E402
from model.params import CornerParams, ParamError, synthetic  # noqa: E402

CP = {"corner": "tt_0p70v_25c", "process": "tt", "vdd": 0.7, "temp": 25.0, "rspread": 1.2,
      "cspread": 0.8, "cwire": "0.15f", "vt_sigma": 0.02, "mc_seeds": 30, "ref_rs": 200,
      "ref_edge": "30p", "ref_cwire": "10f", "cload": "20f"}


# ---- reading ngspice output -------------------------------------------------------------

def test_need_missing_and_not_finite():
    assert bd.need({"a": 1.0, "b": 2.0}, ["b", "a"], "x") == [2.0, 1.0]
    with pytest.raises(bd.DeckError, match="'c' not in the output"):
        bd.need({"a": 1.0}, ["a", "c"], "x")
    with pytest.raises(bd.DeckError, match="nan"):
        bd.need({"a": float("nan")}, ["a"], "x")


def _write(tmp_path, text, name="w.dat"):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_read_cols_good_and_garbled(tmp_path):
    rows = "\n".join(f"{k * 1e-12:.6e} {k * 0.1:.4f} {-k:.1f}" for k in range(20))
    t, (a, b) = bd.read_cols(_write(tmp_path, "time v(a) v(b)\n" + rows + "\n"), 2, "x")
    assert len(t) == 20 and a[3] == pytest.approx(0.3) and b[5] == -5
    with pytest.raises(bd.DeckError):            # one column too few
        bd.read_cols(_write(tmp_path, "time v(a) v(b)\n" + rows + "\n"), 3, "x")
    with pytest.raises(bd.DeckError):            # a word in the numbers
        bd.read_cols(_write(tmp_path, "time v(a)\n" + rows.replace("0.5000", "nope") + "\n",
                            "g.dat"), 2, "x")
    with pytest.raises(bd.DeckError):            # not finite
        bd.read_cols(_write(tmp_path, "time v(a) v(b)\n" + rows.replace("0.5000", "nan") + "\n",
                            "n.dat"), 2, "x")
    with pytest.raises(bd.DeckError):            # no file
        bd.read_cols(tmp_path / "none.dat", 2, "x")
    with pytest.raises(bd.DeckError):            # too short to be a run
        bd.read_cols(_write(tmp_path, "time v(a)\n0 1\n1e-12 2\n", "s.dat"), 1, "x")


def test_two_point_sweep_file(tmp_path):
    x, (v,) = bd._cols2(_write(tmp_path, "i v\n0 0.25\n1e-6 0.2515\n"), 1, "x")
    assert (v[1] - v[0]) / 1e-6 == pytest.approx(1500)
    with pytest.raises(bd.DeckError):
        bd._cols2(_write(tmp_path, "i v\n0 0.25\n", "one.dat"), 1, "x")


def test_freq_in_known_and_too_few_edges():
    t = np.linspace(0, 2e-9, 20001)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * 7e9 * t)
    assert bd.freq_in(t, v, 0.35, 0.1e-9, 1.9e-9, 4, "x") == pytest.approx(7e9, rel=1e-6)
    with pytest.raises(bd.DeckError, match="edges"):
        bd.freq_in(t, v, 0.35, 0.1e-9, 0.3e-9, 4, "x")


def test_states_read_settled_and_not(tmp_path):
    n, T = 3, bd.T_STATE
    t = np.arange(0, n * T, 0.1e-9)
    i = np.select([t < T, t < 2 * T], [4e-5, 0.0], -3.9e-5)
    p = _write(tmp_path, "time i(vout)\n" + "".join(f"{a:.6e} {b:.6e}\n" for a, b in zip(t, i)))
    got = bd._states_read(p, n, "x")
    assert got == pytest.approx([4e-5, 0.0, -3.9e-5], abs=1e-12)
    drift = i + np.where(t > 2 * T, 1e-6 * (t - 2 * T) / T, 0.0)   # still moving in state 2
    p2 = _write(tmp_path, "time i(vout)\n" + "".join(f"{a:.6e} {b:.6e}\n"
                                                     for a, b in zip(t, drift)), "d.dat")
    with pytest.raises(bd.DeckError, match="not settled"):
        bd._states_read(p2, n, "x")
    with pytest.raises(bd.DeckError, match="ends"):      # the run stopped early
        bd._states_read(p, n + 1, "x")


def test_lf_values_with_spreads():
    net = (".subckt lf cp vt hold force vf vdd vss\nR1  vt  vc1 {12.6k*rspread}  $ zero\n"
           "C1  vc1 vss {8p*cspread}\nC2  vt  vss {270f*cspread}\n.ends lf\n")
    v = bd.lf_values(net, CP)
    assert v["r1"] == pytest.approx(12.6e3 * 1.2)
    assert v["c1"] == pytest.approx(8e-12 * 0.8)
    assert v["c2"] == pytest.approx(270e-15 * 0.8)
    with pytest.raises(bd.DeckError, match="R1"):
        bd.lf_values(net.replace("{12.6k*rspread}", "12.6k"), CP)
    with pytest.raises(bd.DeckError):
        bd.lf_values(".subckt cp a b\n.ends cp\n", CP)


def test_check_ports():
    good = "".join(f".subckt {n} {p}\n.ends {n}\n" for n, p in bd.PORTS.items())
    bd.check_ports(good)
    with pytest.raises(bd.DeckError, match="outbuf"):      # a port more or less
        bd.check_ports(good.replace(f".subckt outbuf {bd.PORTS['outbuf']}",
                                    ".subckt outbuf ck en out vdd vss"))
    with pytest.raises(bd.DeckError, match="vco"):         # the same ports, reordered
        bd.check_ports(good.replace(f".subckt vco {bd.PORTS['vco']}",
                                    ".subckt vco vbp vbn b0 b1 b2 b3 b4 en out vdd vss"))
    with pytest.raises(bd.DeckError, match="no subcircuit lf"):
        bd.check_ports(good.replace(".subckt lf", ".subckt lf2"))


def test_ring_segments():
    s = bd.ring_segments([7e9, 5e9], 2)
    assert s[0][0] == pytest.approx(30e-12)
    assert s[0][1] == pytest.approx(bd.SETTLE_FIRST + (bd.NCYC + 1.5) / (0.9 * 7e9))
    assert s[1][0] == pytest.approx(s[0][0] + s[0][1])
    assert s[1][2] == bd.SETTLE


def test_lock_point():
    p = synthetic()
    band, vt = bd.lock_point(p.vt_grid, p.f_band, vmid=0.35)
    from model.zloop import BandCurves
    assert float(BandCurves(p)(band, vt)) == pytest.approx(7.0e9, rel=1e-4)
    # the neighbours are farther from vmid
    for b in (band - 1, band + 1):
        other = BandCurves(p).vt_for(b, 7.0e9)
        assert abs(other - 0.35) >= abs(vt - 0.35)
    with pytest.raises(bd.DeckError, match="no band"):
        bd.lock_point(p.vt_grid, p.f_band, f=50e9)


# ---- the parameter writer -------------------------------------------------------------

def fake_results(p=None):
    """Deck results as the decks return them, carrying a known parameter set."""
    p = p or synthetic()
    r = lambda **kw: dict(runs=[("x", 10, 1.0)], **kw)   # noqa: E731
    return {
        "levels": r(vt_grid=p.vt_grid, vlo=p.vlo, vmid=p.vmid, vhi=p.vhi, vtok_lo=p.vtok_lo,
                    vtok_hi=p.vtok_hi, iref=5e-6, rvbn=2.5e3),
        "bands": r(f_band=p.f_band),
        "startup": r(startup_t=p.startup_t, startup_ratio=p.startup_ratio),
        "pump": r(icp_up=p.icp_up, icp_dn=p.icp_dn, mismatch_worst=p.mismatch_worst,
                  t_reset=p.t_reset, q_pair=p.q_pair, p_pair=9e-5,
                  q_pair_seeds={"3": -1e-16}),
        "kick": r(q_kick=p.q_kick, c_vt=0.0),
        "leakage": r(i_leak=p.i_leak, p_lf=5e-6),
        "force": r(tau_force=p.tau_force),
        "restart": r(t_restart=p.t_restart, e_restart=p.e_restart, t_div=p.t_div,
                     p_ring=1e-3, p_bias=1.5e-4, p_div2=1.5e-5, p_div567=1.4e-5,
                     p_refbuf=1.7e-6),
        "near": r(near_window=p.near_window),
        "refbuf": r(t_refbuf=p.t_refbuf),
        "ringlag": r(tau_ring=p.tau_ring, ringlag_steps=[p.tau_ring] * 3),
        "loads": r(p_outbuf_cal=1e-4, f_cal=7.1e9, ceq=0.5e-15),
        "lf": {"r1": p.r1, "c1": p.c1, "c2": p.c2},
        "wall": {"levels": 1.0},
    }


def test_build_params_round_trip(tmp_path):
    p0 = synthetic()
    cp = dict(CP, vdd=p0.vdd, temp=p0.temp)
    p = mb.build_params(cp, fake_results(p0), "test source")
    for f in ("r1", "c1", "c2", "icp_up", "mismatch_worst", "q_kick", "f_band", "vt_grid",
              "startup_ratio", "vlo", "vtok_hi", "tau_force", "i_leak", "t_restart",
              "e_restart", "near_window", "t_div", "t_refbuf", "tau_ring"):
        assert getattr(p, f) == getattr(p0, f), f
    assert p.source == "test source"
    assert p.extra["levels.iref"] == 5e-6 and p.extra["pump.p_pair"] == 9e-5
    assert "levels.vt_grid" not in p.extra              # a field is not repeated in extra
    assert p.extra["power_blocks_w"]["total"] == pytest.approx(
        1e-3 + 1.5e-4 + 1.5e-5 + 1.4e-5 + 1.7e-6 + 1e-4 * 7.0 / 7.1 + 9e-5 + 5e-6)
    path = tmp_path / "c.json"
    p.save(path)
    q = CornerParams.load(path)
    assert q.f_band == p.f_band and q.extra == json.loads(json.dumps(p.extra))


def test_build_params_c2_holds_the_vt_node():
    """The model's C2 is the vt node's whole capacitance: lf's C2 and the kick deck's c_vt,
    which goes to extra as well; a kick deck without c_vt is refused."""
    p0 = synthetic()
    cp = dict(CP, vdd=p0.vdd, temp=p0.temp)
    res = fake_results(p0)
    res["kick"]["c_vt"] = 25e-15
    p = mb.build_params(cp, res, "x")
    assert p.c2 == pytest.approx(p0.c2 + 25e-15, rel=1e-12)
    assert p.extra["kick.c_vt"] == 25e-15
    del res["kick"]["c_vt"]
    with pytest.raises(mb.BenchError):
        mb.build_params(cp, res, "x")


@pytest.mark.parametrize("deck", ["levels", "bands", "pump", "kick", "restart", "near",
                                  "ringlag"])
def test_build_params_missing_deck(deck):
    res = fake_results()
    del res[deck]
    with pytest.raises(mb.BenchError):
        mb.build_params(CP, res, "x")


@pytest.mark.parametrize("deck,key,bad", [
    ("pump", "t_reset", float("nan")),
    ("pump", "icp_up", [1e-6] * 32),          # 32 codes: a 5-bit pump's, not the 6-bit one
    ("pump", "icp_up", [1e-6] * 63),          # one code short
    ("bands", "f_band", [[1e9, 2e9]] * 32),   # rows not the grid's length
    ("restart", "t_div", "86 ps"),            # a word where a number goes
    ("levels", "vhi", 0.30),                  # levels out of order
    ("near", "near_window", -2e-11),
    ("startup", "startup_ratio", [0.5]),      # lengths differ
    ("ringlag", "tau_ring", -2.5e-10),        # a negative lag
    ("ringlag", "tau_ring", None),            # no lag
])
def test_build_params_garbled(deck, key, bad):
    res = fake_results()
    res[deck][key] = bad
    with pytest.raises((ParamError, mb.BenchError)):
        mb.build_params(CP, res, "x")


def test_band_curve_falling_is_refused():
    res = fake_results()
    res["bands"]["f_band"][5] = list(reversed(res["bands"]["f_band"][5]))
    with pytest.raises(ParamError):
        mb.build_params(CP, res, "x")


def test_power_blocks_refuses_missing_and_nonpositive():
    res = fake_results()
    res["restart"]["p_div2"] = 0.0
    with pytest.raises(mb.BenchError, match="div2"):
        mb.power_blocks(res)
    res = fake_results()
    del res["leakage"]["p_lf"]
    with pytest.raises(mb.BenchError):
        mb.power_blocks(res)


# ---- the figures from the cosimulation's traces --------------------------------------------

def fake_cosim(p, lock_at=(1.5e-6, 2.0e-6, 2.5e-6), relock_after=80e-9, ok=(True,) * 4,
               clock_after=100e-9, flag_after=700e-9):
    """Traces whose phase error falls inside 10 ps at known times, from t_en = 0.1 us; the
    lock flag 0.4 us after the phase at each N; after the exit, out_en at clock_after and
    the lock flag at flag_after."""
    T = 1 / p.fref
    out = {}
    for n, tl, good in zip((10, 12, 14), lock_at, ok):
        t = np.arange(0, tl + 1e-6, T)
        pe = np.where(t < tl - T / 2, 50e-12, 3e-12)
        pe[t < 0.5e-6] = np.nan                           # no comparison while calibrating
        out[f"cold_start_n{n}"] = {
            "ok": good, "cycles": len(t), "t_en": 0.1e-6, "band": 9, "gain": 40,
            "lock_flag_t": tl + 0.4e-6,
            "count_lo": 230, "count_hi": 270, "vt_locked": 0.33, "state": "LOCKED",
            "trace": {"t": list(t), "phase_err": [None if math.isnan(x) else x for x in pe],
                      "vt": [0.33] * len(t), "lock": [1] * len(t), "state": [6] * len(t)}}
    t = np.arange(0, 14e-6, T)
    t_exit = 12e-6
    pe = np.where(t < t_exit + relock_after - T / 2, 40e-12, -2e-12)
    pe[(t > 2e-6) & (t < t_exit + 20e-9)] = np.nan         # standby: no comparison
    oe = np.where((t > 2e-6) & (t < t_exit + clock_after - T / 2), 0, 1)
    lk = np.where((t > 2e-6) & (t < t_exit + flag_after - T / 2), 0, 1)
    out["relock_n14"] = {
        "ok": ok[3], "cycles": len(t), "t_en": 0.1e-6, "t_exit": t_exit, "band": 9,
        "gain": 40, "count_lo": 230, "count_hi": 270, "vt_locked": 0.33,
        "trace": {"t": list(t), "phase_err": [None if math.isnan(x) else x for x in pe],
                  "vt": [0.33] * len(t), "lock": [int(x) for x in lk], "state": [6] * len(t),
                  "out_en": [int(x) for x in oe]}}
    return out


def test_figures_known_times():
    p = synthetic()
    f, notes = mb.figures(p, fake_cosim(p), g0=1540, w=256)
    assert not notes
    assert f["lock_us_n10"] == pytest.approx(1.4, abs=2e-3)
    assert f["lock_us_n14"] == pytest.approx(2.4, abs=2e-3)
    assert f["lock_us"] == pytest.approx(2.4, abs=2e-3)      # the worst N
    assert f["relock_ns"] == pytest.approx(80, abs=2)
    assert f["clock_ns"] == pytest.approx(100, abs=2)          # the exit to out_en high
    assert f["relock_flag_ns"] == pytest.approx(700, abs=2)    # the exit to the lock flag
    assert f["lock_flag_us_n10"] == pytest.approx(1.8, abs=1e-9)
    assert f["lock_flag_us"] == pytest.approx(2.8, abs=1e-9)   # the worst N
    assert f["trim_code_n12"] == 40
    for n in (10, 12, 14):
        assert 1 < f[f"bw_mhz_n{n}"] < 250 and f[f"peaking_db_n{n}"] >= 0
    # the loop gain error against the trim's target, by hand
    from model.zloop import BandCurves
    kv = BandCurves(p).kv(9, 0.33)
    i = 0.5 * (np.array(p.icp_up) + np.array(p.icp_dn))
    lsb = np.sum(np.arange(64) * i) / np.sum(np.arange(64) ** 2)      # every code, 0..63
    assert lsb == pytest.approx(0.5e-6, rel=1e-12)
    want = 100 * (i[40] * kv * 256 * (p.vhi - p.vlo) / (14 * 1540 * lsb * p.fref) - 1)
    assert f["trim_gain_err_pct_n14"] == pytest.approx(want, rel=1e-9)


def test_figures_unlocked_cases_leave_figures_out():
    p = synthetic()
    f, notes = mb.figures(p, fake_cosim(p, ok=(True, False, True, False)), g0=1540, w=256)
    assert "lock_us_n12" not in f and "lock_us" not in f        # the worst N is unknown
    assert "bw_mhz_n12" not in f and "bw_mhz_n14" in f
    assert "relock_ns" not in f and "clock_ns" not in f
    assert "lock_flag_us_n12" not in f and "lock_flag_us" not in f
    assert f["cold_start_locked_n12"] == 0
    assert len(notes) == 3


def test_figures_lock_not_held_to_the_end():
    p = synthetic()
    res = fake_cosim(p)
    pe = res["cold_start_n10"]["trace"]["phase_err"]
    pe[-1] = 30e-12                                          # outside at the very end
    f, notes = mb.figures(p, res, g0=912, w=256)
    assert "lock_us_n10" not in f and "lock_us" not in f
    assert any("N 10" in n for n in notes)


def test_figures_missing_scenario():
    p = synthetic()
    res = fake_cosim(p)
    del res["relock_n14"]
    with pytest.raises(mb.BenchError):
        mb.figures(p, res, g0=912, w=256)


def test_rtl_constants():
    g = mb.rtl_constants()
    assert g["g0"] > 0 and g["w"] > 0


def test_breakpoint_train_bounds_the_step():
    """The step bound's train: corners every 2 ps over the first ns after t0, every 10 ps to
    80 ns, none before t0 - 10 ps; a source of its own, 1 Gohm to ground.  The start-up
    deck's own bound keeps 2 ps over the first ns after the en edge."""
    assert bd.EN_BOUND[0] == (1e-9, 2e-12)
    text = bd.breakpoint_train(10e-9, ((1e-9, 2e-12), (80e-9, 10e-12)))
    body = text[text.index("pwl(") + 4:text.index(")")].replace("\n+", " ")
    t = np.array([float(x) for x in body.split()[0::2]])
    assert t[1] == pytest.approx(9.99e-9) and np.all(np.diff(t) > 0)
    d = np.diff(t[1:])
    first = (t[2:] > 10e-9) & (t[2:] <= 11e-9 + 1e-15)
    later = (t[2:] > 11e-9 + 1e-15)
    assert np.allclose(d[first], 2e-12, rtol=1e-3) and np.allclose(d[later], 10e-12, rtol=1e-3)
    assert t[-1] == pytest.approx(90e-9, rel=1e-6)
    assert "rvbk bk 0 1g" in text


# ---- the ring's four gates, the start-up reading and the bias's mismatch ----------------

def fake_levels():
    return {"vt_grid": [0.0, 0.22, 0.35, 0.48, 0.65], "vmid": 0.35,
            "vbn_dc": 0.41, "vbp_dc": 0.29, "rvbn": 150e3, "rvbp": 160e3,
            "vfn_grid": [0.20, 0.30, 0.36, 0.42, 0.50], "vfp_grid": [0.50, 0.40, 0.34, 0.28, 0.20],
            "rvfn": 12e3, "rvfp": 14e3}


def test_gate_points_hold_the_coarse_gates():
    """vbn, vbp at their one DC value at every vt; vfn, vfp interpolated on the grid; the
    coarse gates through the surrogate's small resistance, not their filter resistor."""
    lv = fake_levels()
    pts = bd.gate_points(lv, [0.22, 0.285, 0.35])
    assert [p[:2] for p in pts] == [(0.41, 0.29)] * 3
    assert pts[0][2:] == (0.30, 0.40)
    assert pts[1][2] == pytest.approx(0.33) and pts[1][3] == pytest.approx(0.37)
    assert len(bd.gate_points(lv)) == len(lv["vt_grid"])
    assert bd.gate_rs(lv) == (bd.GATE_R_COARSE, bd.GATE_R_COARSE, 12e3, 14e3)
    assert bd.GATE_R_COARSE < 0.1 * lv["rvbn"]


def test_settled_after_reads_the_last_excursion():
    t = [1, 2, 3, 4, 5]
    assert bd.settled_after(t, [0.5, 0.9996, 1.0008, 1.0002, 0.9999], 5e-4) == 4
    assert bd.settled_after(t, [0.5, 0.9996, 1.0008, 1.0002, 0.9999], 1e-2) == 2
    assert bd.settled_after(t, [0.5, 0.99, 0.999, 0.9994, 0.9993], 5e-4) is None


def test_mc_figures_scale_the_pump_with_iref():
    """A seed's loop gain follows its Iref (the trim divides out Kv, not Iref): the lowest
    Iref seed gives the least bandwidth, the highest the greatest, and a seed at the
    nominal Iref gives figures()' bandwidth."""
    p = synthetic()
    cres = fake_cosim(p)
    f, _ = mb.figures(p, cres, g0=912, w=256)
    mc = {"iref_nom": 5e-6, "iref_min": 4.5e-6, "iref_max": 5.5e-6}
    g, notes = mb.mc_figures(p, cres, mc)
    assert not notes
    bws = [f[f"bw_mhz_n{n}"] for n in (10, 12, 14)]
    assert g["bw_mc_min_mhz"] < min(bws) and g["bw_mc_max_mhz"] > max(bws)
    assert g["bw_mc_min_mhz"] == min(g[f"bw_mc_mhz_n{n}_lo"] for n in (10, 12, 14))
    same, _ = mb.mc_figures(p, cres, {"iref_nom": 5e-6, "iref_min": 5e-6, "iref_max": 5e-6})
    for n in (10, 12, 14):
        assert same[f"bw_mc_mhz_n{n}_lo"] == pytest.approx(f[f"bw_mhz_n{n}"], rel=1e-9)
    # an unlocked N leaves the row's figures out, with a note
    g2, notes2 = mb.mc_figures(p, fake_cosim(p, ok=(True, False, True, True)), mc)
    assert "bw_mc_min_mhz" not in g2 and "bw_mc_max_mhz" not in g2 and notes2
    with pytest.raises(mb.BenchError):
        mb.mc_figures(p, cres, {"iref_nom": 5e-6})
    with pytest.raises(mb.BenchError):
        mb.mc_figures(p, cres, {"iref_nom": 0.0, "iref_min": 4e-6, "iref_max": 6e-6})


def test_cal_end_follows_the_rtl_parameters():
    """The start-up decks drop cal at the logic's end of PLACE: the count of
    blockdecks.CYC_CAL_END is rtl/seq.sv's state timing at rtl/elaqon_ctrl.sv's
    parameters (START of four windows, as in most cold starts; PLACE's 46 cycles). The
    windows count both fb edges: one that counts W lasts W/2 cycles."""
    import re
    text = (ROOT / "rtl" / "elaqon_ctrl.sv").read_text()
    g = {n: int(re.search(rf"parameter\s+int\s+{n}\s*=\s*(\d+)", text).group(1))
         for n in ("START_WAIT", "W_START", "W_SRCH", "W_TRIM", "GUARD")}
    win = g["W_START"] // 2 + 3
    start = 1 + g["START_WAIT"] + 4 * win
    band = 4 + 4 * (g["W_SRCH"] // 2 + 5)
    trim = 2 * (g["GUARD"] + g["W_TRIM"] // 2 + 3) + 1
    assert bd.CYC_START_END == start and bd.CYC_START_WIN == start - win
    assert bd.CYC_CAL_END == start + band + trim + 46 == 1162
    assert abs(bd.T_CAL_END - 2.324e-6) < 1e-12


def test_cal_errors_reads_the_marks():
    tc = bd.T_CAL_END
    t = [0.1e-6, bd.T_START_WIN, bd.T_START_END, tc - 0.3e-6, tc - 6e-9, tc + 4e-9,
         tc + 0.5e-6, 5e-6]
    r = [0.9, 0.9995, 0.9999, 1.0, 1.0, 1.002, 1.001, 1.0]
    e = bd.cal_errors(t, r)
    assert e["err_win_pct"] == pytest.approx(-0.05)
    assert e["err_pct"] == pytest.approx(-0.01)
    assert e["err_cal_pct"] == pytest.approx(0.0)
    assert e["step_pct"] == pytest.approx(0.2) and e["step_t"] == tc + 4e-9
    with pytest.raises(bd.DeckError):
        bd.cal_errors([0.5e-6, 1e-6], [1.0, 1.0])
