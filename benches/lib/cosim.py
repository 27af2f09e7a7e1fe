"""cosim: cocotb on Icarus runs Elaqon's control logic against the sampled loop model.

The logic is rtl/ (top `elaqon_ctrl`); the plant is `model.zloop.Plant` at one corner's
parameters (contract B). One simulation runs a list of named scenarios, each from a reset
and a fresh plant, and writes what each one measured to results.json (contract C):

    from cosim import run_scenarios
    res = run_scenarios(params_json, ["cold_start_n14", "relock_n14"], workdir, seed=1)

One reference period k of the plant (T = 1/fref) is simulated in picoseconds as:
    0       refck rises (not while the reference is stopped);
    1 ps    the logic's pins are read and handed to Plant.step() for this period (the
            plant holds them from T_PIN after the edge); pump_en, pfd_rst and hold, which
            the logic launches from the falling refck edge, are handed over as well with
            the values their flops will take there (the plant applies them T_PIN after the
            falling edge); a queued register write is put on the port, for the next rising
            edge;
    T/4     near and vtok of this period's comparison are set (the logic captures them on
            the falling edge, R7);
    T/2     refck falls;
    e       fb rises at each of the plant's fb edges of the period and falls at each of its
            falling edges (the divider's pulse, two ring cycles wide: model.zloop).
Synchroniser model (R7): an fb edge, rising or falling, within +-20 ps of a falling refck
edge, where the logic captures its fb counts and refmon's view of refck changes, is moved
to 21 ps before or after that edge at random (seeded), so the capture returns the old or
the new count.
The plant's own timing is not moved.

Scenarios are registered by name with @scenario; a cases file (the logic bench's
tests/logic/cases.py) adds its own. A scenario returns a dict; one that raises makes
run_scenarios raise (a build or simulation failure is never a result).
"""
from __future__ import annotations

import importlib.util
import json
import math
import os
import random
import sys
import traceback
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIB = Path(__file__).resolve().parent
for _p in (str(ROOT), str(LIB)):
    if _p not in sys.path:
        sys.path.insert(0, _p)

from model.params import CornerParams  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
TB = ROOT / "tests" / "logic" / "cosim_tb.sv"     # the harness's testbench around the logic
TOP = "cosim_tb"
N_OF_RATIO = {0: 10, 1: 12, 2: 14, 3: 14}
RATIO_OF_N = {10: 0, 12: 1, 14: 2}
A_CTRL, A_BAND, A_STATUS, A_CODES = 0, 1, 2, 3
STATES = ["OFF", "START", "BAND", "TRIM", "PLACE", "ACQUIRE", "LOCKED", "STANDBY"]
S = {n: i for i, n in enumerate(STATES)}
PIN_NAMES = ("en", "band", "gain", "ratio", "div_arm", "ring_en", "cal", "pump_en",
             "pfd_rst", "hold", "force", "fsel", "out_en")
# fields of cosim_tb's pinvec: name -> (lsb, width)
PINVEC = {"en": (0, 1), "band": (1, 5), "gain": (6, 6), "ratio": (12, 2), "div_arm": (14, 1),
          "ring_en": (15, 1), "pump_en": (16, 1), "pfd_rst": (17, 1), "hold": (18, 1),
          "force": (19, 1), "fsel": (20, 2), "out_en": (22, 1), "lock": (23, 1),
          "lol": (24, 1), "fail": (25, 1), "state": (26, 3), "codes_valid": (29, 1),
          "lost": (30, 1), "cal": (31, 1)}
SYNC_WINDOW_PS = 20        # R7: edges this close to a capture edge resolve at random


def unpack(v: int) -> dict:
    return {k: (v >> lsb) & ((1 << w) - 1) for k, (lsb, w) in PINVEC.items()}


class CosimError(RuntimeError):
    """The logic could not be built or simulated, or a scenario crashed."""


SCENARIOS: dict = {}


def scenario(name):
    """Register an async function (bench) -> dict under `name`."""
    def deco(fn):
        SCENARIOS[name] = fn
        return fn
    return deco


# ---- host side ------------------------------------------------------------------------

def build(workdir: Path):
    """Compile rtl/ with Icarus into workdir/sim_build and return the runner; raises
    CosimError on failure."""
    from cocotb_tools.runner import get_runner
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if not RTL:
        raise CosimError(f"no SystemVerilog in {ROOT / 'rtl'}")
    runner = get_runner("icarus")
    try:
        runner.build(sources=RTL + [TB], hdl_toplevel=TOP, build_dir=workdir / "sim_build",
                     timescale=("1ps", "1ps"), always=True, log_file=workdir / "build.log")
    except Exception as e:                     # noqa: BLE001 - any build failure is fatal
        raise CosimError(f"Icarus build failed ({e}); see {workdir / 'build.log'}") from e
    return runner


def run_scenarios(params_json, scenarios, workdir, seed: int = 1, cases=None) -> dict:
    """Run `scenarios` (names) against the plant of `params_json` in one Icarus simulation
    in `workdir`; return {name: result dict}. `cases` names a Python file whose @scenario
    functions are added. Raises CosimError on any build or simulation failure."""
    workdir = Path(workdir).resolve()
    params_json = Path(params_json).resolve()
    CornerParams.load(params_json)             # a bad parameter file fails here, loudly
    runner = build(workdir)
    out = workdir / "results.json"
    if out.exists():
        out.unlink()
    env = {"ELAQON_COSIM_PARAMS": str(params_json),
           "ELAQON_COSIM_SCENARIOS": json.dumps(list(scenarios)),
           "ELAQON_COSIM_OUT": str(out),
           "ELAQON_COSIM_SEED": str(int(seed)),
           # cocotb rewrites the asserts of every module imported in the simulator unless
           # told otherwise: that recompiles numpy and scipy on every run (~10 s)
           "COCOTB_REWRITE_ASSERTION_FILES": ""}
    if cases:
        env["ELAQON_COSIM_CASES"] = str(Path(cases).resolve())
    try:
        runner.test(test_module="cosim", hdl_toplevel=TOP, build_dir=workdir / "sim_build",
                    test_dir=workdir, extra_env=env, seed=int(seed),
                    timescale=("1ps", "1ps"), log_file=workdir / "sim.log")
    except Exception as e:                     # noqa: BLE001
        raise CosimError(f"simulation failed ({e}); see {workdir / 'sim.log'}") from e
    if not out.exists():
        raise CosimError(f"the simulation wrote no results; see {workdir / 'sim.log'}")
    res = json.loads(out.read_text())
    bad = {k: v["error"] for k, v in res.items() if isinstance(v, dict) and "error" in v}
    if bad:
        raise CosimError("scenarios crashed: " + "; ".join(f"{k}: {v}" for k, v in bad.items()))
    missing = [s for s in scenarios if s not in res]
    if missing:
        raise CosimError(f"no result for {missing}; see {workdir / 'sim.log'}")
    return res


# ---- simulator side -------------------------------------------------------------------

class Bench:
    """The logic and a plant, one reference period a call to cycle().

    Between calls the simulator stands 1 ps after a period's rising reference edge (or
    where it would be): the logic has taken that edge, and its pins are what the plant
    holds through the period."""

    def __init__(self, dut, params: CornerParams, seed: int):
        from cocotb.triggers import Timer
        self._Timer = Timer
        self.dut = dut
        self.ctl = dut.u_ctrl
        self.p = params
        self.seed = seed
        self.rng = random.Random(seed)
        self.T = 1.0 / params.fref
        self.Tps = int(round(self.T * 1e12))
        self.sync_model = True
        self.sync_moved = 0                  # fb edges the synchroniser model moved
        self.plant = None
        self.ctrl = 0x08                     # CTRL as last written (reset value)
        self._wq = []                        # register writes waiting for an edge
        self._rd_addr = None
        self._rd_val = None
        self.ref = True                      # this period has its reference edge
        self._stop_left = 0                  # periods still to run without a reference
        self._last_w = {}                    # last value written to each tb field
        self.slip_of = None                  # callable(out, pins) -> the clock slips
        self.trim_band = None
        self.new_trace()

    # -- plant and trace --
    def new_plant(self, mismatch: str = "worst", plant=None):
        from model.zloop import Plant
        self.plant = plant if plant is not None else Plant(self.p, mismatch=mismatch,
                                                            seed=self.seed)
        self.t_base = self.plant.t
        return self.plant

    def new_trace(self):
        self.tr = {k: [] for k in ("t", "phase_err", "vt", "f_ring", "near", "vtok", "ref",
                                    "fb", "slip", "lock", "lol", "fail", "state",
                                    "codes_valid", "lost") + PIN_NAMES}
        self.k = 0

    def hier(self, path: str) -> int:
        h = self.ctl
        for part in path.split("."):
            h = getattr(h, part)
        return int(h.value)

    def now_ps(self) -> int:
        from cocotb.utils import get_sim_time
        return int(get_sim_time(unit="ps"))

    def now_pins(self) -> dict:
        return unpack(int(self.dut.pinvec.value))

    def late_pins(self) -> dict:
        """pump_en, pfd_rst and hold as the falling refck edge of this period will launch
        them (their flops' inputs now, through refmon's gate)."""
        v = int(self.dut.pinvec_n.value)
        pump, rst, hold, held = v & 1, (v >> 1) & 1, (v >> 2) & 1, (v >> 3) & 1
        return {"pump_en": pump & (1 - held), "pfd_rst": rst | held, "hold": hold | held}

    @property
    def state(self) -> int:
        return self.tr["state"][-1] if self.k else self.now_pins()["state"]

    def _w(self, name, val, idx=None):
        key = (name, idx)
        if self._last_w.get(key) == val:
            return
        self._last_w[key] = val
        h = getattr(self.dut, name)
        if idx is not None:
            h = h[idx]
        h.value = val

    # -- register port --
    def write(self, addr: int, data: int):
        self._wq.append((addr & 3, data & 0xFF))

    def set_ctrl(self, **kw):
        """Write CTRL with some fields changed: enable, standby, ratio, sel."""
        c = self.ctrl
        fields = {"enable": (0, 1), "standby": (1, 1), "ratio": (2, 3), "sel": (4, 3)}
        for k, v in kw.items():
            sh, m = fields[k]
            c = (c & ~(m << sh)) | ((int(v) & m) << sh)
        self.ctrl = c
        self.write(A_CTRL, c)

    async def read(self, addr: int) -> int:
        """Read a register (takes one period)."""
        self._rd_addr = addr & 3
        await self.cycle()
        return self._rd_val

    def stop_ref(self, n: int):
        """The reference stops for n periods: the rising edge that would end the next
        cycle() is the first one missing."""
        self._stop_left = int(n)

    # -- time --
    async def start(self):
        """Inputs to a known state; the first rising reference edge; 1 ps after it."""
        d = self.dut
        d.rst_n.value = 0
        d.we.value = 0
        d.addr.value = 0
        d.wdata.value = 0
        d.free.value = 0
        d.fb_per.value = 0
        d.fb_hi.value = 0
        d.near_v.value = 0
        d.vtok_v.value = 0
        d.ref_on.value = 1
        d.ref_next.value = 1
        d.kick.value = 0
        for i in range(4):
            d.fb_t[i].value = -1
            d.fb_f[i].value = -1
        self._last_w = {}
        await self._Timer(self.Tps, unit="ps")
        d.refck.value = 1
        await self._Timer(1, unit="ps")
        self.ref = True

    async def cycle(self):
        """One reference period of the plant and the logic."""
        T = self.Tps
        pv = self.now_pins()
        pins = {n: pv[n] for n in PIN_NAMES}
        # register port: a queued write, or a read
        if self._wq:
            a, v = self._wq.pop(0)
            self._w("addr", a)
            self._w("wdata", v)
            self._w("we", 1)
        else:
            self._w("we", 0)
            if self._rd_addr is not None:
                self._w("addr", self._rd_addr)
        late = self.late_pins() if self.ref else None
        out = self.plant.step(_pins_obj(pins), ref=self.ref, late=late)
        # this period's fb edges, in ps after its start, with the synchroniser model
        half = T // 2

        def place(edges):
            out_ = []
            for e in edges:
                te = max(3, int(round(e * 1e12)))
                if self.ref and self.sync_model and abs(te - half) <= SYNC_WINDOW_PS:
                    te = half + (SYNC_WINDOW_PS + 1) * (1 if self.rng.random() < 0.5 else -1)
                    self.sync_moved += 1
                out_.append(te)
            out_.sort()
            if len(out_) > 4:
                raise CosimError(f"{len(out_)} fb edges of one kind in one period: the "
                                 "harness takes four")
            return out_
        times = place(out.fb_edges)
        falls = place(getattr(out, "fb_falls", None) or [])
        for i in range(4):
            self._w("fb_t", times[i] if i < len(times) else -1, i)
            self._w("fb_f", falls[i] if i < len(falls) else -1, i)
        self._w("near_v", int(out.near))
        self._w("vtok_v", int(out.vtok))
        self._w("ref_on", int(self.ref))
        nxt_ref = self._stop_left == 0
        if self._stop_left:
            self._stop_left -= 1
        self._w("ref_next", int(nxt_ref))
        self.dut.kick.value = self.k & 1
        tr = self.tr
        tr["t"].append(self.plant.t - self.T - self.t_base)
        tr["phase_err"].append(out.phase_err)
        tr["vt"].append(out.vt)
        tr["f_ring"].append(out.f_ring)
        tr["near"].append(out.near)
        tr["vtok"].append(out.vtok)
        tr["ref"].append(int(self.ref))
        tr["fb"].append(times)
        tr["slip"].append(int(bool(self.slip_of(out, pins))) if self.slip_of else 0)
        for n in PIN_NAMES:
            tr[n].append(pins[n])
        for n in ("lock", "lol", "fail", "state", "codes_valid", "lost"):
            tr[n].append(pv[n])
        self.k += 1
        self.last = out
        self.ref = nxt_ref
        if self._rd_addr is not None:             # rdata settles a picosecond later
            await self._Timer(1, unit="ps")
            self._rd_val = int(self.dut.rdata.value)
            self._rd_addr = None
            await self._Timer(T - 1, unit="ps")
        else:
            await self._Timer(T, unit="ps")

    async def run(self, n: int):
        for _ in range(int(n)):
            await self.cycle()

    async def run_until(self, cond, limit: int) -> bool:
        """Run until cond(bench) is true after a period, at most `limit` periods."""
        for _ in range(int(limit)):
            await self.cycle()
            if cond(self):
                return True
        return False

    async def idle(self, n: int):
        """n periods of reference with no plant: no fb, near and vtok low."""
        for _ in range(int(n)):
            for i in range(4):
                self._w("fb_t", -1, i)
                self._w("fb_f", -1, i)
            self._w("near_v", 0)
            self._w("vtok_v", 0)
            self._w("ref_on", 1)
            self._w("ref_next", 1)
            self._w("we", 0)
            self.dut.kick.value = self.k & 1
            self.k += 1
            await self._Timer(self.Tps, unit="ps")
        self.ref = True
        self._stop_left = 0

    async def reset(self, cycles: int = 4):
        """rst_n low for `cycles` periods, then high for two, before the plant starts:
        the plant (new, everything off) begins with the first period after them."""
        self.dut.rst_n.value = 0
        self._wq.clear()
        self.ctrl = 0x08
        await self.idle(cycles)
        self.dut.rst_n.value = 1
        await self.idle(2)
        self.k = 0


def _pins_obj(pins: dict):
    from model.zloop import Pins
    return Pins(**pins)


# ---- what the model bench needs (contract C) -------------------------------------------

def locked_now(b: Bench) -> bool:
    return bool(b.tr["lock"][-1])


def first_index(seq, pred, start=0):
    for i in range(start, len(seq)):
        if pred(seq[i]):
            return i
    return None


def codes(b: Bench) -> dict:
    return {"band": b.hier("band"), "gain": b.hier("gain"),
            "count_lo": b.hier("u_gaintrim.count_lo"),
            "count_hi": b.hier("u_gaintrim.count_hi")}


async def cold_start(b: Bench, n: int, limit: int = 6000, after: int = 500,
                     mismatch: str = "worst") -> dict:
    """Reset, ratio and enable written, run until lock plus `after` periods (1 us), or
    `limit` periods."""
    b.new_plant(mismatch=mismatch)
    b.new_trace()
    await b.reset()
    b.set_ctrl(ratio=RATIO_OF_N[n], enable=1)
    ok = await b.run_until(locked_now, limit)
    if ok:
        await b.run(after)
    tr = b.tr
    i_en = first_index(tr["en"], bool)
    i_lock = first_index(tr["lock"], bool)
    res = {"ok": bool(ok and tr["lock"][-1]), "cycles": b.k, "n": n,
           "t_en": tr["t"][i_en] if i_en is not None else None,
           "lock_flag_t": tr["t"][i_lock] if i_lock is not None else None,
           "vt_locked": tr["vt"][-1], "state": STATES[b.state]}
    res.update(codes(b))
    res["trace"] = {k: tr[k] for k in ("t", "phase_err", "vt", "lock", "state", "out_en")}
    return res


for _n in (10, 12, 14):
    def _mk(n):
        async def fn(b):
            return await cold_start(b, n)
        return fn
    scenario(f"cold_start_n{_n}")(_mk(_n))


@scenario("relock_n14")
async def relock_n14(b: Bench) -> dict:
    """Cold start at N 14 to lock, standby for 10 us, exit, run 1 us."""
    res = await cold_start(b, 14, after=100)
    if not res["ok"]:
        res["ok"] = False
        return res
    b.set_ctrl(standby=1)
    await b.run(int(round(10e-6 / b.T)))
    b.set_ctrl(standby=0)
    k_exit = b.k
    await b.run(int(round(1e-6 / b.T)))
    tr = b.tr
    # the write is taken at the rising edge that starts period k_exit + 1
    res["t_exit"] = tr["t"][k_exit + 1]
    res["cycles"] = b.k
    res["ok"] = bool(tr["lock"][-1])
    res["vt_locked"] = tr["vt"][-1]
    res.update(codes(b))
    res["trace"] = {k: tr[k] for k in ("t", "phase_err", "vt", "lock", "state", "out_en")}
    return res


# ---- the cocotb test -----------------------------------------------------------------

def _load_cases(path: str):
    spec = importlib.util.spec_from_file_location("elaqon_logic_cases", path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules["elaqon_logic_cases"] = mod
    spec.loader.exec_module(mod)
    return mod


def _jsonable(x):
    if isinstance(x, float) and not math.isfinite(x):
        return None
    if isinstance(x, dict):
        return {str(k): _jsonable(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_jsonable(v) for v in x]
    if hasattr(x, "item"):                   # numpy scalars
        return x.item()
    return x


try:
    import cocotb as _cocotb

    @_cocotb.test()
    async def cosim_main(dut):
        """Run the scenarios named in ELAQON_COSIM_SCENARIOS; write ELAQON_COSIM_OUT."""
        params = CornerParams.load(os.environ["ELAQON_COSIM_PARAMS"])
        names = json.loads(os.environ["ELAQON_COSIM_SCENARIOS"])
        seed = int(os.environ.get("ELAQON_COSIM_SEED", "1"))
        if os.environ.get("ELAQON_COSIM_CASES"):
            _load_cases(os.environ["ELAQON_COSIM_CASES"])
        results = {}
        b = Bench(dut, params, seed)
        await b.start()
        for name in names:
            b.rng = random.Random(f"{seed}:{name}")
            b.sync_model = True
            b.sync_moved = 0
            try:
                fn = SCENARIOS[name]
                results[name] = await fn(b)
                if isinstance(results[name], dict):
                    results[name]["sync_moved"] = b.sync_moved
            except Exception:                  # noqa: BLE001 - recorded, then raised by the host
                results[name] = {"error": traceback.format_exc(limit=6)}
            Path(os.environ["ELAQON_COSIM_OUT"]).write_text(json.dumps(_jsonable(results)))
except ImportError:                            # the host side needs no cocotb until it runs
    pass
