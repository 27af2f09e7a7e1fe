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
    c2: float                   # F
    # -- pump (cells/cp.sp, pump deck) --------------------------------------------------
    icp_up: list[float]         # up current for gain code 0..31 (A), nominal, at vt mid
    icp_dn: list[float]         # down current for gain code 0..31 (A), nominal, at vt mid
    mismatch_worst: float       # (up - dn)/mean of the worst of mc_seeds seeds, signed
    t_reset: float              # pfd reset pulse: both currents on for this long (s)
    q_pair: float               # net charge a locked cycle from gate timing, nominal pair (C)
    q_kick: float               # charge into the held node when pump_en, pfd_rst, hold release (C)
    # -- oscillator (vco + bias + loads, band-curve deck) -------------------------------
    vt_grid: list[float]        # V, ascending
    f_band: list[list[float]]   # ring frequency, Hz: f_band[band][i] at vt_grid[i], 32 bands
    startup_t: list[float]      # s after en rises (bias + vco start-up deck), ascending
    startup_ratio: list[float]  # ring frequency over its settled value at those times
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
    e_restart: float            # first-edge error on standby exit against its reference edge (s)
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
                if len(v) != 32 or any(len(row) != len(self.vt_grid) for row in v):
                    raise ParamError("f_band: 32 rows of len(vt_grid) values needed")
                for row in v:
                    _finite_list("f_band row", row, positive=True)
                continue
            if isinstance(v, list):
                _finite_list(f.name, v, positive=False, nonneg=f.name != "vt_grid")
                continue
            if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
                raise ParamError(f"{f.name}: not a finite number ({v!r})")
        if len(self.icp_up) != 32 or len(self.icp_dn) != 32:
            raise ParamError("icp_up, icp_dn: 32 codes needed")
        if sorted(self.vt_grid) != list(self.vt_grid) or len(self.vt_grid) < 2:
            raise ParamError("vt_grid: ascending, two points or more")
        if len(self.startup_t) != len(self.startup_ratio) or not self.startup_t:
            raise ParamError("startup_t and startup_ratio: equal lengths needed")
        for name in ("fref", "r1", "c1", "c2", "vdd", "t_reset", "tau_force",
                     "near_window"):
            if getattr(self, name) <= 0:
                raise ParamError(f"{name}: must be positive")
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
