"""The model's parameters at one corner, as the block decks measure them.

One `CornerParams` a corner, written by the model bench (`benches/pll.py model`) from its
own block decks and read by the sampled loop (`model.zloop`), the linear analysis
(`model.linear`) and the jitter estimate (`model.jitter`).  Saved as JSON; loading checks
every field, so a missing, extra or garbled value raises `ParamError` and never becomes a
default.  SI units throughout (V, A, s, Hz, F, ohm, C).
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass, field, fields, asdict
from pathlib import Path


GAIN_CODES = 64     # the pump's 6-bit gain code, 0..63 (cells/cp.sp: 0.5 uA a code)
BANDS = 32          # the ring's 5-bit band code, 0..31


class ParamError(ValueError):
    """A parameter file that is missing, incomplete or not what it says."""


@dataclass
class CornerParams:
    # -- the corner --------------------------------------------------------------------
    corner: str                 # name in signoff/elaqon.limits.toml
    vdd: float                  # V
    temp: float                 # C
    fref: float                 # reference frequency, Hz (500e6)
    # -- filter (ideal R and C of cells/lf.sp, with the corner's spreads) ---------------
    r1: float                   # ohm
    c1: float                   # F
    c2: float                   # F: the vt node's whole capacitance to vss, lf's C2 + c_vt, the
                                # node's own (switch and pump drains, wires: ~25 fF at tt),
                                # which the kick deck (model bench) and the pump deck (loop
                                # bench) measure by a known charge put into vt (c_vt in extra)
    # -- pump (cells/cp.sp, pump deck) --------------------------------------------------
    icp_up: list[float]         # up current for gain code 0..63 (A), nominal, at vt mid
    icp_dn: list[float]         # down current for gain code 0..63 (A), nominal, at vt mid
    mismatch_worst: float       # (up - dn)/mean of the worst of mc_seeds seeds, signed
    t_reset: float              # pfd reset pulse: both currents on for this long (s)
    q_pair: float               # net charge a locked cycle from gate timing, nominal pair (C),
                                # positive into the filter (raises vt)
    q_kick: float               # charge into the held node when pump_en, pfd_rst, hold release (C),
                                # positive raises vt (N1 measured a dip: negative)
    # -- oscillator (vco + bias + loads, band-curve deck) -------------------------------
    vt_grid: list[float]        # V, ascending
    f_band: list[list[float]]   # ring frequency, Hz: f_band[band][i] at vt_grid[i], 32 bands
    startup_t: list[float]      # s after en rises (bias + vco start-up deck), ascending
    startup_ratio: list[float]  # ring frequency over its settled value at those times
    tau_ring: float             # the ring's frequency follows vt with this first-order lag (s):
                                # the bias's fine path to vbn and vbp (a band run with vt
                                # stepped, ring + bias); 0: at once
    # -- bias levels (bias deck) --------------------------------------------------------
    vlo: float                  # force levels (V), fsel 00, 01, 10
    vmid: float
    vhi: float
    vtok_lo: float              # vtok trips (V)
    vtok_hi: float
    tau_force: float            # time constant of vt reaching vf with force high (s)
    # -- standby (leakage and restart decks) --------------------------------------------
    i_leak: float               # held-node current in standby, A (positive raises vt)
    t_restart: float            # ring_en rising to first fb edge, less N ring periods (s)
    e_restart: float            # first-edge error on standby exit: the first fb edge minus its
                                # reference edge (one period after the edge that restarts the
                                # ring), with vt at that band's lock point (s; positive: fb
                                # late); the model adds N/f(vt) - T for a vt elsewhere
    # -- detector and dividers ----------------------------------------------------------
    near_window: float          # |phase error| under which near rises (s)
    t_div: float                # ring edge to fb edge through div2 and div567 (s)
    t_refbuf: float             # ref_in to refck (s)
    # -- where the numbers came from ----------------------------------------------------
    source: str = ""            # the run that measured them
    extra: dict = field(default_factory=dict)   # further figures a deck printed, for logs

    def validate(self) -> "CornerParams":
        for f in fields(self):
            v = getattr(self, f.name)
            if f.name in ("corner", "source"):
                if not isinstance(v, str):
                    raise ParamError(f"{f.name}: not a string")
                continue
            if f.name == "extra":
                if not isinstance(v, dict):
                    raise ParamError("extra: not a table")
                continue
            if f.name == "f_band":
                if len(v) != BANDS or any(len(row) != len(self.vt_grid) for row in v):
                    raise ParamError(f"f_band: {BANDS} rows of len(vt_grid) values needed")
                for b, row in enumerate(v):
                    _finite_list("f_band row", row, positive=True)
                    if any(y <= x for x, y in zip(row, row[1:])):
                        raise ParamError(f"f_band[{b}]: must rise with vt (the loop's sign)")
                continue
            if isinstance(v, list):
                _finite_list(f.name, v, positive=False, nonneg=f.name != "vt_grid")
                continue
            if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
                raise ParamError(f"{f.name}: not a finite number ({v!r})")
        if len(self.icp_up) != GAIN_CODES or len(self.icp_dn) != GAIN_CODES:
            raise ParamError(f"icp_up, icp_dn: {GAIN_CODES} codes needed (the 6-bit gain), "
                             f"not {len(self.icp_up)} and {len(self.icp_dn)}")
        if sorted(self.vt_grid) != list(self.vt_grid) or len(self.vt_grid) < 2:
            raise ParamError("vt_grid: ascending, two points or more")
        if len(self.startup_t) != len(self.startup_ratio) or not self.startup_t:
            raise ParamError("startup_t and startup_ratio: equal lengths needed")
        for name in ("fref", "r1", "c1", "c2", "vdd", "t_reset", "tau_force",
                     "near_window"):
            if getattr(self, name) <= 0:
                raise ParamError(f"{name}: must be positive")
        if self.tau_ring < 0:
            raise ParamError("tau_ring: must not be negative")
        if not self.vtok_lo < self.vlo < self.vmid < self.vhi < self.vtok_hi:
            raise ParamError("levels: vtok_lo < vlo < vmid < vhi < vtok_hi needed")
        return self

    def save(self, path) -> None:
        self.validate()
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path) -> "CornerParams":
        try:
            raw = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as e:
            raise ParamError(f"{path}: {e}") from e
        if not isinstance(raw, dict):
            raise ParamError(f"{path}: not a JSON object")
        names = {f.name for f in fields(cls)}
        missing = {f.name for f in fields(cls)
                   if f.name not in raw and f.name not in ("source", "extra")}
        unknown = set(raw) - names
        if missing or unknown:
            raise ParamError(f"{path}: missing {sorted(missing)}, unknown {sorted(unknown)}")
        return cls(**raw).validate()


def synthetic(**over) -> CornerParams:
    """A made-up, self-consistent parameter set for the model's own tests and examples, NOT
    a measurement: 32 straight bands of 0.8 f per volt about vmid, 4.5 % apart, 7.0 GHz
    at band 9 near vt 0.32 V; the sized filter and pump (doc/notes/loop-sizing.md: R1
    12.6 kohm, C1 8 pF, C2 270 fF; 64 codes of 0.5 uA, cells/cp.sp); the ring's lag on vt
    250 ps (near the 247 ps that the loop bench's band run read at tt). Keyword arguments
    replace fields."""
    vt = [0.0, 0.22, 0.35, 0.48, 0.7]
    fb = [[10.8e9 * 0.9555 ** b * (1 + 0.8 * (v - 0.35)) for v in vt] for b in range(32)]
    d = dict(corner="synthetic", vdd=0.7, temp=25.0, fref=500e6,
             r1=12.6e3, c1=8e-12, c2=270e-15,
             icp_up=[0.5e-6 * g for g in range(GAIN_CODES)],
             icp_dn=[0.5e-6 * g for g in range(GAIN_CODES)],
             mismatch_worst=0.03, t_reset=30e-12, q_pair=0.0, q_kick=0.0,
             vt_grid=vt, f_band=fb, startup_t=[0.0, 10e-9, 30e-9, 60e-9],
             startup_ratio=[0.0, 0.7, 0.97, 1.0], tau_ring=250e-12,
             vlo=0.25, vmid=0.35, vhi=0.45, vtok_lo=0.22, vtok_hi=0.48, tau_force=5e-9,
             i_leak=0.0, t_restart=60e-12, e_restart=60e-12,
             near_window=25e-12, t_div=60e-12, t_refbuf=20e-12,
             source="model.params.synthetic(): made-up values for tests, not a measurement")
    d.update(over)
    return CornerParams(**d).validate()


def _finite_list(name, v, positive, nonneg=False):
    if not isinstance(v, list) or not v:
        raise ParamError(f"{name}: not a list")
    for x in v:
        if not isinstance(x, (int, float)) or isinstance(x, bool) or not math.isfinite(x):
            raise ParamError(f"{name}: not a finite number ({x!r})")
        if positive and x <= 0:
            raise ParamError(f"{name}: must be positive ({x!r})")
        if nonneg and x < 0:
            raise ParamError(f"{name}: must not be negative ({x!r})")
