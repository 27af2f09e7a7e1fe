"""Run ngspice decks for Elaqon's command benches.

A command bench that signoff starts reads its corner from $SIGNOFF_HEADER and its cells
from $SIGNOFF_NETLIST.  While a block is being designed, `corner_files()` makes the same
two files from signoff/elaqon.limits.toml and cells/*.sp, so that a block's own bench
runs outside signoff with the same models, temperature and parameters.

Every run is one ngspice process on one thread, in a folder of its own.
"""
import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"
OSDI = PDK / "osdi" / "bsimcmg.osdi"
SPICEINIT = f"set num_threads=1\nosdi {OSDI}\n"


BACKGROUND_NICE = 10   # the benches that fill the cores around the long single-core runs


def background():
    """Lower this process's priority (and its ngspice children's) by BACKGROUND_NICE: the
    osc bench and the model bench away from typical, so that the whole-loop transients and
    the model bench at typical (the long runs, started together with everything else)
    keep their cores while the shorter benches fill the rest.  Only the order in which the
    cores are shared changes; no run, step or figure."""
    try:
        os.nice(BACKGROUND_NICE)
    except OSError:
        pass


class SimError(RuntimeError):
    """A simulation that did not finish, or whose output cannot be read."""


def corners():
    """The corners of the locked limits, by name."""
    with open(ROOT / "signoff" / "elaqon.limits.toml", "rb") as f:
        lim = tomllib.load(f)
    return {c["name"]: c for c in lim["corner"]}


def header_text(corner):
    """The header that signoff writes for a corner (models, temperature, parameters)."""
    c = corners()[corner]
    lines = [f"* {corner}",
             f".include {PDK / 'ngspice' / ('7nm_' + c['process'].upper() + '.pm')}",
             ".option seed=1",
             f".temp {c['temp']}",
             f".param vdd={c['vdd']}"]
    lines += [f".param {k}={v}" for k, v in c["params"].items()]
    return "\n".join(lines) + "\n"


def corner_files(workdir, corner=None, cells=None):
    """Return (header, netlist, params) for a run.

    Under signoff the files it wrote are used as they are.  Outside it, `corner` names the
    corner and `cells` the blocks whose cells/NAME.sp make the netlist.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if os.environ.get("SIGNOFF_HEADER"):
        hdr = Path(os.environ["SIGNOFF_HEADER"])
        net = Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
    else:
        corner = corner or "tt_0p70v_25c"
        hdr = workdir / "header.spice"
        hdr.write_text(header_text(corner))
        net = workdir / "cells.spice"
        names = cells or sorted(p.stem for p in (ROOT / "cells").glob("*.sp")
                                if p.stem != "elaqon_pll")
        net.write_text("".join((ROOT / "cells" / f"{n}.sp").read_text() + "\n" for n in names))
    c = corners()[corner]
    params = {"corner": corner, "process": c["process"], "vdd": float(c["vdd"]),
              "temp": float(c["temp"])}
    params.update(c["params"])
    return hdr, net, params


def si(value):
    """A SPICE number with a scale suffix ('0.15f', '30p', '200') as a float."""
    m = re.fullmatch(r"\s*([-+0-9.eE]+)\s*([a-zA-Z]*)\s*", str(value))
    if not m:
        raise ValueError(f"not a SPICE number: {value!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(m.group(1)) * scale[m.group(2).lower()]


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def run(deck_text, rundir, name="deck", timeout=None):
    """Run one deck in its own folder on one thread; return the log's 'name = value' pairs.

    A deck that ngspice aborts (it may still exit 0), an error line, or a time-out where
    the caller sets one raises SimError: a run that cannot be read is never taken as a
    result.  By default no run is timed out here: a run is bounded by its step counts, and
    the whole bench by signoff's `minutes`, whatever the machine's load.
    """
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(SPICEINIT)
    deck = rundir / f"{name}.sp"
    deck.write_text(deck_text)
    log = rundir / f"{name}.log"
    try:
        p = subprocess.run(["ngspice", "-b", deck.name], cwd=rundir, capture_output=True,
                           text=True, timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise SimError(f"{deck}: ngspice did not finish in {timeout} s") from e
    out = p.stdout + p.stderr
    log.write_text(out)
    bad = [l for l in out.splitlines()
           if re.search(r"(?i)(^error|\berror:|aborted|timestep too small|"
                        r"singular matrix|no such vector|simulation interrupted|"
                        r"failed|cannot|undefined)", l)
           and "warning" not in l.lower()]
    if p.returncode != 0 or bad:
        raise SimError(f"{deck}: ngspice exit {p.returncode}; "
                       + "; ".join(bad[:5]) + f" (log {log})")
    vals = {}
    for l in out.splitlines():
        m = re.match(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({_NUM})", l)
        if m:
            vals[m.group(1).lower()] = float(m.group(2))
    return vals


def read_wrdata(path):
    """Columns of an ngspice `wrdata` file (x1 y1 x2 y2 ...) as (x, [y...])."""
    import numpy as np
    a = np.loadtxt(path)
    if a.ndim == 1:
        a = a[None, :]
    return a[:, 0], [a[:, i] for i in range(1, a.shape[1], 2)]


def subckts(text):
    """The .subckt definitions of a netlist, by name (lower case), each as its text."""
    out, cur, name = {}, [], None
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            name, cur = low.split()[1], [line]
        elif name is not None:
            cur.append(line)
            if low.startswith(".ends"):
                out[name] = "\n".join(cur) + "\n"
                name = None
    return out


BLOCKS = ["refbuf", "pfd", "cp", "lf", "bias", "vco", "div2", "div567", "outbuf"]


def block_netlist(netlist_path, behav=()):
    """The nine blocks' subcircuits: the behavioural ones named in `behav` from behav/,
    the rest from the netlist that signoff (or corner_files) wrote.  A block missing from
    both raises SimError."""
    cells = subckts(Path(netlist_path).read_text())
    parts = []
    if behav:
        parts.append((ROOT / "behav" / "common.sp").read_text())
    # sub-subcircuits that a cell file defines beside its block (a flop, a unit device)
    parts += [t for n, t in cells.items() if n not in BLOCKS]
    for b in BLOCKS:
        if b in behav:
            parts.append((ROOT / "behav" / f"{b}.sp").read_text())
        elif b in cells:
            parts.append(cells[b])
        else:
            raise SimError(f"block {b} is neither in the netlist nor taken as behavioural")
    return "\n".join(parts)


def rusage(log_text):
    """Steps and analysis time that `rusage` printed: (timepoints, seconds)."""
    pts = re.findall(r"Transient timepoints\s*=\s*(\d+)", log_text)
    sec = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log_text)
    return (int(pts[-1]) if pts else None, float(sec[-1]) if sec else None)


_DEV = re.compile(r"^(N\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$", re.I)


def fold_units(text):
    """Fold parallel unit instances into one device, for nominal runs (mc = 0).

    Inside each subcircuit, transistors with the same drain, gate, source, bulk, model and
    length, whose only other parameters are nfin and the mismatch term
    delvtrand={mc*agauss(...)}, are one device of the summed fins when mc = 0: a FinFET's
    currents and charges scale with its fin count.  Folding them leaves the circuit's
    equations the same and cuts the device evaluations of a whole-deck run (R14).
    Returns (text, devices before, devices after).  A deck that draws mismatch (mc = 1)
    must not fold.
    """
    out, groups, order = [], {}, []
    before = after = 0

    def flush():
        nonlocal after
        for key in order:
            g = groups[key]
            name, d, gg, s, b, model, l = g["first"]
            out.append(f"{name} {d} {gg} {s} {b} {model} l={l} nfin={g['nfin']} delvtrand=0"
                       + (f"  $ {g['n']} units folded" if g["n"] > 1 else ""))
            after += 1
        groups.clear()
        order.clear()

    for line in text.splitlines():
        m = _DEV.match(line.strip())
        if m and not line.lstrip().startswith("*"):
            before += 1
            name, d, g, s, b, model, rest = m.groups()
            rest = rest.split("$")[0]
            params = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", rest))
            extra = set(params) - {"l", "nfin", "delvtrand"}
            dv = params.get("delvtrand", "0").replace(" ", "")
            if extra or not (dv in ("0", "{0}") or dv.startswith("{mc*")):
                out.append(line)
                after += 1
                continue
            key = (d, g, s, b, model.lower(), params.get("l", "20n"))
            if key not in groups:
                groups[key] = {"first": (name, d, g, s, b, model, params.get("l", "20n")),
                               "nfin": 0, "n": 0}
                order.append(key)
            groups[key]["nfin"] += int(float(params.get("nfin", "1")))
            groups[key]["n"] += 1
            continue
        if line.strip().lower().startswith(".ends"):
            flush()
        out.append(line)
    flush()
    return "\n".join(out) + "\n", before, after


def read_raw_last(path):
    """Names and values of the last point of an ASCII ngspice raw file (node voltages
    only, as named in the file)."""
    lines = Path(path).read_text().splitlines()
    nvar = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
    iv = next(i for i, l in enumerate(lines) if l.startswith("Variables:"))
    names, kinds = [], []
    for l in lines[iv + 1:iv + 1 + nvar]:
        f = l.split()
        names.append(f[1])
        kinds.append(f[2] if len(f) > 2 else "")
    ival = next(i for i, l in enumerate(lines) if l.startswith("Values:"))
    tok = " ".join(lines[ival + 1:]).split()
    # each point: its index, then nvar values
    npt = len(tok) // (nvar + 1)
    if npt == 0:
        raise SimError(f"{path}: no points")
    last = tok[(npt - 1) * (nvar + 1) + 1:npt * (nvar + 1)]
    out_n, out_v = [], []
    for n, k, v in zip(names, kinds, last):
        if k == "voltage":
            m = re.fullmatch(r"v\((.*)\)", n)
            out_n.append(m.group(1) if m else n)
            out_v.append(float(v.split(",")[0]))
    keep = [i for i, n in enumerate(out_n) if n.lower() not in ("v-sweep", "sweep")]
    return [out_n[i] for i in keep], [out_v[i] for i in keep]
