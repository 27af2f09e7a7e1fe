"""Known-answer cases for the sampled plant (model/zloop.py) on the synthetic parameter set
of model/params.py (made-up values, not a measurement)."""
import copy
import math

import numpy as np
import pytest

from model.linear import LoopPoint, open_loop
from model.params import synthetic
from model.zloop import BandCurves, Pins, Plant, run_loop

T = 2e-9


def locked_vt(p, band=9, n=14):
    return BandCurves(p).vt_for(band, n * p.fref)


def test_one_pump_pulse_into_r1_c1_c2():
    """fb late by w: one up pulse of width w into R1-C1-C2 (equal currents, so the reset
    overlap nets nothing). Closed form of vt one period after the reference edge:
    vt = vt0 + [I w + C1 (I tau2/C2)(1 - exp(-w/tau2)) exp(-(T - w)/tau2)]/(C1 + C2)."""
    p = synthetic(mismatch_worst=0.0)
    vt0, w, code = locked_vt(p), 40e-12, 40     # 20 uA at 0.5 uA a code
    r = run_loop(p, code, 9, 14, vt0, w, 1, kick=False)
    assert r["phase_err"][0] == pytest.approx(w, abs=1e-15)
    i = p.icp_up[code]
    tau2 = p.r1 * p.c1 * p.c2 / (p.c1 + p.c2)
    d = i * tau2 / p.c2 * (1 - math.exp(-w / tau2)) * math.exp(-(T - w) / tau2)
    want = vt0 + (i * w + p.c1 * d) / (p.c1 + p.c2)
    assert r["vt"][0] - vt0 == pytest.approx(want - vt0, rel=1e-6)


def test_reset_overlap_with_unequal_currents():
    """Worst-seed currents: up = (1 + m/2) mean, dn = (1 - m/2) mean. fb late by 30 ps with
    a 40 ps reset: up on for 70 ps, dn for 40 ps, so the worst pair adds m/2 mean 110 ps of
    charge over the nominal one; both pulses end at 70 ps, so one period later that charge
    reads on vt as q (1 + (C1/C2) exp(-(T - 70 ps)/tau2))/(C1 + C2)."""
    p = synthetic(mismatch_worst=0.10, t_reset=40e-12)
    vt0, code = locked_vt(p), 40
    mean = p.icp_up[code]
    vw = run_loop(p, code, 9, 14, vt0, 30e-12, 1, kick=False, mismatch="worst")["vt"][0]
    vn = run_loop(p, code, 9, 14, vt0, 30e-12, 1, kick=False, mismatch="nominal")["vt"][0]
    assert vn > vt0                                  # fb late: net up
    tau2 = p.r1 * p.c1 * p.c2 / (p.c1 + p.c2)
    q = 0.05 * mean * 110e-12
    want = q * (1 + p.c1 / p.c2 * math.exp(-(T - 70e-12) / tau2)) / (p.c1 + p.c2)
    assert vw - vn == pytest.approx(want, rel=0.02)    # the pulses' own spread: < 2 %
    vw2 = run_loop(synthetic(mismatch_worst=-0.10, t_reset=40e-12), code, 9, 14, vt0, 30e-12, 1,
                   kick=False, mismatch="worst")["vt"][0]
    assert vw2 - vn == pytest.approx(-want, rel=0.02)  # the sign of the mismatch


@pytest.mark.parametrize("tau_ring", [0.0, 250e-12, 1e-9])
def test_small_steps_follow_the_linear_loop(tau_ring):
    """A small starting error decays as the step response of 1/(1 + L(z)) (model/linear.py)
    with the loop delay t_div and the ring's lag: within 0.1 % of the start (0.005-0.006 %
    when run); the linear loop without the lag misses the lagged plant by 1.3 % (250 ps)
    and 6 % (1 ns), and one with twice the lag misses it too."""
    control = pytest.importorskip("control")
    p = synthetic(mismatch_worst=0.0, tau_ring=tau_ring)
    vt0, code = locked_vt(p), 40
    r = run_loop(p, code, 9, 14, vt0, 3e-12, 80, kick=False)

    def step(tr):
        lp = LoopPoint(p.icp_up[code], p.r1, p.c1, p.c2, BandCurves(p).kv(9, vt0), 14,
                       p.fref, t_delay=p.t_div, tau_ring=tr)   # fb reports the ring t_div late
        _, y = control.step_response(control.feedback(1, open_loop(lp)), T=np.arange(80) * T)
        return np.max(np.abs(r["phase_err"] / 3e-12 - np.squeeze(y)))
    assert step(tau_ring) < 1e-3
    if tau_ring:
        assert step(0.0) > 1e-2
        assert step(2 * tau_ring) > 1e-2


def test_ring_lag_one_tau_after_a_vt_step():
    """vt stepped under a running ring (filter settled at v1, the ring's level still at v0,
    no pump): with tau_ring one reference period, the frequency at the end of that period is
    f(v0) + (1 - 1/e) (f(v1) - f(v0)) (straight band curves), and the ring's phase over it
    is f(v1) T + (f(v0) - f(v1)) tau (1 - 1/e); without the lag it is f(v1) at once."""
    for tr in (T, 0.0):
        p = synthetic(tau_ring=tr, startup_t=[0.0, 1e-12], startup_ratio=[1.0, 1.0])
        c = BandCurves(p)
        v0, v1 = 0.33, 0.36
        f0, f1 = float(c(9, v0)), float(c(9, v1))
        pl = Plant(p)
        pl.step(Pins(en=1, ring_en=1, band=9))      # the ring running at vt = vr = 0
        pl.vt = pl.vc1 = v1
        pl.vr = v0 if tr else v1
        phi = pl.phi
        out = pl.step(Pins(en=1, ring_en=1, band=9))
        if tr:
            assert out.f_ring == pytest.approx(f0 + (1 - math.exp(-1)) * (f1 - f0), rel=1e-9)
            want = f1 * T + (f0 - f1) * tr * (1 - math.exp(-1))
        else:
            assert out.f_ring == pytest.approx(f1, rel=1e-12)
            want = f1 * T
        assert pl.phi - phi == pytest.approx(want, rel=1e-9)


@pytest.mark.parametrize("force", [False, True])
def test_ring_lag_follows_the_filter_exactly(force):
    """vr over a piece with the pump on (vt a ramp plus tau2's exponential) or with force
    (tau_force's exponential), against a fine numerical solution of tau_ring dvr/dt =
    vt - vr: the closed form to 1e-7 of the swing; and with twice the lag it is off."""
    from scipy.integrate import solve_ivp
    p = synthetic(tau_ring=300e-12, tau_force=2e-9)
    pl = Plant(p)
    pl.vt, pl.vc1, pl.vr = 0.36, 0.34, 0.30
    i, vf = (0.0, 0.42) if force else (25e-6, None)
    s = np.linspace(0, 3e-9, 31)
    vt, _, vr = pl._filter_at(s, i, vf)
    sol = solve_ivp(lambda t, y: [(float(pl._filter_at(t, i, vf)[0]) - y[0]) / p.tau_ring],
                    (0, 3e-9), [0.30], t_eval=s, rtol=1e-11, atol=1e-14)
    assert np.max(np.abs(vr - sol.y[0])) < 1e-7 * 0.1
    p2 = synthetic(tau_ring=600e-12, tau_force=2e-9)
    pl2 = Plant(p2)
    pl2.vt, pl2.vc1, pl2.vr = 0.36, 0.34, 0.30
    assert np.max(np.abs(pl2._filter_at(s, i, vf)[2] - sol.y[0])) > 1e-3


def test_late_fb_raises_vt_and_the_loop_settles():
    p = synthetic()
    vt0 = locked_vt(p)
    r = run_loop(p, 40, 9, 14, vt0 + 2e-3, 70e-12, 400, kick=True)
    assert r["vt"][0] > vt0 + 2e-3                   # late fb: up
    assert abs(r["phase_err"][-1]) < 2e-12
    assert r["vt"][-1] == pytest.approx(vt0, abs=0.5e-3)


def test_hold_droop_and_force():
    p = synthetic(i_leak=1.0e-9, tau_force=5e-9)
    pl = Plant(p)
    pn = Pins(en=1, force=1, fsel=2)
    for _ in range(20):                              # 40 ns = 8 tau_force
        out = pl.step(pn)
    t_forced = 20 * T - Plant.T_PIN                  # pins change T_PIN after the edge
    assert out.vt == pytest.approx(p.vhi * (1 - math.exp(-t_forced / 5e-9)), abs=1e-9)
    pn = Pins(en=1, hold=1)
    for _ in range(20):                              # R1 shares the leak's C2 step first
        v0 = pl.step(pn).vt
    for _ in range(5000):                            # 10 us of standby
        out = pl.step(pn)
    assert out.vt - v0 == pytest.approx(1.0e-9 * 10e-6 / (p.c1 + p.c2), rel=1e-3)


def test_divider_count_at_forced_vt():
    """fb edges in 256 reference cycles: W f/(N fref), within one."""
    p = synthetic()
    pl = Plant(p)
    pn = Pins(en=1, ring_en=1, force=1, fsel=1, band=9, ratio=1)
    for _ in range(50):
        pl.step(pn)
    pn.div_arm = 1
    n = sum(len(pl.step(pn).fb_edges) for _ in range(256))
    want = 256 * float(BandCurves(p)(9, p.vmid)) / (12 * p.fref)
    assert abs(n - want) <= 1


def test_cold_start_first_edge_and_startup():
    """Ring and divider started together: the first fb edge comes N/f + t_restart after
    ring_en (T_PIN after the reference edge), late by the start-up curve's missing cycles."""
    p = synthetic(startup_t=[0.0, 1e-12], startup_ratio=[1.0, 1.0])   # no start-up
    vt = p.vmid
    pl = Plant(p)
    pl.vt = pl.vc1 = pl.vr = vt
    edges = []
    pn = Pins(en=1, ring_en=1, div_arm=1, band=9, ratio=2)
    for k in range(3):
        t0 = pl.t
        edges += [t0 + e for e in pl.step(pn).fb_edges]
    f = float(BandCurves(p)(9, vt))
    assert edges[0] == pytest.approx(Plant.T_PIN + p.t_restart + 14 / f, abs=1e-14)
    slow = Plant(synthetic())                        # with the synthetic start-up curve
    slow.vt = slow.vc1 = slow.vr = vt
    e2 = []
    for k in range(10):
        t0 = slow.t
        e2 += [t0 + e for e in slow.step(pn).fb_edges]
    assert e2[0] > edges[0] + 5e-12


def test_startup_ratio_is_read_against_the_settled_point():
    """The start-up ratio is the ring over its settled operating point (P3): a tail still
    0.2 % slow at the last sample stays 0.2 % slow there (not renormalised to 1), and the
    ring runs at its settled frequency after the last sample."""
    p = synthetic(startup_t=[0.0, 10e-9, 1e-6], startup_ratio=[0.9, 0.99, 0.998])
    pl = Plant(p)
    pl.vt = pl.vc1 = pl.vr = p.vmid
    pl.t_en = 0.0
    f = float(BandCurves(p)(9, p.vmid))
    pl.pins.band = 9
    mid = 0.99 + 0.008 * (0.5e-6 - 10e-9) / (1e-6 - 10e-9)
    assert pl._f(np.array([0.5e-6]), p.vmid)[0] == pytest.approx(f * mid, rel=1e-12)
    assert pl._f(np.array([1e-6 - 1e-15]), p.vmid)[0] == pytest.approx(f * 0.998, rel=1e-9)
    assert float(pl._f(np.array([1.5e-6]), p.vmid)) == pytest.approx(f, rel=1e-12)


def test_standby_exit_first_comparison_is_e_restart():
    """Locked, standby (ring stopped, divider preset), exit: the first comparison reads the
    restart error e_restart when the held vt has not drooped."""
    p = synthetic(e_restart=37e-12, q_pair=0.0, mismatch_worst=0.0, i_leak=0.0, q_kick=0.0)
    vt0 = locked_vt(p)
    pl = Plant(p, mismatch="nominal")
    pl.vt = pl.vc1 = pl.vr = vt0
    run = Pins(en=1, ring_en=1, div_arm=1, band=9, ratio=2, pump_en=1, pfd_rst=0, gain=40)
    for _ in range(1500):
        out = pl.step(run)
    assert abs(out.phase_err) < 0.05e-12
    sb = copy.copy(run)
    sb.pump_en, sb.pfd_rst, sb.hold = 0, 1, 1
    pl.step(sb)
    sb.ring_en, sb.div_arm = 0, 0
    for _ in range(100):
        assert pl.step(sb).f_ring == 0.0
    sb.div_arm = 1
    pl.step(sb)
    ex = copy.copy(run)
    out = pl.step(ex)
    assert out.phase_err is None                     # the release's own edge is not compared
    out = pl.step(ex)
    assert out.phase_err == pytest.approx(37e-12, abs=0.1e-12)


def test_inject_stall_slip_drop_and_vtok():
    p = synthetic()
    vt0 = locked_vt(p)
    pl = Plant(p)
    pl.vt = pl.vc1 = pl.vr = vt0
    pn = Pins(en=1, ring_en=1, div_arm=1, band=9, ratio=2, pump_en=1, pfd_rst=0, gain=40)
    for _ in range(1500):
        pl.step(pn)
    pl.inject(stall_pump=True, freq_offset=1e-3)
    errs = [pl.step(pn).phase_err for _ in range(50)]
    slope = (errs[-1] - errs[10]) / (39 * T)         # fb earlier by x of the time
    assert slope == pytest.approx(-1e-3, rel=0.02)
    pl.inject(freq_offset=0.0, drop_fb=4)           # pump still stalled: the ring runs on
    n = sum(len(pl.step(pn).fb_edges) for _ in range(40))
    assert n in (29, 30, 31)
    pl.inject(drop_fb=0, vtok=0)
    assert pl.step(pn).vtok == 0
    pl.inject(vtok=None)
    assert pl.step(pn).vtok == 1
    with pytest.raises(ValueError):
        pl.inject(unknown=1)


def test_pins_take_the_six_bit_gain_and_the_five_bit_band():
    pl = Plant(synthetic())
    pl.step(Pins(en=1, gain=63, band=31))
    assert pl.pins.gain == 63
    for bad in (dict(gain=64), dict(band=32), dict(gain=-1)):
        with pytest.raises(ValueError):
            Plant(synthetic()).step(Pins(en=1, **bad))
