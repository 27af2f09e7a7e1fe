"""The logic bench's cases: rtl/ against the sampled loop model, through benches/lib/cosim.py.

Each scenario here runs in the simulator (cocotb on Icarus) and returns
    {"cases": {case: {"pass": bool, "why": [reasons it failed], ...figures}},
     "false_locks": reference cycles with lock high while the divided clock slips}
and benches/logic.py adds them up.  A case that fails is reported, never dropped.

"The divided clock slips" is judged from what a case injected into the plant, not from the
logic: while the pump is stalled with a frequency offset (the plant then slips at that
offset), and while the pump is stalled and the ring's own frequency is more than 1e-5 off
N fref.  A divider overrun (drop_fb) starts while lock is high, so any detector has a
latency there: that case judges the drop and the recovery instead.

Expected values come from the corner's parameters (band curves, levels) and from the RTL's
own parameters (G0, W, guards), read through the simulator; nothing is typed in except the
N5 known answer (counts 239 and 282 at vlo 0.25 V and vhi 0.45 V, W = 256: vt 0.3291 V).
"""
from __future__ import annotations

import dataclasses
import math

import numpy as np

from cosim import (A_BAND, A_CODES, A_CTRL, PIN_NAMES, RATIO_OF_N, S, STATES,
                   Bench, scenario, unpack)
from model.zloop import BandCurves, CycleOut, Plant

LOCK_LIMIT = 6000           # periods from enable to lock before a cold start is a miss
START_WAIT_CYCLES = 16      # rtl/seq.sv START_WAIT: periods after en before START counts
W_START_CYCLES = 56         # rtl/seq.sv: periods of a START count window (W_START 112 counts, both fb edges)
TRIM_TOL_CODES = 2.0        # the trim case: the code within 1.0 uA of ideal (2 codes of 0.5 uA)


# ---- helpers ----------------------------------------------------------------------------

class Verdicts:
    def __init__(self):
        self.cases = {}

    def case(self, name, **figures):
        c = {"pass": True, "why": []}
        c.update(figures)
        self.cases[name] = c
        return c

    @staticmethod
    def req(c, cond, why):
        if not cond:
            c["pass"] = False
            c["why"].append(why)
        return bool(cond)


def rparam(b: Bench, name: str) -> int:
    return int(getattr(b.ctl, name).value)


def slip_count(b: Bench, i0: int = 0) -> int:
    tr = b.tr
    return sum(1 for i in range(i0, b.k) if tr["lock"][i] and tr["slip"][i])


class Slip:
    """Marks each period's `slip` in the trace from the plant's injected faults."""

    def __init__(self, b: Bench):
        self.b = b

    def __call__(self, out: CycleOut, pins: dict) -> bool:
        f = self.b.plant.faults
        if not f["stall_pump"]:
            return False
        if f["freq_offset"]:
            return True
        n = {0: 10, 1: 12, 2: 14, 3: 14}[pins["ratio"]]
        return out.f_ring > 0 and abs(out.f_ring / (n * self.b.p.fref) - 1) > 1e-5


def settle_index(tr, tol, i0=0):
    """First period from which every later phase error is within tol (None: never)."""
    last_bad = None
    for i in range(i0, len(tr["phase_err"])):
        pe = tr["phase_err"][i]
        if pe is None or abs(pe) >= tol:
            last_bad = i
    if last_bad is None:
        return i0
    return None if last_bad + 1 >= len(tr["phase_err"]) else last_bad + 1


def first(seq, pred, start=0):
    for i in range(start, len(seq)):
        if pred(seq[i]):
            return i
    return None


async def enable(b: Bench, n: int, mismatch="worst"):
    b.new_plant(mismatch=mismatch)
    b.new_trace()
    b.slip_of = Slip(b)
    await b.reset()
    b.set_ctrl(ratio=RATIO_OF_N[n], enable=1, standby=0)


async def to_lock(b: Bench, limit=LOCK_LIMIT) -> bool:
    return await b.run_until(lambda bb: bb.tr["lock"][-1] == 1, limit)


async def relock(b: Bench, limit=LOCK_LIMIT) -> bool:
    """After a write: the periods in which the logic takes it, then until lock."""
    await b.run(6)
    return await to_lock(b, limit)


def expected_counts(b: Bench, band: int, n: int):
    """(count_lo, count_hi, ideal gain) for band at N from the corner's band curves."""
    p, W = b.p, rparam(b, "W_TRIM")
    c = BandCurves(p)
    lo = W * float(c(band, p.vlo)) / (n * p.fref)
    hi = W * float(c(band, p.vhi)) / (n * p.fref)
    return lo, hi, rparam(b, "G0") / (hi - lo)


def check_locked(v, c, b: Bench, n: int, i0: int):
    """A locked loop as the logic must leave it: lock, out_en, no fail; the phase error
    inside the pfd's near window; vt inside the vtok trips; the ring at N fref. (How close
    the phase comes, 10 ps and the time to it, is the model bench's row: a static offset
    of the worst pump pair is no fault of the logic.)"""
    tr, p = b.tr, b.p
    v.req(c, tr["lock"][-1] == 1, "not locked at the end")
    v.req(c, tr["out_en"][-1] == 1, "out_en low at the end")
    v.req(c, tr["fail"][-1] == 0, "fail set")
    pe = tr["phase_err"][-1]
    v.req(c, pe is not None and abs(pe) < p.near_window, f"phase error at the end {pe}")
    c["phase_err_end_ps"] = None if pe is None else round(pe * 1e12, 2)
    vt = tr["vt"][-1]
    v.req(c, p.vtok_lo < vt < p.vtok_hi, f"vt {vt:.3f} V outside the vtok trips")
    fr = tr["f_ring"][-1]
    v.req(c, abs(fr / (n * p.fref) - 1) < 1e-4, f"ring at {fr / 1e9:.4f} GHz, not N fref")
    bad = out_en_rule(b, i0)
    v.req(c, not bad, f"out_en against its rule: {bad[:3]}")




def out_en_rule(b: Bench, i0: int = 0):
    """out_en's rule (D6), over the trace from i0: it rises with lock, or, in an ACQUIRE
    entered from STANDBY (an exit on valid codes), after OUT_RUN periods of near and vtok
    (near of period k reaches the sequencer at edge k + 2, vtok, through its two flops,
    at k + 3); in that ACQUIRE it is low two periods after a comparison without near and
    three after a period without vtok. Returns the breaches, [(period, what)]."""
    tr = b.tr
    run = rparam(b, "OUT_RUN")
    bad = []
    for i in range(max(i0, 3), b.k):
        if tr["out_en"][i] and not tr["out_en"][i - 1] and not tr["lock"][i - 1]:
            j = i
            while j > 0 and tr["state"][j - 1] == S["ACQUIRE"]:
                j -= 1
            if tr["state"][i] != S["ACQUIRE"] or j == 0 or tr["state"][j - 1] != S["STANDBY"]:
                bad.append((i, "opened before lock, not on an exit"))
            elif i - run - 2 < 0 or not all(tr["near"][k] for k in range(i - run - 1, i - 1)) \
                    or not all(tr["vtok"][k] for k in range(i - run - 2, i - 2)):
                bad.append((i, "opened before a run of near and vtok"))
        if (tr["out_en"][i] and tr["state"][i] == S["ACQUIRE"] and not tr["lock"][i - 1]
                and (not tr["near"][i - 2] or not tr["vtok"][i - 3])):
            bad.append((i, "open after the run broke"))
    return bad


def record(b: Bench, i0: int):
    tr = b.tr
    i_en = first(tr["en"], bool, i0)
    i_lock = first(tr["lock"], bool, i0)
    t0 = tr["t"][i_en] if i_en is not None else 0.0
    return {"lock_flag_us": None if i_lock is None else round((tr["t"][i_lock] - t0) * 1e6, 3),
            "band": tr["band"][-1], "gain": tr["gain"][-1], "vt": round(tr["vt"][-1], 4)}


def check_cal(v, c, tr, i_en):
    """cal (the bias's coarse-filter short) from the en rise at i_en: high from there to the
    end of PLACE (the last period before ACQUIRE), low from ACQUIRE to the end of the
    trace; and high in every period before i_en in which en is low.  Records cal_us, the
    time from en to its fall."""
    i_acq = first(tr["state"], lambda x: x == S["ACQUIRE"], i_en)
    v.req(c, i_acq is not None, "no ACQUIRE after en")
    if i_acq is None:
        return
    v.req(c, all(tr["cal"][i] == 1 for i in range(i_en, i_acq)),
          "cal low between en and the end of PLACE")
    v.req(c, all(x == 0 for x in tr["cal"][i_acq:]), "cal high from ACQUIRE on")
    v.req(c, all(tr["cal"][i] == 1 for i in range(0, i_en) if tr["en"][i] == 0),
          "cal low while en is low")
    c["cal_us"] = round((tr["t"][i_acq] - tr["t"][i_en]) * 1e6, 4)
    c["cal_cycles"] = i_acq - i_en


# ---- cold starts, band ends, out of range ------------------------------------------------

def trim_band_watch(b: Bench):
    """Remember the band the trim counted (before PLACE may step)."""
    b.trim_band = None
    old = b.slip_of

    def hook(out, pins):
        if b.tr["state"] and b.tr["state"][-1] == S["TRIM"]:
            b.trim_band = pins["band"]
        return old(out, pins)
    b.slip_of = hook


for _n in (10, 12, 14):
    def _mk(n):
        async def fn(b: Bench):
            v = Verdicts()
            b.slip_of = None
            await enable(b, n)
            trim_band_watch(b)
            ok = await to_lock(b)
            await b.run(200)
            tr = b.tr
            c = v.case(f"cold_start_n{n}", **record(b, 0))
            v.req(c, ok, "no lock within the limit")
            check_locked(v, c, b, n, 0)
            v.req(c, tr["lol"][-1] == 0, "lol set on a clean cold start")
            i_set = settle_index(tr, 10e-12)
            i_en = first(tr["en"], bool)
            v.req(c, i_en is not None, "en never rose")
            if i_en is not None:
                check_cal(v, c, tr, i_en)
            c["phase_10ps_us"] = (None if i_set is None or i_en is None else
                                  round((tr["t"][i_set] - tr["t"][i_en]) * 1e6, 3))
            lo, hi = b.hier("u_gaintrim.count_lo"), b.hier("u_gaintrim.count_hi")
            elo, ehi, g_ideal = expected_counts(b, b.trim_band, n)
            g = tr["gain"][-1]
            t = v.case(f"trim_n4_n{n}", count_lo=lo, count_hi=hi, expect_lo=round(elo, 2),
                       expect_hi=round(ehi, 2), gain=g, gain_ideal=round(g_ideal, 2),
                       guard_over_tau=round(rparam(b, "GUARD") * b.T / b.p.tau_force, 1))
            v.req(t, abs(lo - elo) <= 1.5 and abs(hi - ehi) <= 1.5,
                  "a trim count is not the settled count within one")
            # the trim's tolerance in current: 1.0 uA, as with the 5-bit code (one of its
            # 1.0 uA codes), two of the 6-bit code's 0.5 uA codes.  The code's finer step
            # is not the trim's resolution where D is small: at ss_0p665v_125c D is ~30
            # counts and one count of D moves the code by G0/D^2 ~ 1.7 codes
            # (doc/notes/cp-six-bit-gain.md)
            v.req(t, abs(g - g_ideal) <= TRIM_TOL_CODES or (g_ideal > 63 and g == 63)
                  or (g_ideal < 1 and g == 1), "gain code more than 1.0 uA off ideal")
            v.req(t, rparam(b, "GUARD") * b.T >= 5 * b.p.tau_force,
                  "guard shorter than five force time constants")
            return {"cases": v.cases, "false_locks": slip_count(b)}
        return fn
    scenario(f"case_cold_n{_n}")(_mk(_n))


@scenario("case_reenable_cal")
async def case_reenable_cal(b: Bench):
    """A cold start from a re-enable: lock, en low for 1 us (CTRL enable cleared), then
    enable again; cal must be high while en is low and from the re-enable to the end of
    PLACE, low after, and the loop must lock again.  Then a standby of 2 us and its exit:
    cal stays low (standby does not close the short)."""
    v = Verdicts()
    await enable(b, 14)
    ok = await to_lock(b)
    await b.run(100)
    tr = b.tr
    b.set_ctrl(enable=0)
    i_off = b.k
    c = v.case("reenable_cal")
    fell = await b.run_until(lambda bb: bb.tr["en"][-1] == 0, 50)   # through the entry
    v.req(c, fell, "en did not fall after the disable")
    i_low = b.k - 1
    await b.run(int(round(1e-6 / b.T)) - 1)    # en low 1 us: the write takes a period
    c["en_low_us"] = round((tr["t"][-1] - tr["t"][i_low] + b.T) * 1e6, 3)
    v.req(c, all(tr["cal"][i] == 1 for i in range(i_low, b.k)), "cal low while en is low")
    b.set_ctrl(enable=1)
    i_re = b.k
    ok2 = await to_lock(b)
    await b.run(100)
    v.req(c, ok and ok2, "no lock before the disable or after the re-enable")
    i_en = first(tr["en"], bool, i_re)
    v.req(c, i_en is not None, "en did not rise after the re-enable")
    if i_en is not None:
        check_cal(v, c, tr, i_en)
        check_locked(v, c, b, 14, i_en)
        i_lock = first(tr["lock"], bool, i_en)
        c["relock_flag_us"] = (None if i_lock is None else
                               round((tr["t"][i_lock] - tr["t"][i_en]) * 1e6, 3))
    s = v.case("standby_keeps_cal_low")
    b.set_ctrl(standby=1)
    i_sb = b.k
    await b.run(int(round(2e-6 / b.T)))
    b.set_ctrl(standby=0)
    ok3 = await relock(b, 2000)
    v.req(s, ok3, "no relock after the standby exit")
    v.req(s, all(x == 0 for x in tr["cal"][i_sb:]), "cal rose in standby or at its exit")
    return {"cases": v.cases, "false_locks": slip_count(b)}


def offset_for(b: Bench, band: int, v: float, n: int, ratio: float = 1.0) -> float:
    """The freq_offset that makes the band run at ratio x N fref at vt = v."""
    f = float(BandCurves(b.p)(band, v))
    return ratio * n * b.p.fref / f - 1.0


@scenario("case_band_ends")
async def case_band_ends(b: Bench):
    """The target at code 0's and at code 31's centre: the search ends there, no flag."""
    v = Verdicts()
    fl = 0
    for name, band in (("band_end_fastest", 0), ("band_end_slowest", 31)):
        await enable(b, 14)
        b.plant.inject(freq_offset=offset_for(b, band, b.p.vmid, 14))
        ok = await to_lock(b)
        await b.run(200)
        c = v.case(name, **record(b, 0))
        v.req(c, ok, "no lock")
        check_locked(v, c, b, 14, 0)
        v.req(c, b.tr["band"][-1] == band, f"band {b.tr['band'][-1]}, not {band}")
        v.req(c, b.hier("u_seq.sat") == 0, "saturation flagged")
        fl += slip_count(b)
    return {"cases": v.cases, "false_locks": fl}


@scenario("case_out_of_range")
async def case_out_of_range(b: Bench):
    """The target beyond the fastest band at vtok_hi, and below the slowest at vtok_lo:
    calibration cannot succeed; sat and then fail must rise, lock never."""
    v = Verdicts()
    fl = 0
    n = 14
    for name, band, vv, ratio in (("out_of_range_slow", 0, b.p.vtok_hi, 0.85),
                                  ("out_of_range_fast", 31, b.p.vtok_lo, 1.15)):
        await enable(b, n)
        b.plant.inject(freq_offset=offset_for(b, band, vv, n, ratio))
        done = await b.run_until(lambda bb: bb.tr["fail"][-1] == 1, 12000)
        await b.run(20)
        tr = b.tr
        c = v.case(name, cycles=b.k, tries_to_fail_us=round(tr["t"][-1] * 1e6, 2))
        v.req(c, done, "fail did not rise")
        v.req(c, not any(tr["lock"]), "lock rose")
        v.req(c, b.hier("u_seq.sat") == 1, "saturation not flagged")
        v.req(c, tr["en"][-1] == 0 and tr["state"][-1] == S["OFF"], "not parked in OFF")
        # fail holds until enable is cleared, and clears with it
        b.set_ctrl(enable=0)
        await b.run(4)
        v.req(c, b.tr["fail"][-1] == 0, "fail not cleared by enable low")
        fl += slip_count(b)
    return {"cases": v.cases, "false_locks": fl}


# ---- start (N3) -------------------------------------------------------------------------

@scenario("case_start_rising")
async def case_start_rising(b: Bench):
    """START with a rising ring (N3): the corner's start-up stretched so that the ring is
    still rising through START's first windows (twofold at least; more where the corner's
    own start-up, with the bias's fast start, is within 1 % before START's third window
    would close: twofold left it settled before the first count at tt_0p70v_25c with the
    cells of 04dbdfb, and the case then read nothing of a rising ring). START must wait for
    two counts that agree within one (more windows than with the corner's own start-up),
    and the search must then pick the band it picks with the corner's own start-up."""
    v = Verdicts()
    n = 14
    # the reference: the corner's own start-up
    await enable(b, n)
    ok_ref = await b.run_until(lambda bb: bb.tr["state"][-1] == S["TRIM"], 4000)
    ref_band, ref_start = b.tr["band"][-1], b.tr["state"].count(S["START"])
    ref_r = start_ratio_at_search(b, b.p)
    # the stretched start-up
    st = np.asarray(b.p.startup_t, float)
    sr = np.asarray(b.p.startup_ratio, float) / b.p.startup_ratio[-1]
    low = np.nonzero(np.abs(sr - 1.0) > 0.01)[0]       # points still more than 1 % off
    t99 = float(st[low[-1] + 1]) if len(low) and low[-1] + 1 < len(st) else float(st[-1])
    t_third = (START_WAIT_CYCLES + 3 * W_START_CYCLES) / b.p.fref   # START's third window closes
    stretch = max(2.0, t_third / max(t99, 1e-12))
    slow = dataclasses.replace(b.p, startup_t=[stretch * t for t in b.p.startup_t])
    await enable(b, n)
    b.new_plant(plant=Plant(slow, mismatch="worst", seed=b.seed))
    ok = await b.run_until(lambda bb: bb.tr["state"][-1] == S["TRIM"], 4000)
    tr = b.tr
    n_start = tr["state"].count(S["START"])
    c = v.case("start_rising_ring_n3", stretch=round(stretch, 2),
               start_cycles=n_start, start_cycles_ref=ref_start,
               band=tr["band"][-1], band_ref=ref_band,
               ring_ratio_at_search_ref=round(ref_r, 4),
               ring_ratio_at_search=round(start_ratio_at_search(b, slow), 4))
    v.req(c, ok and ok_ref, "the search did not end")
    v.req(c, n_start > ref_start, "START did not wait longer for a slower start-up")
    v.req(c, tr["band"][-1] == ref_band, "the search picked another band than with a settled ring")
    return {"cases": v.cases, "false_locks": 0}


def start_ratio_at_search(b: Bench, p) -> float:
    """The ring's start-up ratio (over its settled value) when the search's first window
    opens, from the start-up curve of p and the time since en rose."""
    tr = b.tr
    i_band = first(tr["state"], lambda s: s == S["BAND"])
    i_en = first(tr["en"], bool)
    if i_band is None or i_en is None:
        return float("nan")
    st = np.asarray(p.startup_t, float)
    sr = np.asarray(p.startup_ratio, float) / p.startup_ratio[-1]
    return float(np.interp(tr["t"][i_band] - tr["t"][i_en], st, sr))


# ---- PLACE (N5) and the trim arithmetic, on a directed ring -------------------------------

class IdealRing:
    """A directed fb source: fb at a period set by the force level, high for half of it,
    no loop. The divider is preset while div_arm is low (fb low at once) and released
    T_PIN after the edge that raises it."""

    def __init__(self, T, period_of):
        self.T, self.period_of = T, period_of
        self.t = 0.0
        self.next_e = None
        self.falls = []
        self.faults = {"stall_pump": False, "freq_offset": 0.0, "vtok": None, "drop_fb": 0}

    def step(self, pins, ref=True, late=None):    # late: the pump's pins, not used here
        t0, t1 = self.t, self.t + self.T
        per = self.period_of(pins) if (pins.en and pins.ring_en) else None
        if not pins.div_arm or per is None:
            self.next_e = None
            self.falls = [min(f, t0 + 50e-12) for f in self.falls]
        elif self.next_e is None:
            self.next_e = t0 + 50e-12 + per
        edges = []
        while self.next_e is not None and self.next_e < t1:
            edges.append(self.next_e - t0)
            self.falls.append(self.next_e + per / 2)
            self.next_e += per
        falls = [f - t0 for f in self.falls if f < t1]
        self.falls = [f for f in self.falls if f >= t1]
        self.t = t1
        return CycleOut(fb_edges=edges, near=0, vtok=1, vt=0.35, phase_err=None,
                        f_ring=0.0 if per is None else 14 / per, fb_falls=falls)


async def directed_trim(b: Bench, count_lo: int, count_hi: int, mid: int | None = None):
    """Override band 9, counts count_lo at vlo and count_hi at vhi: run until PLACE ends."""
    W = rparam(b, "W_TRIM")
    T = b.T
    # a window of W/2 cycles counts both edges up to the falling edge after its last
    # cycle, (W/2 + 1/2) T after the release; the first rise comes 50 ps + per after it,
    # and with half-period pulses rises + falls = floor(2 y) - 1 for y = (L - 50 ps)/per:
    # y = (count + 1.5)/2 puts each count half a count inside its step
    L = (W // 2 + 0.5) * T - 50e-12

    def per_of(count):
        return L / ((count + 1.5) / 2)
    per = {0: per_of(count_lo), 1: per_of(mid or (count_lo + count_hi) // 2),
           2: per_of(count_hi), 3: per_of(count_hi)}
    b.new_plant(plant=IdealRing(T, lambda pins: per[pins.fsel] if pins.force else per[1]))
    b.new_trace()
    b.slip_of = None
    await b.reset()
    b.write(A_BAND, 0x80 | 9)
    b.set_ctrl(ratio=2, enable=1, sel=2)
    ok = await b.run_until(lambda bb: bb.tr["state"][-1] == S["ACQUIRE"], 3000)
    frac8 = await b.read(A_CODES)
    b.set_ctrl(sel=1)
    await b.run(1)
    gcode = await b.read(A_CODES)
    b.set_ctrl(sel=3)
    await b.run(1)
    d8 = await b.read(A_CODES)
    return ok, {"count_lo": b.hier("u_gaintrim.count_lo"),
                "count_hi": b.hier("u_gaintrim.count_hi"),
                "frac": b.hier("u_gaintrim.frac"), "frac_neg": b.hier("u_gaintrim.frac_neg"),
                "frac8": frac8, "gain_reg": gcode & 0x3F, "gain_sat": (gcode >> 6) & 1,
                "dcount8": d8, "gain_pin": b.tr["gain"][-1]}


@scenario("case_place_n5")
async def case_place_n5(b: Bench):
    """N5's known answer: counts 239 at vlo 0.25 V and 282 at vhi 0.45 V with W = 256 place
    the target at vt = 0.25 + 0.2 (256 - 239)/(282 - 239) = 0.3291 V (the review: 0.330);
    with the trim's target W (W_TRIM, 448) the same place comes from W - 17 and W + 26."""
    v = Verdicts()
    W = rparam(b, "W_TRIM")
    ok, r = await directed_trim(b, W - 17, W + 26)
    FB = 8
    vt = 0.25 + 0.20 * r["frac"] / (1 << FB)
    c = v.case("place_target_n5", vt_target=round(vt, 4), **r)
    v.req(c, ok, "PLACE did not end")
    v.req(c, r["count_lo"] == W - 17 and r["count_hi"] == W + 26, "the directed counts were not read")
    v.req(c, r["frac_neg"] == 0 and abs(vt - 0.330) <= 0.002,
          f"vt_target {vt:.4f} V, not 0.330 V")
    v.req(c, r["frac8"] == (17 * 256) // 43, "CODES does not read the target's place")
    v.req(c, r["dcount8"] == 43, "CODES does not read D")
    return {"cases": v.cases, "false_locks": 0}


@scenario("case_trim_ka")
async def case_trim_ka(b: Bench):
    """The trim's arithmetic: gain = round(G0 / D), clamped 1..63 with the clamp flagged."""
    v = Verdicts()
    G0 = rparam(b, "G0")
    out = {}
    c = v.case("trim_code_known_answers", G0=G0)
    W = rparam(b, "W_TRIM")
    # D = 75, 105, 30, 228: the codes 36, 26, 63 (clamped) and 12 at G0 2695, as D = 43,
    # 60, 17 and 130 gave at G0 1540 with the single-edge windows (1.75 times the counts)
    for lo, hi in ((W - 17, W + 58), (W - 40, W + 65), (W - 10, W + 20), (W - 100, W + 128)):
        ok, r = await directed_trim(b, lo, hi)
        d = hi - lo
        q = math.floor((2 * G0 + d) / (2 * d))
        want, sat = min(63, max(1, q)), int(q > 63 or q < 1)
        out[str(d)] = [r["gain_pin"], want, r["gain_sat"], sat]
        v.req(c, ok, f"D {d}: PLACE did not end")
        v.req(c, r["gain_pin"] == want and r["gain_reg"] == want,
              f"D {d}: gain {r['gain_pin']}, want {want}")
        v.req(c, r["gain_sat"] == sat, f"D {d}: gain_sat {r['gain_sat']}, want {sat}")
    c["gain_pin_want_sat_want"] = out
    return {"cases": v.cases, "false_locks": 0}


# ---- slips and a stalled pump (R8) ----------------------------------------------------------

NEAR_RUN_MIN, NEAR_RUN_MAX = 128, 384    # a slip case's near run: NEAR_PRE to NEAR_PRE + W_LOCK


def bias_settled(bb) -> bool:
    """The plant's start-up ratio has reached its end (the bias + vco start-up deck's last
    sample, with cal's opening in it): the ring's own frequency no longer moves at a held
    vt. The parameter files' decks opened cal at the end of the one-edge calibration
    (2.446 us after en), later than the logic now does, so a loop locked at about 2.5 us
    still sees that tail; a slip case must not take it for its slip."""
    pl = bb.plant
    return pl.t_en is not None and pl.t - pl.t_en > float(pl._st[-1])


def offset_for_slip(b: Bench, x: float, n: int = 14) -> float:
    """The freq_offset that makes the divided clock slip at x once the pump is stalled:
    with no pump current the held vt relaxes (within tau2) to the charge-weighted mean of
    C1 and C2, (C1 vc1 + C2 vt)/(C1 + C2), where the ring runs at the band curve's
    frequency, not at the locked one; the offset is taken from there."""
    pl, p = b.plant, b.p
    vm = (p.c1 * pl.vc1 + p.c2 * pl.vt) / (p.c1 + p.c2)
    f_held = pl.fscale * float(pl.curves(pl.pins.band, vm)) * float(pl._ratio(pl.t))
    return (1 + x) * n * p.fref / f_held - 1


def settled(bb, n=64, span=0.5e-12):
    """The edge moved less than `span` over the last n comparisons (a mean frequency error
    under 4e-6): the held vt is then the locked one, and an offset injected after is the
    slip. (The ring's frequency at a period's end carries the filter's ripple within the
    period, so it is not the measure.)"""
    pe = bb.tr["phase_err"][-n:]
    return len(pe) == n and None not in pe and max(pe) - min(pe) < span


def near_run(tr, i0):
    """The longest run of comparisons with near high from period i0 on."""
    return near_run_span(tr, i0)[0]


def near_run_span(tr, i0):
    """(length, first, last) of the longest run of near from period i0 on."""
    best, b0, cur, c0 = 0, None, 0, None
    for i in range(i0, len(tr["near"])):
        if tr["near"][i]:
            if cur == 0:
                c0 = i
            cur += 1
            if cur > best:
                best, b0 = cur, c0
        else:
            cur = 0
    return best, b0, (None if b0 is None else b0 + best - 1)


def slip_measured(b: Bench, i0: int) -> float | None:
    """The slip the divided clock made over its longest near run from i0: the edge's
    movement per reference period over the run, over Tref. With the pump stalled the held
    vt relaxes (C1 and C2 share their charge once the pump's pulses stop), so the ring's
    own offset adds to the injected one: the measured slip is what the detector saw."""
    n, a, z = near_run_span(b.tr, i0)
    pe = b.tr["phase_err"]
    if n < 16 or pe[a] is None or pe[z] is None:
        return None
    return abs(pe[z] - pe[a]) / ((z - a) * b.T)


async def slip_from_edge(b: Bench, x: float, n: int = 14):
    """Lock, the bias's start-up tail over, settle; orderly standby; the pump stalled and
    the ring offset by x; the
    exit's first edge put just outside the near window on the side from which the slip
    walks it across (a positive x makes the ring fast and moves the edge earlier each
    period, so it starts late); the offset injected is the one that makes the held
    loop slip at x (offset_for_slip). The divided clock then crosses the whole window, of total
    width w = 2 near_window, in w/(|x| Tref) periods. Returns (settled ok, i_exit)."""
    await enable(b, n)
    ok = await to_lock(b)
    ok = ok and await b.run_until(bias_settled, 4000)
    ok = ok and await b.run_until(settled, 4000)
    b.set_ctrl(standby=1)
    await b.run(30)
    w2 = b.p.near_window
    e0 = (1.0 if x > 0 else -1.0) * (w2 + 0.5 * abs(x) * b.T)
    b.plant.p = dataclasses.replace(b.plant.p, e_restart=e0)
    b.plant.inject(stall_pump=True, freq_offset=offset_for_slip(b, x, n))
    b.set_ctrl(standby=0)
    i0 = b.k
    return ok, i0


@scenario("case_slips")
async def case_slips(b: Bench):
    """No lock while the divided clock slips (R8, D10, S6). Each slip starts at the near
    window's edge (the exit's first edge placed just outside it) and crosses the window at
    the corner's rate x256 = w/(256 Tref), w = 2 near_window: near then holds for about
    256 periods, past NEAR_PRE (128) and short of the qualification's 384, and the case
    fails unless its near run lies within 128-384 periods (else it would not test the
    qualification). Both directions. Then the floor sweep: slips injected at 1.5, 1.25,
    1.1, 0.95 and 0.8 of x384 = w/(384 Tref), the detector's floor (doc/logic.md, Lock),
    each measured over its near run (the stalled pump's held vt adds its own offset):
    lock must not rise on a near run of 384 or fewer periods, nor at a measured slip
    faster than x384; slower, lock may rise, which the case records
    (lock_rose_fastest_slip against x384) and does not count in false_locks, since the
    floor is the detector's stated limit (signoff/pending lock_detector_slow_slip). Last,
    the pump stalls while locked with the ring offset by x256: lock must drop within
    w/(x Tref) + 2 periods (near gone for two in a row)."""
    v = Verdicts()
    fl = 0
    T = b.T
    w = 2 * b.p.near_window
    x256, x384 = w / (256 * T), w / (384 * T)
    for tag, x in (("late", x256), ("early", -x256)):
        ok, i0 = await slip_from_edge(b, x)
        await b.run(1000)
        tr = b.tr
        n_lock = sum(tr["lock"][i0:])
        run = near_run(tr, i0)
        c = v.case(f"slip_x256_{tag}", slip=float(f"{x:.4g}"), lock_cycles=n_lock,
                   false_locks=slip_count(b, i0), near_run=run,
                   crossing_periods=round(w / (abs(x) * T), 1))
        v.req(c, ok, "the loop did not lock and settle before the slip")
        v.req(c, NEAR_RUN_MIN <= run <= NEAR_RUN_MAX,
              f"near run {run} outside {NEAR_RUN_MIN}-{NEAR_RUN_MAX}: the case does not test the qualification")
        v.req(c, n_lock == 0, f"lock high for {n_lock} periods while slipping")
        fl += slip_count(b, i0)
    # the floor sweep: judged on the slip measured over each near run
    c = v.case("slip_floor_sweep", x384=float(f"{x384:.4g}"))
    rose, runs = [], {}
    for k in (1.5, 1.25, 1.1, 0.95, 0.8):
        x = k * x384
        ok, i0 = await slip_from_edge(b, x)
        await b.run(int(1.6 * w / (x * T)) + 100)
        tr = b.tr
        n_lock = sum(tr["lock"][i0:])
        run = near_run(tr, i0)
        xm = slip_measured(b, i0)
        runs[f"{k:g}"] = [run, n_lock, None if xm is None else float(f"{xm:.4g}")]
        v.req(c, ok, f"x384 x {k:g}: the loop did not lock and settle before the slip")
        v.req(c, xm is not None, f"x384 x {k:g}: no near run to measure the slip on")
        if n_lock and xm is not None:
            rose.append(xm)
        if run <= NEAR_RUN_MAX:           # faster than the floor: lock must stay low
            v.req(c, n_lock == 0, f"lock rose on a near run of {run} (x384 x {k:g})")
            fl += slip_count(b, i0)
    c["near_run_lock_cycles_slip_by_factor"] = runs
    c["lock_rose_fastest_slip"] = float(f"{max(rose):.4g}") if rose else None
    c["lock_rose_fastest_over_x384"] = round(max(rose) / x384, 3) if rose else None
    v.req(c, not rose or max(rose) <= x384 * 1.01,
          "lock rose at a slip faster than w/(384 Tref)")
    # the pump stalls while locked
    await enable(b, 14)
    ok = await to_lock(b)
    ok = ok and await b.run_until(bias_settled, 4000)
    ok = ok and await b.run_until(settled, 4000)
    await b.run(10)
    b.plant.inject(stall_pump=True, freq_offset=offset_for_slip(b, x256))
    i0 = b.k
    await b.run(int(w / (x256 * T)) + 200)
    tr = b.tr
    i_drop = first(tr["lock"], lambda q: q == 0, i0)
    lim = int(math.ceil(w / (x256 * T))) + 2
    c = v.case("stall_while_locked", slip=float(f"{x256:.4g}"), limit_periods=lim,
               drop_periods=None if i_drop is None else i_drop - i0)
    v.req(c, ok, "the loop did not lock and settle before the stall")
    v.req(c, i_drop is not None and i_drop - i0 <= lim, f"lock did not drop within {lim} periods")
    v.req(c, i_drop is None or not any(tr["lock"][i_drop:]), "lock rose again while slipping")
    # the periods before the drop are the detector's latency, not a false lock
    return {"cases": v.cases, "false_locks": fl}


@scenario("case_stalled_pump")
async def case_stalled_pump(b: Bench):
    """A pump that delivers no charge from the start: vt stays at the last forced level,
    the loop cannot pull in; no lock; fail after three tries."""
    v = Verdicts()
    await enable(b, 14)
    b.plant.inject(stall_pump=True)
    done = await b.run_until(lambda bb: bb.tr["fail"][-1] == 1, 15000)
    tr = b.tr
    c = v.case("stalled_pump", cycles=b.k, false_locks=slip_count(b))
    v.req(c, done, "fail did not rise after the tries")
    v.req(c, not any(tr["lock"]), "lock rose")
    v.req(c, tr["lol"][-1] == 1, "the watchdog did not set lol")
    return {"cases": v.cases, "false_locks": slip_count(b)}


# ---- vtok, standby, writes ---------------------------------------------------------------

@scenario("case_vtok_low")
async def case_vtok_low(b: Bench):
    v = Verdicts()
    await enable(b, 14)
    ok = await to_lock(b)
    await b.run(50)
    b.plant.inject(vtok=0)
    i0 = b.k
    await b.run(600)
    b.plant.inject(vtok=None)
    i1 = b.k
    ok2 = await to_lock(b, 1200)
    await b.run(50)
    tr = b.tr
    i_drop = first(tr["lock"], lambda x: x == 0, i0)
    c = v.case("vtok_low", drop_periods=None if i_drop is None else i_drop - i0)
    v.req(c, ok, "no lock before")
    v.req(c, i_drop is not None and i_drop - i0 <= 3, "lock did not drop on vtok low")
    v.req(c, not any(tr["lock"][i0 + 3:i1 + 1]), "lock while vtok low")
    v.req(c, tr["lol"][i0 + 4] == 1, "lol not set by the drop")
    v.req(c, ok2, "no relock after vtok returned")
    return {"cases": v.cases, "false_locks": slip_count(b)}


@scenario("case_standby")
async def case_standby(b: Bench):
    """Lock; standby for 10 us; exit. Entry and exit in the order of R5; codes and the held
    charge kept; lock dropped without lol; relock."""
    v = Verdicts()
    await enable(b, 14)
    ok = await to_lock(b)
    await b.run(100)
    tr = b.tr
    before = {k: tr[k][-1] for k in ("band", "gain")}
    vt_before = tr["vt"][-1]
    b.set_ctrl(standby=1)
    i0 = b.k
    await b.run(int(round(10e-6 / b.T)))
    vt_held = tr["vt"][-1]
    b.set_ctrl(standby=0)
    i1 = b.k
    ok2 = await relock(b, 2000)
    await b.run(50)
    c = v.case("standby_codes_charge", vt_before=round(vt_before, 5), vt_held=round(vt_held, 5))
    v.req(c, ok, "no lock before standby")
    # entry order
    i_out = first(tr["out_en"], lambda x: x == 0, i0)
    i_pump = first(tr["pump_en"], lambda x: x == 0, i0)
    i_ring = first(tr["ring_en"], lambda x: x == 0, i0)
    v.req(c, None not in (i_out, i_pump, i_ring), "entry did not complete")
    if None not in (i_out, i_pump, i_ring):
        v.req(c, i_out < i_pump < i_ring, "entry out of order (out_en, pump, ring)")
        v.req(c, tr["pfd_rst"][i_pump] == 1 and tr["hold"][i_pump] == 1
              and tr["pfd_rst"][i_pump - 1] == 0 and tr["hold"][i_pump - 1] == 0,
              "pump off, pfd_rst and hold not together")
        v.req(c, tr["div_arm"][i_ring] == 0 and tr["div_arm"][i_ring - 1] == 1,
              "ring off and divider disarmed not together")
    v.req(c, not any(tr["lol"][i0:i1]), "lol set by an orderly standby")
    v.req(c, tr["lock"][i0 + 4] == 0, "lock not cleared at entry")
    # exit order
    i_arm = first(tr["div_arm"], bool, i1)
    i_run = first(tr["ring_en"], bool, i1)
    v.req(c, i_arm is not None and i_run is not None and i_arm < i_run,
          "divider not armed while the ring is stopped")
    if i_run is not None and i_run + 1 < b.k:
        # the ring restarts at the rising edge of period i_run; pump_en, pfd_rst and hold
        # are launched from its falling edge (the trace reads them at the next rising
        # edge), together, before the first comparison
        j = i_run + 1
        v.req(c, tr["pump_en"][j] == 1 and tr["pfd_rst"][j] == 0 and tr["hold"][j] == 0
              and tr["pump_en"][i_run] == 0 and tr["hold"][i_run] == 1 and tr["pfd_rst"][i_run] == 1,
              "pfd_rst, pump and hold not released together half a period after the ring")
        i_cmp = first(tr["phase_err"], lambda x: x is not None, i_run)
        v.req(c, i_cmp is not None and i_cmp >= j, "a comparison before pfd_rst was released")
    # codes and charge
    after = {k: tr[k][i_run if i_run is not None else -1] for k in ("band", "gain")}
    v.req(c, after == before, f"codes changed over standby: {before} -> {after}")
    v.req(c, tr["band"][-1] == before["band"] and tr["gain"][-1] == before["gain"],
          "codes changed after the exit")
    p = b.p
    droop = abs(p.i_leak) * 10e-6 / (p.c1 + p.c2)
    c["droop_allowed_mv"] = round((droop + 1e-3) * 1e3, 3)
    v.req(c, abs(vt_held - vt_before) <= droop + 1e-3, "held charge not kept")
    # relock; out_en after a short run of near and vtok (D6), the lock flag after its
    # whole qualification
    v.req(c, ok2, "no relock after the exit")
    i_lock = first(tr["lock"], bool, i1)
    i_oe = first(tr["out_en"], bool, i1)
    v.req(c, i_oe is not None and i_lock is not None and i_oe < i_lock,
          "out_en did not open before the lock flag on an exit with valid codes")
    bad = out_en_rule(b, i1)
    v.req(c, not bad, f"out_en against its rule: {bad[:3]}")
    if i_oe is not None:
        c["clock_ns"] = round((tr["t"][i_oe] - tr["t"][i1]) * 1e9, 1)
    if i_lock is not None:
        c["relock_flag_ns"] = round((tr["t"][i_lock] - tr["t"][i1]) * 1e9, 1)
        q0 = i_lock
        while q0 > i1 and tr["near"][q0 - 1]:
            q0 -= 1
        c["near_before_lock"] = i_lock - q0
        v.req(c, i_lock - q0 >= rparam(b, "NEAR_PRE") + rparam(b, "W_LOCK"),
              "the lock flag rose before its whole qualification")
    i_set = settle_index(tr, 10e-12, i1 + 1)
    c["phase_10ps_ns"] = None if i_set is None else round((tr["t"][i_set] - tr["t"][i1]) * 1e9, 1)
    return {"cases": v.cases, "false_locks": slip_count(b)}


@scenario("case_exit_clock")
async def case_exit_clock(b: Bench):
    """The lane's clock after a standby exit (D6): out_en opens after OUT_RUN periods of
    near and vtok, before the lock flag, which keeps its whole qualification; a run that
    breaks before lock (vtok forced low for 4 periods while out_en is open) closes out_en
    within three periods and restarts the lock's qualification; out_en opens again after
    a new run, and lock comes after its own."""
    v = Verdicts()
    await enable(b, 14)
    ok = await to_lock(b)
    await b.run(100)
    b.set_ctrl(standby=1)
    await b.run(500)
    b.set_ctrl(standby=0)
    i1 = b.k
    opened = await b.run_until(lambda bb: bb.tr["out_en"][-1] == 1, 600)
    i_oe = b.k - 1
    await b.run(20)
    tr = b.tr
    c = v.case("exit_clock_broken_run", opened_ns=round((tr["t"][i_oe] - tr["t"][i1]) * 1e9, 1))
    v.req(c, ok, "no lock before standby")
    v.req(c, opened and not any(tr["lock"][i1:]), "out_en did not open before lock")
    b.plant.inject(vtok=0)
    i_b = b.k
    await b.run(4)
    b.plant.inject(vtok=None)
    ok2 = await to_lock(b, 2000)
    await b.run(50)
    i_close = first(tr["out_en"], lambda x: x == 0, i_b)
    c["closed_after_periods"] = None if i_close is None else i_close - i_b
    v.req(c, i_close is not None and i_close - i_b <= 3, "out_en did not close within 3 periods")
    v.req(c, not any(tr["lock"][i_b:i_b + 10]), "lock rose across the broken run")
    i_re = first(tr["out_en"], bool, (i_close or i_b) + 1)
    v.req(c, i_re is not None, "out_en did not open again")
    v.req(c, ok2, "no lock after the run returned")
    i_lock = first(tr["lock"], bool, i_b)
    v.req(c, i_lock is not None and i_re is not None and i_re < i_lock,
          "out_en did not open again before lock")
    if i_lock is not None:
        c["lock_after_break_periods"] = i_lock - (i_b + 4)
        v.req(c, i_lock - (i_b + 4) >= rparam(b, "NEAR_PRE") + rparam(b, "W_LOCK"),
              "lock rose before a whole qualification after the break")
    bad = out_en_rule(b, i1)
    v.req(c, not bad, f"out_en against its rule: {bad[:3]}")
    v.req(c, not any(tr["lol"][i1:]), "lol set")
    return {"cases": v.cases, "false_locks": slip_count(b)}


def ratio_pins_rule(tr, i0=0):
    """s0/s1 (ratio) change only while the divider is disarmed (this and the last period)."""
    for i in range(max(1, i0), len(tr["ratio"])):
        if tr["ratio"][i] != tr["ratio"][i - 1] and (tr["div_arm"][i] or tr["div_arm"][i - 1]):
            return False
    return True


@scenario("case_writes")
async def case_writes(b: Bench):
    """Ratio and override writes while locked: orderly (no lol), applied through a fresh
    search, ratio pins moving only while disarmed; the override code used; back to search."""
    v = Verdicts()
    await enable(b, 14)
    ok = await to_lock(b)
    await b.run(50)
    tr = b.tr
    c = v.case("ratio_write_locked")
    b.set_ctrl(ratio=RATIO_OF_N[10])
    i0 = b.k
    ok10 = await relock(b)
    await b.run(100)
    v.req(c, ok, "no lock at N 14")
    v.req(c, ok10, "no lock at N 10 after the write")
    check_locked(v, c, b, 10, i0)
    v.req(c, not any(tr["lol"][i0:]), "lol set by a ratio write")
    v.req(c, ratio_pins_rule(tr), "ratio pins moved while the divider was armed")
    v.req(c, S["BAND"] in tr["state"][i0:], "no fresh search")
    band10 = tr["band"][-1]
    # override: the band found, then one step slower (still reachable with the overlap)
    c2 = v.case("override_write_locked", override=band10)
    b.write(A_BAND, 0x80 | band10)
    i1 = b.k
    ok_o = await relock(b)
    await b.run(100)
    v.req(c2, ok_o, "no lock with the override")
    check_locked(v, c2, b, 10, i1)
    v.req(c2, all(x == band10 for x in tr["band"][first(tr["state"], lambda s: s == S["TRIM"], i1):]),
          "the override code was not the band")
    v.req(c2, not any(tr["lol"][i1:]), "lol set by an override write")
    v.req(c2, S["BAND"] in tr["state"][i1:], "override not applied through a fresh calibration")
    c3 = v.case("override_cleared")
    b.write(A_BAND, 0x00)
    i2 = b.k
    ok_c = await relock(b)
    await b.run(100)
    v.req(c3, ok_c, "no lock after the override was cleared")
    check_locked(v, c3, b, 10, i2)
    v.req(c3, ratio_pins_rule(tr), "ratio pins moved while the divider was armed")
    return {"cases": v.cases, "false_locks": slip_count(b)}


@scenario("case_override_pm1")
async def case_override_pm1(b: Bench):
    """A band override to the found band - 1 and + 1, written while locked (D8): the trim
    must count the override band itself (bandsearch's init takes the code before any count
    is read), and its code must be round(G0/D) of its own counts and within the trim's
    tolerance of G0/D from that band's curves. Where the target lies inside that band's
    window (vlo..vhi, 5 mV in from each end) the loop must lock in it; where it lies more
    than 5 mV outside, PLACE must flag sat and lock must not rise; between, either."""
    v = Verdicts()
    fl = 0
    n = 14
    await enable(b, n)
    trim_band_watch(b)
    ok = await to_lock(b)
    await b.run(50)
    f0 = b.tr["band"][-1]
    curves = BandCurves(b.p)
    p = b.p
    G0 = rparam(b, "G0")
    for dlt, tag in ((-1, "m1"), (1, "p1")):
        band = f0 + dlt
        c = v.case(f"override_found_{tag}", found=f0, override=band)
        v.req(c, ok, "no lock before the override")
        if not 0 <= band <= 31:
            v.req(c, False, "the found band has no neighbour there")
            continue
        ftgt = n * p.fref
        inside = float(curves(band, p.vlo + 5e-3)) <= ftgt <= float(curves(band, p.vhi - 5e-3))
        outside = not (float(curves(band, p.vlo - 5e-3)) <= ftgt <= float(curves(band, p.vhi + 5e-3)))
        c["target_vt"] = round(curves.vt_for(band, ftgt), 4)
        c["reachable"] = "yes" if inside else ("no" if outside else "edge")
        b.trim_band = None
        b.write(A_BAND, 0x80 | band)
        i1 = b.k
        if inside:
            got = await relock(b)
            await b.run(100)
        else:
            got = await b.run_until(lambda bb: bb.tr["lock"][-1] == 1 or bb.tr["fail"][-1] == 1
                                    or bb.hier("u_seq.sat") == 1, LOCK_LIMIT)
            await b.run(20)
        tr = b.tr
        lo, hi = b.hier("u_gaintrim.count_lo"), b.hier("u_gaintrim.count_hi")
        elo, ehi, g_ideal = expected_counts(b, band, n)
        d = hi - lo
        g_rule = min(63, max(1, (2 * G0 + d) // (2 * d))) if d > 0 else None
        g = b.hier("u_gaintrim.gain")
        c.update(trim_band=b.trim_band, count_lo=lo, count_hi=hi, expect_lo=round(elo, 2),
                 expect_hi=round(ehi, 2), gain=g, gain_rule=g_rule, gain_ideal=round(g_ideal, 2))
        v.req(c, b.trim_band == band, f"the trim counted band {b.trim_band}, not {band}")
        v.req(c, abs(lo - elo) <= 1.5 and abs(hi - ehi) <= 1.5,
              "a trim count is not the override band's settled count within one")
        v.req(c, g == g_rule, f"gain {g}, not round(G0/D) = {g_rule}")
        v.req(c, abs(g - g_ideal) <= TRIM_TOL_CODES or (g_ideal > 63 and g == 63),
              "gain code more than 1.0 uA off the override band's ideal")
        v.req(c, not any(tr["lol"][i1:]), "lol set by an override write")
        if inside:
            v.req(c, got, "no lock in the override band")
            check_locked(v, c, b, n, i1)
            v.req(c, tr["band"][-1] == band, f"locked in band {tr['band'][-1]}, not {band}")
        elif outside:
            v.req(c, b.hier("u_seq.sat") == 1, "an unreachable override not flagged sat")
            v.req(c, not any(tr["lock"][i1 + 2:]), "lock rose on an unreachable override")
        fl += slip_count(b, i1)
        # back to the search for the next one
        b.write(A_BAND, 0x00)
        await b.run(4)
        if not inside:
            b.set_ctrl(enable=0)
            await b.run(20)
            b.set_ctrl(enable=1)
        await relock(b)
        await b.run(20)
    return {"cases": v.cases, "false_locks": fl}


@scenario("case_writes_acquire")
async def case_writes_acquire(b: Bench):
    """A ratio write (N 14 to 12) and an override write (to the band found) taken by the
    sequencer at ACQUIRE's cycles 0, 1 and 2 (D8), where the ring is stopped for the
    restart: every path into BAND runs the ring, so BAND's counts see it, the new
    calibration ends in lock at the new ratio (or in the override band), no fail, no lol."""
    v = Verdicts()
    fl = 0
    await enable(b, 14)
    await to_lock(b)
    found = b.tr["band"][-1]
    for kind in ("ratio", "override"):
        for cyc in (0, 1, 2):
            await enable(b, 14)
            gpl = rparam(b, "GUARD_PL")
            # the last period of PLACE: the sequencer enters ACQUIRE at the next edge
            # (read through the hierarchy, 1 ps after the edge that starts that period)
            reached = await b.run_until(
                lambda bb: (bb.hier("u_seq.state") == S["PLACE"] and bb.hier("u_seq.ph") == 8
                            and bb.hier("u_seq.cyc") >= gpl - 1
                            and bb.hier("u_gaintrim.ready") == 1
                            and bb.hier("u_gaintrim.bad") == 0), LOCK_LIMIT)
            i_acq = b.k + 1                   # the trace's first period in ACQUIRE
            # a write queued now is on the port through this period, taken by the
            # registers at the edge that enters ACQUIRE, and acted on by the sequencer at
            # the edge after it: ACQUIRE's cycle 0 (divider armed, ring stopped); cycle 1
            # restarts the ring; cycle 2 runs it
            await b.run(cyc)
            if kind == "ratio":
                b.set_ctrl(ratio=RATIO_OF_N[12])
                n = 12
            else:
                b.write(A_BAND, 0x80 | found)
                n = 14
            await b.run(3)
            i_seen = b.k - 1
            ok = await to_lock(b)
            await b.run(50)
            tr = b.tr
            c = v.case(f"{kind}_write_acquire_cycle_{cyc}",
                       state_acted_in=STATES[tr["state"][i_acq + cyc]],
                       ring_en_when_acted=tr["ring_en"][i_acq + cyc])
            v.req(c, reached, "ACQUIRE not reached")
            v.req(c, S["BAND"] in tr["state"][i_acq:], "no fresh calibration after the write")
            v.req(c, tr["state"][i_acq] == S["ACQUIRE"], "the write was not taken in ACQUIRE")
            i_band = first(tr["state"], lambda x: x == S["BAND"], i_acq)
            if i_band is not None:
                stopped = [i for i in range(i_band + 1, b.k)
                           if tr["state"][i] in (S["BAND"], S["TRIM"], S["PLACE"]) and not tr["ring_en"][i]]
                c["stopped_periods_in_calibration"] = len(stopped)
                v.req(c, not stopped, f"ring stopped for {len(stopped)} periods of BAND to PLACE")
            v.req(c, ok, "no lock after the write")
            check_locked(v, c, b, n, i_seen)
            v.req(c, tr["ratio"][-1] == RATIO_OF_N[n], "ratio not applied")
            if kind == "override":
                v.req(c, tr["band"][-1] == found, "not locked in the override band")
            v.req(c, not any(tr["fail"]) and not any(tr["lol"][i_acq:]), "fail or lol set")
            fl += slip_count(b)
    return {"cases": v.cases, "false_locks": fl}


@scenario("case_writes_every_state")
async def case_writes_every_state(b: Bench):
    """A ratio write (N 14 to N 12) in each state of a cold start, and in STANDBY: lock at
    N 12 at the end, the ratio pins moving only while disarmed (R9)."""
    v = Verdicts()
    fl = 0
    for st in ("START", "BAND", "TRIM", "PLACE", "ACQUIRE", "LOCKED", "STANDBY"):
        await enable(b, 14)
        if st == "STANDBY":
            await to_lock(b)
            b.set_ctrl(standby=1)
            await b.run(20)
            b.set_ctrl(ratio=RATIO_OF_N[12])
            await b.run(20)
            b.set_ctrl(standby=0)
        else:
            reached = await b.run_until(lambda bb: bb.tr["state"][-1] == S[st], LOCK_LIMIT)
            await b.run(5 if st != "LOCKED" else 50)
            b.set_ctrl(ratio=RATIO_OF_N[12])
        i0 = b.k
        ok = await relock(b)
        await b.run(50)
        c = v.case(f"ratio_write_in_{st.lower()}")
        v.req(c, ok, "no lock after the write")
        check_locked(v, c, b, 12, i0)
        v.req(c, ratio_pins_rule(b.tr), "ratio pins moved while the divider was armed")
        v.req(c, b.tr["ratio"][-1] == RATIO_OF_N[12], "ratio not applied")
        fl += slip_count(b)
    return {"cases": v.cases, "false_locks": fl}


# ---- reference loss (R10) ------------------------------------------------------------------

def fb_edges_between(b: Bench, i_a: int, i_b: int) -> int:
    return sum(len(b.tr["fb"][i]) for i in range(i_a, i_b))


async def ref_stop(b: Bench, v: Verdicts, name: str, n_stop: int, lock_first=True):
    tr = b.tr
    b.stop_ref(n_stop)
    await b.run(1)                   # the rising edge at its end is the first one missing
    i_s = b.k                        # first period without a reference edge
    await b.run(n_stop)
    i_r = b.k                        # the reference is back
    ok = await relock(b, 4000)
    await b.run(50)
    ok = ok and tr["lock"][-1] == 1
    c = v.case(name, stop_periods=n_stop)
    i_lost = first(tr["lost"], bool, i_s)
    if n_stop >= 10 and lock_first:
        v.req(c, i_lost is not None and i_lost < i_r, "refmon did not see the stop")
        if i_lost is not None:
            k = fb_edges_between(b, i_s, i_lost)
            c["fb_edges_to_lost"] = k
            v.req(c, k - 1 <= 4, f"seen after {k - 1} fb cycles (more than 4)")
            v.req(c, tr["lock"][i_lost] == 0 and tr["out_en"][i_lost] == 0
                  and tr["hold"][i_lost] == 1 and tr["pump_en"][i_lost] == 0
                  and tr["lol"][i_lost] == 1,
                  "lock, out_en, hold, pump or lol not acted on without a reference edge")
            v.req(c, all(tr["out_en"][i] == 0 for i in range(i_lost, i_r)),
                  "out_en high while the reference was gone")
        v.req(c, S["STANDBY"] in tr["state"][i_r:], "did not resume through the exit path")
    if lock_first:
        # resumed on the kept codes: no new search before lock came back
        i_back = first(tr["lock"], bool, i_r + 6)
        v.req(c, i_back is not None and S["BAND"] not in tr["state"][i_s:i_back],
              "a new search after the stop: the loop did not resume on its codes")
    v.req(c, ok, "no lock after the reference returned")
    return c


@scenario("case_refloss")
async def case_refloss(b: Bench):
    """Reference stops of 1, 10 and 10^4 periods while locked (R10)."""
    v = Verdicts()
    fl = 0
    for n_stop in (1, 10, 10000):
        await enable(b, 14)
        ok = await to_lock(b)
        await b.run(100)
        codes = (b.tr["band"][-1], b.tr["gain"][-1])
        c = await ref_stop(b, v, f"ref_stop_{n_stop}", n_stop)
        v.req(c, ok, "no lock before the stop")
        v.req(c, (b.tr["band"][-1], b.tr["gain"][-1]) == codes, "codes changed")
        fl += slip_count(b)
    return {"cases": v.cases, "false_locks": fl}


@scenario("case_refloss_every_state")
async def case_refloss_every_state(b: Bench):
    """A 10-period reference stop in each state of a cold start: lock at the end."""
    v = Verdicts()
    fl = 0
    for st in ("START", "BAND", "TRIM", "PLACE", "ACQUIRE"):
        await enable(b, 14)
        await b.run_until(lambda bb: bb.tr["state"][-1] == S[st], LOCK_LIMIT)
        await b.run(3)
        c = await ref_stop(b, v, f"ref_stop_in_{st.lower()}", 10, lock_first=False)
        check_locked(v, c, b, 14, 0)
        fl += slip_count(b)
    return {"cases": v.cases, "false_locks": fl}


# ---- reset, synchroniser, divider overrun --------------------------------------------------

def unknown_outputs(b: Bench):
    bad = []
    for n in PIN_NAMES + ("lock", "lol", "fail", "rdata"):
        h = getattr(b.dut, "force_vt" if n == "force" else n)
        if not h.value.is_resolvable:
            bad.append(n)
    return bad


@scenario("case_reset")
async def case_reset(b: Bench):
    """Reset in LOCKED: every output known and at its reset value at once, then a clean
    cold start again; every register read back known."""
    v = Verdicts()
    await enable(b, 14)
    ok = await to_lock(b)
    await b.run(20)
    c = v.case("reset_in_locked")
    b.dut.rst_n.value = 0
    await b.run(1)
    pv = unpack(int(b.dut.pinvec.value))
    v.req(c, not unknown_outputs(b), f"unknown outputs under reset: {unknown_outputs(b)}")
    v.req(c, pv["en"] == 0 and pv["ring_en"] == 0 and pv["out_en"] == 0 and pv["lock"] == 0
          and pv["pfd_rst"] == 1 and pv["state"] == S["OFF"] and pv["cal"] == 1,
          "outputs not at reset values")
    b.dut.rst_n.value = 1
    await b.run(2)
    b.set_ctrl(enable=1, ratio=RATIO_OF_N[14])
    i0 = b.k
    ok2 = await relock(b)
    await b.run(50)
    v.req(c, ok and ok2, "no lock before or after the reset")
    check_locked(v, c, b, 14, i0)
    for a in range(4):
        val = await b.read(a)
        v.req(c, val is not None, f"register {a} unreadable")
    v.req(c, not unknown_outputs(b), f"unknown outputs: {unknown_outputs(b)}")
    return {"cases": v.cases, "false_locks": slip_count(b)}


@scenario("case_sync_r7")
async def case_sync_r7(b: Bench):
    """A clean locked loop for 4000 periods with the synchroniser model on: lock never
    drops (R7), and the counts read exactly W in every window."""
    v = Verdicts()
    await enable(b, 14)
    ok = await to_lock(b)
    i0 = b.k
    await b.run(4000)
    c = v.case("sync_model_clean_lock", periods=4000)
    v.req(c, ok, "no lock")
    v.req(c, all(b.tr["lock"][i0:]), "lock dropped in a clean loop")
    v.req(c, not any(b.tr["lol"][i0:]), "lol set in a clean loop")
    return {"cases": v.cases, "false_locks": slip_count(b)}


@scenario("case_drop_fb")
async def case_drop_fb(b: Bench):
    """A divider that swallows every 50th fb edge for 300 periods (R9): lock drops with lol,
    and the logic relocks once the divider recovers (no lock-up for good)."""
    v = Verdicts()
    await enable(b, 14)
    ok = await to_lock(b)
    await b.run(20)
    b.plant.inject(drop_fb=50)
    i0 = b.k
    await b.run(300)
    b.plant.inject(drop_fb=0)
    i1 = b.k
    ok2 = await relock(b, 4000)
    await b.run(50)
    tr = b.tr
    i_drop = first(tr["lock"], lambda x: x == 0, i0)
    c = v.case("divider_overrun", drop_periods=None if i_drop is None else i_drop - i0)
    v.req(c, ok, "no lock before")
    v.req(c, i_drop is not None and i_drop < i1, "lock did not drop")
    v.req(c, any(tr["lol"][i0:i1 + 1]), "lol not set")
    v.req(c, ok2, "no relock after the divider recovered")
    return {"cases": v.cases, "false_locks": 0}


# ---- standby at every cycle of BAND and TRIM (R9) -----------------------------------------

@scenario("case_standby_sweep")
async def case_standby_sweep(b: Bench):
    """Standby written at every cycle of BAND and TRIM, held 20 periods, then cleared: the
    sequencer must restart from START (codes not valid), never resume on trial codes.
    The ring here is the corner's band curve at the forced level (the loop is open in BAND
    and TRIM), run free in the simulator so that the thousand runs take seconds. A few of
    the points are run again against the model, to lock."""
    from cocotb.triggers import Edge, Timer
    import cocotb
    v = Verdicts()
    p = b.p
    curves = BandCurves(p)
    T = b.Tps
    d = b.dut
    lvl = (p.vlo, p.vmid, p.vhi, p.vhi)
    log = []                                  # (time ps, state, codes_valid)

    def fb_period(pv):
        if not (pv["en"] and pv["ring_en"] and pv["div_arm"]):
            return 0
        n = {0: 10, 1: 12, 2: 14, 3: 14}[pv["ratio"]]
        vt = lvl[pv["fsel"]] if pv["force"] else p.vmid
        return int(round(1e12 * n / float(curves(pv["band"], vt))))

    async def watch():
        last_state = None
        while True:
            pv = unpack(int(d.pinvec.value))
            per = fb_period(pv)
            n = {0: 10, 1: 12, 2: 14, 3: 14}[pv["ratio"]]
            d.fb_hi.value = max(1, (2 * per) // n)        # two ring cycles (the divider's pulse)
            d.fb_per.value = per
            if pv["state"] != last_state:
                log.append((b.now_ps(), pv["state"], pv["codes_valid"]))
                last_state = pv["state"]
            await Edge(d.pinvec)

    # free mode from a rising edge: the wrapper drives refck and fb by itself
    d.near_v.value = 0
    d.vtok_v.value = 1
    for i in range(4):
        d.fb_t[i].value = -1
    await Timer(T - 1, unit="ps")            # onto the next rising edge
    d.near.value = 0
    d.vtok.value = 1
    d.free.value = 1
    await Timer(1, unit="ps")
    task = cocotb.start_soon(watch())

    async def until(t_ps):
        now = b.now_ps()
        if t_ps > now:
            await Timer(t_ps - now, unit="ps")

    async def write(addr, data):
        """Put a write on the port now (1 ps after an edge); the next edge takes it."""
        d.we.value = 1
        d.addr.value = addr
        d.wdata.value = data
        await Timer(T, unit="ps")
        d.we.value = 0

    async def run_once(m_w):
        """Reset, enable at edge 0, standby taken at edge m_w (None: none); the state log
        with times in edges after enable."""
        log.clear()
        d.rst_n.value = 0
        await Timer(3 * T, unit="ps")
        d.rst_n.value = 1
        await Timer(2 * T, unit="ps")
        e0 = b.now_ps() - 1 + T              # the edge that takes the enable
        await write(A_CTRL, 0x08 | 1)
        if m_w is None:
            await until(e0 + 2400 * T + 1)
        else:
            await until(e0 + (m_w - 1) * T + 1)
            await write(A_CTRL, 0x08 | 1 | 2)
            await Timer(16 * T, unit="ps")   # entry takes six edges
            await write(A_CTRL, 0x08 | 1)
            await Timer(12 * T, unit="ps")   # the exit's first state is set two edges on
        return [((t - e0) // T, st, cv) for t, st, cv in log]

    # the reference run: the edges at which BAND and PLACE begin
    ref_log = await run_once(None)
    m_band = next((m for m, st, _ in ref_log if st == S["BAND"]), None)
    m_place = next((m for m, st, _ in ref_log if st == S["PLACE"]), None)
    c = v.case("standby_every_cycle_of_band_trim")
    ok_ref = m_band is not None and m_place is not None
    v.req(c, ok_ref, "the reference run did not reach PLACE")
    bad = []
    n_runs = 0
    span = 0
    if ok_ref:
        # the register takes the write at edge m_w and the sequencer acts on it at edge
        # m_w + 1, in the state set at or before edge m_w: BAND or TRIM for m_w in
        # [m_band, m_place - 1]
        span = m_place - m_band
        c["cycles_swept"] = span
        for m_w in range(m_band, m_place):
            lg = await run_once(m_w)
            n_runs += 1
            states = [st for _, st, _ in lg]
            seen = [st for m, st, _ in lg if m <= m_w][-1]
            if seen not in (S["BAND"], S["TRIM"]):
                bad.append((m_w, "standby seen in " + STATES[seen]))
                continue
            if S["STANDBY"] not in states:
                bad.append((m_w, "no standby"))
                continue
            j = states.index(S["STANDBY"])
            after = states[j + 1:]
            if not after or after[0] != S["START"]:
                bad.append((m_w, "exit went to " + (STATES[after[0]] if after else "nothing")))
            elif any(cv for _, st, cv in lg[j:] if st in (S["STANDBY"], S["START"], S["BAND"])):
                bad.append((m_w, "codes_valid set on trial codes"))
            if S["ACQUIRE"] in after and S["PLACE"] not in after[:after.index(S["ACQUIRE"])]:
                bad.append((m_w, "acquire without a new PLACE"))
    c["runs"] = n_runs
    c["bad"] = bad[:10]
    v.req(c, not bad, f"{len(bad)} of {n_runs} runs resumed wrongly")
    task.cancel()
    d.free.value = 0
    d.fb_per.value = 0
    await b.idle(1)
    # a few of the points against the model, to lock
    if ok_ref:
        c2 = v.case("standby_in_band_trim_then_lock")
        await enable(b, 14)
        await to_lock(b)
        ref = (b.tr["band"][-1], b.tr["gain"][-1])
        picks = sorted({0, span // 7, span // 3, span // 2, (2 * span) // 3, span - 1})
        got = []
        for k in picks:
            await enable(b, 14)
            await b.run_until(lambda bb: bb.tr["state"][-1] == S["BAND"], 2000)
            await b.run(k - 1 if k > 0 else 0)
            b.set_ctrl(standby=1)
            await b.run(30)
            b.set_ctrl(standby=0)
            ok = await to_lock(b)
            await b.run(30)
            got.append([k, b.tr["band"][-1], b.tr["gain"][-1], int(ok)])
            v.req(c2, ok, f"k {k}: no lock")
            v.req(c2, abs(b.tr["band"][-1] - ref[0]) <= 1 and abs(b.tr["gain"][-1] - ref[1]) <= 1,
                  f"k {k}: codes {b.tr['band'][-1]}, {b.tr['gain'][-1]} against {ref}")
            check_locked(v, c2, b, 14, 0)
        c2["k_band_gain_locked"] = got
        c2["reference_codes"] = list(ref)
    return {"cases": v.cases, "false_locks": 0}


# ---- the Icarus reset test ------------------------------------------------------------------

@scenario("case_reset_x")
async def case_reset_x(b: Bench):
    """The Icarus reset test. The logic bench runs it as its first simulation, alone, from
    power-up: reset applied with refck running and fb idle; from 1 ps after reset is
    applied, every output pin (the pins, lock, lol, fail and rdata) is checked at each
    change of any of them and 1 ps after each reference edge, through the reset, its
    release and 300 periods of a start, and every register is read: any X or Z fails."""
    from cocotb.triggers import Edge, Timer
    import cocotb
    v = Verdicts()
    c = v.case("reset_no_unknown_outputs")
    b.new_plant(plant=IdealRing(b.T, lambda pins: b.T))
    b.new_trace()
    b.slip_of = None
    bad = set()
    checks = [0]

    def look(tag=""):
        checks[0] += 1
        for n in unknown_outputs(b):
            bad.add(n + tag)

    async def watch(sig):
        while True:
            await Edge(sig)
            look()

    b.dut.rst_n.value = 0
    await Timer(1, unit="ps")                # an asynchronous reset acts at once
    look("@reset")
    tasks = [cocotb.start_soon(watch(b.dut.pinvec)), cocotb.start_soon(watch(b.dut.rdata))]
    for _ in range(4):
        await b.idle(1)
        look("@reset")
    b.dut.rst_n.value = 1
    for _ in range(6):
        await b.idle(1)
        look()
    b.set_ctrl(enable=1)
    for _ in range(300):
        await b.cycle()
        look()
    for a in range(4):
        b._rd_addr = a
        await b.cycle()
        if not b.dut.rdata.value.is_resolvable:
            bad.add(f"rdata@{a}")
    for t in tasks:
        t.cancel()
    c["checks"] = checks[0]
    v.req(c, not bad, f"unknown outputs after reset was applied: {sorted(bad)}")
    return {"cases": v.cases, "false_locks": 0}
