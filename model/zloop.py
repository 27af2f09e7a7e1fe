"""Elaqon's sampled loop: the plant that the logic runs against, one reference period a step.

Contract B of the project (doc/model.md): `Plant(p).step(pins)` advances one reference
period T = 1/fref with the logic's pins held, and returns the fb edges of that period, the
pfd's `near`, `vtok`, vt, the period's phase error and the ring's frequency. Inside a
period the plant runs from event to event (reference edge, the pins' change T_PIN after it,
fb edges, the pfd's reset, the falling reference edge) and between events it is exact:

  filter   the pump's current i into the vt node of R1-C1-C2 (C2 at vt, R1 in series with C1):
               Q = C1 vc1 + C2 vt       grows as i t
               d = vt - vc1             relaxes with tau2 = R1 C1 C2/(C1 + C2):
               d(t) = i tau2/C2 + (d0 - i tau2/C2) exp(-t/tau2)
               vt = (Q + C1 d)/(C1 + C2)
           a charge q into the vt node (release kick, the pair's gate charge) lands on C2;
           force (the switch across R1 closed): vt and vc1 -> vf with tau_force;
           hold: no pump, the held node takes i_leak.
  ring     f(t) = f_band(band, vr(t)) x r(t - t_en) x (1 + freq_offset): the corner's band
           curves (monotone cubic through vt_grid, straight beyond it) and the start-up
           ratio after en (bias + vco start-up deck, N3: the ring's frequency over its
           frequency at the bias's settled operating point, not over its last sample;
           1 after the last sample), at vr, the level the ring
           follows: vt through the bias's fine path, a first-order lag
               tau_ring dvr/dt = vt - vr,
           solved exactly over each piece, where vt(t) = A + B t + C exp(-t/tx) (filter:
           tx = tau2; force: tx = tau_force):
               vr(t) = A (1 - e) + B (t - tau_ring (1 - e))
                       + C tx/(tx - tau_ring) (exp(-t/tx) - e) + vr0 e,  e = exp(-t/tau_ring);
           its phase (in ring cycles) is the integral of f, by 3-point Gauss-Legendre on
           pieces of at most T/4.
  divider  preset while div_arm is low; released on the first ring edge after div_arm
           rises (or at the ring's start, if it is stopped); an fb edge t_div after the
           ring's phase has gone N cycles on from release or from the last edge. A ring
           started with the divider armed gives its first fb edge N/f + t_restart after
           ring_en rises (cold) or N/f + e_restart after its reference edge (standby exit,
           the ring having run since en rose: the restart deck's first-edge error).
           fb is a pulse one div2 period wide (cells/div567.sp: out high in one state of
           the twisted ring, clocked by div2): it falls t_div after the ring's phase has
           gone FB_HIGH = 2 cycles on from the crossing that raised it; a preset (div_arm
           low) while fb is high brings it low at once.
  pfd      two flops: the reference edge sets up, the fb edge sets dn; both set, they clear
           t_reset later, both currents on meanwhile; pfd_rst clears and holds them. The
           comparison is the pair that clears, phase_err = t_dn - t_up; near = |phase_err| <
           near_window. The pump: up and down currents of the gain code (the worst seed's
           mismatch, or the nominal pair) and the nominal pair's gate charge q_pair at each
           clear; no current while pump_en is low, hold is high or en is low.

Pins change T_PIN after the reference edge (the logic's clock-to-output), so the reference
edge at the start of a period still sees the previous period's pins.

Also `run_loop()`: the loop alone from the whole transistor deck's start (N1), for the loop
bench's cycle-by-cycle comparison.
"""
from __future__ import annotations

import copy
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator

from model.params import CornerParams, ParamError

RATIO_N = {0: 10, 1: 12, 2: 14, 3: 14}      # ratio pins -> N
N_RATIO = {10: 0, 12: 1, 14: 2}
GL_X = np.array([-math.sqrt(0.6), 0.0, math.sqrt(0.6)])     # Gauss-Legendre, 3 points
GL_W = np.array([5.0, 8.0, 5.0]) / 9.0


@dataclass
class Pins:            # the logic's outputs, held through one reference period
    en: int = 0        # bias enable (CTRL enable)
    band: int = 0      # 0..31, code 0 the fastest band
    gain: int = 32     # 0..63 pump gain code (0.5 uA a code; 32: 16 uA)
    ratio: int = 2     # 0: N 10, 1: N 12, 2 (and 3): N 14
    div_arm: int = 0
    ring_en: int = 0
    cal: int = 1       # the bias's coarse-filter short: its opening is in startup_ratio,
                       # which the start-up deck records with cal as the logic drives it
    pump_en: int = 0
    pfd_rst: int = 1
    hold: int = 0
    force: int = 0
    fsel: int = 1      # 0 vlo, 1 vmid, 2 (and 3) vhi
    out_en: int = 0


@dataclass
class CycleOut:
    fb_edges: list     # fb rising edges after this period's refck rising edge (s), in [0, T)
    near: int          # near as the pfd latched it at this period's comparison
    vtok: int          # vtok during this period (sampled at the falling refck edge)
    vt: float          # control voltage at the end of the period (V)
    phase_err: float | None   # fb edge minus reference edge at this comparison (s)
    f_ring: float      # ring frequency at the end of the period (Hz), 0 when stopped
    fb_falls: list = field(default_factory=list)   # fb falling edges, as fb_edges


class BandCurves:
    """f(band, vt): a monotone cubic (PCHIP) through each band's measured points, straight
    with the end slopes beyond them; tabulated at 0.25 mV for speed."""
    DV = 0.25e-3

    def __init__(self, p: CornerParams):
        g = np.asarray(p.vt_grid, float)
        lo = min(-0.1, g[0] - 0.1)
        hi = max(p.vdd + 0.1, g[-1] + 0.1)
        self.v = np.arange(lo, hi + self.DV, self.DV)
        self.f = np.empty((32, len(self.v)))
        self.slope = np.empty((32, len(self.v)))
        for b in range(32):
            row = np.asarray(p.f_band[b], float)
            if np.any(np.diff(row) <= 0):
                raise ParamError(f"f_band[{b}]: not rising with vt; the loop's sign needs it")
            c = PchipInterpolator(g, row, extrapolate=False)
            dc = c.derivative()
            inside = (self.v >= g[0]) & (self.v <= g[-1])
            f = np.empty_like(self.v)
            s = np.empty_like(self.v)
            f[inside] = c(self.v[inside])
            s[inside] = dc(self.v[inside])
            s0, s1 = float(dc(g[0])), float(dc(g[-1]))
            below, above = self.v < g[0], self.v > g[-1]
            f[below] = row[0] + s0 * (self.v[below] - g[0])
            f[above] = row[-1] + s1 * (self.v[above] - g[-1])
            s[below], s[above] = s0, s1
            self.f[b] = np.maximum(f, 0.02 * row[0])      # a ring never runs backwards
            self.slope[b] = s

    def __call__(self, band: int, vt):
        return np.interp(vt, self.v, self.f[band])

    def kv(self, band: int, vt: float) -> float:
        """Local slope df/dvt at vt (Hz/V)."""
        return float(np.interp(vt, self.v, self.slope[band]))

    def vt_for(self, band: int, f: float) -> float:
        """The vt at which the band runs at f (its inverse)."""
        return float(np.interp(f, self.f[band], self.v))


class Plant:
    T_PIN = 50e-12      # the logic's pins change this long after the reference edge
    FB_HIGH = 2         # ring cycles fb stays high: one div2 period (cells/div567.sp)

    def __init__(self, p: CornerParams, mismatch: str = "worst", seed: int = 1):
        if mismatch not in ("worst", "nominal"):
            raise ValueError("mismatch: 'worst' or 'nominal'")
        self.p = p.validate()
        self.T = 1.0 / p.fref
        self.mismatch = mismatch
        self.seed = seed            # the plant has no random element; kept for the harness
        self.curves = BandCurves(p)
        self.c_sum = p.c1 + p.c2
        self.tau2 = p.r1 * p.c1 * p.c2 / self.c_sum
        self.q_kick = p.q_kick
        self.fscale = 1.0           # run_loop: the band curve scaled to a measured point
        self._st = np.asarray(p.startup_t, float)
        self._sr = np.asarray(p.startup_ratio, float)
        if self._sr[-1] <= 0:
            raise ParamError("startup_ratio: its last point must be a running ring (> 0)")
        # over the settled operating point's frequency as the deck reads it (P3): not
        # renormalised to the last sample, so a slow tail stays in; settled after it
        if self._st[0] > 0:         # from zero at en, as the bias starts from cut-off
            self._st = np.r_[0.0, self._st]
            self._sr = np.r_[0.0, self._sr]
        self.faults = {"stall_pump": False, "freq_offset": 0.0, "vtok": None, "drop_fb": 0}
        # state: everything off
        self._t = 0.0
        self.pins = Pins()
        self.vt = 0.0
        self.vc1 = 0.0
        self.vr = 0.0               # the level the ring follows (vt through tau_ring)
        self.t_en = None            # time en rose (bias start), None while en is low
        self.ring_on = False
        self.ran_since_en = False   # the ring has run since en rose (an exit, not a cold start)
        self.phi = 0.0              # ring phase, cycles
        self.div_armed = False
        self.div_base = None        # ring phase of release or of the last fb crossing
        self.fb_pending = []        # fb edge times, crossings + t_div
        self.fall_pending = []      # fb falling edge times
        self.fall_phase = None      # ring phase at which fb falls (None: fb low)
        self.fb_count = 0           # fb edges leaving the divider (drop_fb counts them)
        self.up = self.dn = False
        self.t_up = self.t_dn = None
        self.t_clear = None         # the pfd's reset completes at this time
        self._cmp = None            # this period's comparison
        self._vt_mid = 0.0

    # ---- the contract -------------------------------------------------------------------
    @property
    def t(self) -> float:
        return self._t

    def inject(self, **faults) -> None:
        for k, v in faults.items():
            if k not in self.faults:
                raise ValueError(f"inject: unknown fault {k!r}")
            if k == "vtok" and v not in (None, 0, 1):
                raise ValueError("inject: vtok is 0, 1 or None")
            if k == "drop_fb" and (int(v) != v or v < 0 or v == 1):
                raise ValueError("inject: drop_fb is 0 (off) or k >= 2")
            self.faults[k] = v

    def step(self, pins: Pins, ref: bool = True, late: dict | None = None) -> CycleOut:
        """One reference period with `pins` from T_PIN after its rising edge; `late`, if
        given, names pins (pump_en, pfd_rst, hold) that the logic launches from the
        falling reference edge, with the values they take T_PIN after it."""
        t0 = self._t
        t1 = t0 + self.T
        self._cmp = None
        self._edges = []
        self._falls = []
        if ref:
            self._ref_edge(t0)
        self._run(t0, t0 + self.T_PIN)
        self._apply(pins, t0 + self.T_PIN)
        self._run(t0 + self.T_PIN, t0 + 0.5 * self.T)
        self._vt_mid = self.vt
        if late:
            tl = t0 + 0.5 * self.T + self.T_PIN
            self._run(t0 + 0.5 * self.T, tl)
            if any(getattr(self.pins, k) != v for k, v in late.items()):
                new = copy.copy(self.pins)
                for k, v in late.items():
                    setattr(new, k, int(v))
                self._apply(new, tl)
            self._run(tl, t1)
        else:
            self._run(t0 + 0.5 * self.T, t1)
        self._t = t1
        cmp = self._cmp
        p = self.p
        if self.faults["vtok"] is not None:
            vtok = int(self.faults["vtok"])
        else:
            vtok = int(bool(self.pins.en) and p.vtok_lo < self._vt_mid < p.vtok_hi)
        return CycleOut(
            fb_edges=[te - t0 for te in self._edges],
            fb_falls=[te - t0 for te in self._falls],
            near=int(cmp is not None and abs(cmp) < p.near_window),
            vtok=vtok,
            vt=self.vt,
            phase_err=cmp,
            f_ring=self._f_now(t1) if self.ring_on else 0.0,
        )

    # ---- pins ---------------------------------------------------------------------------
    def _apply(self, new: Pins, t: float) -> None:
        old, p = self.pins, self.p
        new = copy.copy(new)
        for name, top in (("band", 31), ("gain", 63)):
            if not 0 <= getattr(new, name) <= top:
                raise ValueError(f"pins.{name}: 0..{top}")
        if new.en and not old.en:
            self.t_en = t
            self.ran_since_en = False
        if not new.en:
            self.t_en = None
        if new.pfd_rst:
            self._pfd_clear()
        if old.hold and not new.hold and new.pump_en and new.en and not self.faults["stall_pump"]:
            self._charge(self.q_kick)               # the release kick lands on the vt node
        # divider arming: preset while low; released at the next ring edge
        fresh_release = False
        if new.div_arm and not old.div_arm:
            self.div_armed = True
            self.div_base = math.ceil(self.phi) if self.ring_on else None
            fresh_release = not self.ring_on
        elif not new.div_arm:
            if old.div_arm and self.fall_phase is not None:
                # preset while fb is high (or its rise is on its way): fb falls now
                after = max([t] + self.fb_pending)
                self.fall_pending.append(after + 1e-15)
                self.fall_pending.sort()
            self.fall_phase = None
            self.div_armed = False
            self.div_base = None
        run = bool(new.en and new.ring_en)
        if run and not self.ring_on:
            self._ring_start(t, new, exit_=self.ran_since_en,
                             fresh=fresh_release or self.div_base is None)
        elif not run and self.ring_on:
            self.ring_on = False
        self.pins = new

    def _ring_start(self, t: float, pins: Pins, exit_: bool, fresh: bool) -> None:
        """The ring restarts at a known phase: with the divider armed, its first fb edge
        comes N/f + t_restart after ring_en (cold), or N/f + e_restart after the reference
        edge (standby exit)."""
        p = self.p
        self.ring_on = True
        self.ran_since_en = True
        f0 = self.fscale * float(self.curves(pins.band, self.vr)) * (1 + self.faults["freq_offset"])
        # time from now to the first fb edge, less N/f, less t_div (the edge follows the
        # crossing by t_div): exit counts from the reference edge, T_PIN before now
        lat = (p.e_restart - self.T_PIN if exit_ else p.t_restart) - p.t_div
        if self.div_armed and fresh:
            self.div_base = 0.0
            self.fall_phase = None
            self.phi = -lat * f0
        else:
            self.phi -= lat * f0
            if self.div_armed and self.div_base is None:
                self.div_base = math.ceil(self.phi)

    # ---- pfd ----------------------------------------------------------------------------
    def _pfd_clear(self) -> None:
        self.up = self.dn = False
        self.t_up = self.t_dn = None
        self.t_clear = None

    def _both(self, t: float) -> None:
        self.t_clear = t + self.p.t_reset
        if self._cmp is None:
            self._cmp = self.t_dn - self.t_up

    def _ref_edge(self, t: float) -> None:
        if self.pins.pfd_rst or self.up:
            return
        self.up, self.t_up = True, t
        if self.dn:
            self._both(t)

    def _fb_edge(self, t: float) -> None:
        self.fb_count += 1
        k = self.faults["drop_fb"]
        if k and self.fb_count % k == 0:
            return                                  # swallowed by the divider (an overrun)
        self._edges.append(t)
        if self.pins.pfd_rst or self.dn:
            return
        self.dn, self.t_dn = True, t
        if self.up:
            self._both(t)

    def _currents(self):
        """(up, down) pump currents of the present gain code (A)."""
        p, g = self.p, self.pins.gain
        if self.mismatch == "nominal":
            return p.icp_up[g], p.icp_dn[g]
        mean = 0.5 * (p.icp_up[g] + p.icp_dn[g])
        m = p.mismatch_worst
        return mean * (1 + 0.5 * m), mean * (1 - 0.5 * m)

    def _pump_connected(self) -> bool:
        pn = self.pins
        return bool(pn.en and pn.pump_en and not pn.hold and not pn.force
                    and not self.faults["stall_pump"])

    def _current(self) -> float:
        """The current into the vt node in the present state (A)."""
        if self.pins.hold:
            return self.p.i_leak
        if not self._pump_connected():
            return 0.0
        iu, idn = self._currents()
        return iu * self.up - idn * self.dn

    def _force_level(self):
        pn, p = self.pins, self.p
        if not pn.force:
            return None
        if not pn.en:
            return 0.0                              # the ladder is off
        return (p.vlo, p.vmid, p.vhi, p.vhi)[pn.fsel & 3]

    # ---- filter -------------------------------------------------------------------------
    def _charge(self, q: float) -> None:
        """A charge q into the vt node lands on C2: vt steps, vr follows it with its lag."""
        self.vt += q / self.p.c2
        if self.p.tau_ring == 0:
            self.vr = self.vt

    def _filter_at(self, s, i, vf):
        """(vt, vc1, vr) after s seconds from the present state, with current i or forced
        to vf.  vt(s) = A + B s + C exp(-s/tx) in either case, and vr is its lag."""
        p = self.p
        s = np.asarray(s)
        if vf is not None:
            k = np.exp(-s / p.tau_force)
            vt = vf + (self.vt - vf) * k
            return vt, vf + (self.vc1 - vf) * k, self._lag(s, vf, 0.0, self.vt - vf,
                                                            p.tau_force, vt)
        q0 = p.c1 * self.vc1 + p.c2 * self.vt
        dinf = i * self.tau2 / p.c2
        d = dinf + (self.vt - self.vc1 - dinf) * np.exp(-s / self.tau2)
        vt = (q0 + i * s + p.c1 * d) / self.c_sum
        a = (q0 + p.c1 * dinf) / self.c_sum
        c = p.c1 * (self.vt - self.vc1 - dinf) / self.c_sum
        return vt, vt - d, self._lag(s, a, i / self.c_sum, c, self.tau2, vt)

    def _lag(self, s, a, b, c, tx, vt):
        """vr(s) from tau_ring dvr/dt = vt - vr, vr(0) = self.vr, for vt(s) = a + b s +
        c exp(-s/tx): exact (tau_ring = 0: vr is vt)."""
        tr = self.p.tau_ring
        if tr == 0:
            return vt
        e = np.exp(-s / tr)
        if abs(tx - tr) > 1e-9 * tr:
            ce = c * tx / (tx - tr) * (np.exp(-s / tx) - e)
        else:                                       # tx = tau_ring: the limit
            ce = c * s / tr * e
        return a * (1 - e) + b * (s - tr * (1 - e)) + ce + self.vr * e

    # ---- ring ---------------------------------------------------------------------------
    def _ratio(self, t):
        if self.t_en is None:
            return 0.0
        if np.min(t) - self.t_en >= self._st[-1]:
            return 1.0                              # settled
        return np.interp(np.asarray(t) - self.t_en, self._st, self._sr)

    def _f(self, t, vt):
        return (self.fscale * self.curves(self.pins.band, vt) * self._ratio(t)
                * (1 + self.faults["freq_offset"]))

    def _f_now(self, t) -> float:
        return float(self._f(t, self.vr))

    def _phase_gain(self, tc, s, i, vf):
        """Ring cycles gained over [tc, tc + s] from the present state."""
        if s <= 0:
            return 0.0
        n = max(1, int(math.ceil(s / (self.T / 4))))
        h = s / n
        mid = (np.arange(n) + 0.5) * h
        x = (mid[:, None] + 0.5 * h * GL_X[None, :]).ravel()
        _, _, vr = self._filter_at(x, i, vf)
        f = self._f(tc + x, vr)
        return float(0.5 * h * np.sum(f.reshape(n, 3) * GL_W[None, :]))

    # ---- the event loop -----------------------------------------------------------------
    def _advance(self, s, i, vf, gain=None) -> None:
        if s <= 0:
            return
        if self.ring_on:
            self.phi += self._phase_gain(self._tc, s, i, vf) if gain is None else gain
        vt, vc1, vr = self._filter_at(s, i, vf)
        self.vt, self.vc1, self.vr = float(vt), float(vc1), float(vr)
        self._tc += s

    def _run(self, ta: float, tb: float) -> None:
        """Advance from ta to tb, event by event."""
        self._tc = ta
        while self._tc < tb:
            i, vf = self._current(), self._force_level()
            te = tb
            if self.t_clear is not None:
                te = min(te, self.t_clear)
            if self.fb_pending:
                te = min(te, self.fb_pending[0])
            if self.fall_pending:
                te = min(te, self.fall_pending[0])
            te = max(te, self._tc)
            s = te - self._tc
            # a divider crossing before te? (fb's fall comes before the next rise)
            gain = None
            if self.ring_on and self.div_armed and self.div_base is not None and s > 0:
                falls = self.fall_phase is not None
                target = self.fall_phase if falls else self.div_base + RATIO_N[self.pins.ratio & 3]
                gain = self._phase_gain(self._tc, s, i, vf)
                if self.phi + gain >= target:
                    sx = self._crossing(target, s, gain, i, vf)
                    self._advance(sx, i, vf)
                    self.phi = target               # exact, against rounding
                    if falls:
                        self.fall_phase = None
                        self.fall_pending.append(self._tc + self.p.t_div)
                        self.fall_pending.sort()
                    else:
                        self.div_base = target
                        self.fall_phase = target + self.FB_HIGH
                        self.fb_pending.append(self._tc + self.p.t_div)
                        self.fb_pending.sort()
                    continue
            self._advance(s, i, vf, gain)
            self._tc = te
            if te >= tb:
                break                               # events at tb belong to the next run
            # events at te
            if self.t_clear is not None and self.t_clear <= te:
                self._clear_event()
            while self.fb_pending and self.fb_pending[0] <= te:
                self._fb_edge(self.fb_pending.pop(0))
            while self.fall_pending and self.fall_pending[0] <= te:
                self._falls.append(self.fall_pending.pop(0))

    def _crossing(self, target, s, gain, i, vf) -> float:
        """Time into the segment at which the ring phase reaches target: Newton on the
        phase integral, kept inside a bracket that bisection narrows when a step leaves it."""
        need = target - self.phi
        lo, hi = 0.0, s
        x = s * need / gain
        for _ in range(40):
            g = self._phase_gain(self._tc, x, i, vf) - need
            if g > 0:
                hi = x
            else:
                lo = x
            _, _, vr = self._filter_at(x, i, vf)
            f = float(self._f(self._tc + x, vr))
            nx = x - g / f if f > 0 else -1.0
            if not lo <= nx <= hi:
                nx = 0.5 * (lo + hi)
            if abs(nx - x) < 1e-17 or hi - lo < 1e-17:
                return nx
            x = nx
        return x

    def _clear_event(self) -> None:
        """The pfd's reset completes: both flops clear; the pair's gate charge lands."""
        if self._pump_connected():
            self._charge(self.p.q_pair)
        self.up = self.dn = False
        self.t_up = self.t_dn = None
        self.t_clear = None


# ---- the loop alone, from the transistor deck's start (N1) --------------------------------

def run_loop(p: CornerParams, code: int, band: int, n: int, vt0: float, phase0: float,
             cycles: int, mismatch: str = "nominal", kick: bool = True, f0: float | None = None):
    """The loop alone from the whole transistor deck's start: vt (and C1) preset at vt0, the
    ring in `band` running (f0: the ring's frequency measured at vt0; the band curve is
    scaled to pass through it), the pump at `code`, the divider at N = n, and pfd_rst,
    pump_en and hold released together one period before the first comparison (with the
    release kick q_kick when kick). The first fb edge lands phase0 (s) after the first
    comparison's reference edge (t = 0).

    Returns a dict of arrays over `cycles` comparisons: t (reference edge, s), phase_err
    (fb minus reference, s; NaN where there was none), vt (V, end of each period) and
    f_ring (Hz)."""
    if n not in N_RATIO:
        raise ValueError("n: 10, 12 or 14")
    held = Pins(en=1, band=band, gain=code, ratio=N_RATIO[n], div_arm=1, ring_en=1,
                cal=0, pump_en=0, pfd_rst=1, hold=1)
    run = copy.copy(held)
    run.pump_en, run.pfd_rst, run.hold = 1, 0, 0
    base = Plant(p, mismatch=mismatch)
    base.q_kick = p.q_kick if kick else 0.0
    if f0 is not None:
        base.fscale = f0 / float(base.curves(band, vt0))
    T = base.T
    # the state before the release: settled filter, bias long on, ring running
    base._t = -T
    base.pins = held
    base.vt = base.vc1 = base.vr = vt0
    base.t_en = -1.0
    base.ring_on = base.ran_since_en = True
    base.div_armed = True
    fr = base.fscale * float(base.curves(band, vt0))
    want = phase0 - p.t_div                         # the crossing before the first fb edge

    def fresh():                                     # a copy that shares the read-only tables
        return copy.deepcopy(base, {id(base.p): base.p, id(base.curves): base.curves})

    def first_edge(phi0):
        pl = fresh()
        pl.phi, pl.div_base = phi0, 0.0
        edges = []
        for k in range(2 + int(abs(phase0) // T)):
            out = pl.step(run)
            edges += [pl.t - T + e for e in out.fb_edges]
            if edges:
                return edges[0] - p.t_div, pl
        raise RuntimeError("run_loop: no fb edge in the first periods")

    phi0 = n - fr * (T + want)
    for _ in range(6):                               # place the first edge (secant on phase)
        got, _pl = first_edge(phi0)
        err = got - want
        if abs(err) < 1e-16:
            break
        phi0 += err * fr
    pl = fresh()
    pl.phi, pl.div_base = phi0, 0.0
    pl.step(run)                                    # the release period
    t, pe, vt, fr_ = [], [], [], []
    for _ in range(cycles):
        t.append(pl.t)
        out = pl.step(run)
        pe.append(np.nan if out.phase_err is None else out.phase_err)
        vt.append(out.vt)
        fr_.append(out.f_ring)
    return {"t": np.array(t), "phase_err": np.array(pe), "vt": np.array(vt),
            "f_ring": np.array(fr_)}
