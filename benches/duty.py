#!/usr/bin/env python3
"""Duty and gate benches: the output clock of vco + bias + outbuf (the div2 input on the ring
node, cload on the output), under mismatch (duty) and around standby entry and exit (gate).

    python3 benches/duty.py duty  --corner tt_0p70v_25c [--out DIR]   signoff bench `duty`
    python3 benches/duty.py gate  --corner tt_0p70v_25c [--out DIR]   signoff bench `gate`
    python3 benches/duty.py check --corner tt_0p70v_25c [--out DIR]   the held-gate check (below)

Under signoff the corner, header, cells and folder come from $SIGNOFF_CORNER,
$SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR; by hand from --corner, cells/ and
build/duty/CORNER (or build/gate/CORNER, --out).  Every run is one ngspice process on one
thread in a folder of its own, ELAQON_JOBS at once (default 3), method=trap, steps of at
most STEP, 1e10 ohm shunts from every node (as the osc bench's band runs: div2's stacked
nodes while the ring is stopped at ss_0p665v_m40c; ~70 pA at the rail, a part in 1e5 of
the slicer's self-bias current).  The process runs at lower priority (spice.background(),
as the osc bench and the model bench away from typical).

Method (both modes):
1. bias DC: the whole bias (en high, cal low, fsel 01, vt tied to its own vf, that is to
   vmid), at mc = 0: vmid and the ring's four gates vbn, vbp, vfn, vfp, unloaded (the
   ring, div2 and outbuf stand in the deck with every port on node 0, for the draws of
   step 3; at ss_0p665v_m40c a seed's bias with the stopped ring on its gates found no
   operating point).
2. band: the ring with its loads, its gates held at those values (vbn, vbp through 5 ohm,
   vfn, vfp through 1 kohm, as the osc bench's surrogate: the coarse gates sit on the
   bias's 15 pF filter capacitors, the fine ones on its diodes), folded unit instances
   (mc = 0, spice.fold_units), the ring started from its stopped state and run SETTLE_RUN;
   its frequency over its last NFREQ cycles (at least 4) after the first nanosecond.
   Codes 0, 15 and 31 first, then the two codes around the one that 1/f (about linear in
   the code: the bank adds capacitance) names for each target on a parabola through the
   three nearest runs, until two adjacent codes bracket it: the band for each target is
   the run code whose frequency is nearest it (printed with its frequency).  The same
   run's last point is the settled state (.ic) from which every later run at that band
   starts (review N2: "duty seeds start from a settled .ic").
Duty (targets 5.0, 6.0 and 7.0 GHz):
3. seeds k = 1..mc_seeds (SIGNOFF_MC_SEEDS, else the corner's mc_seeds), mc = 1,
   .option seed=k, no trim and no folding (each unit instance its own draw): first the
   bias DC as in 1, with the ring, its div2 and outbuf instanced (dead) ahead of the bias
   in the deck (deck A); then for each band the ring, div2 and outbuf alone in the same order
   (deck B), so that ngspice draws the same thresholds for them in both decks (the first
   and last transistor of the vco and of the outbuf are read back in both decks and must
   agree, or the bench fails), and the bias's own draw sets the four gates, held as in 2
   for the transient.  The seeds' bias is the DC cone of its four gates (osc.dc_cone:
   every transistor and resistor that sets them, 281 of its 747 at this cut; vtok's
   comparators, the pump's reference copy and the force mux drop out), with vt from a
   source at the nominal vmid and Newton started from the whole bias's nominal operating
   point; its nominal gates must be the whole bias's within CONE_TOL (printed:
   cone_nominal_dev_mv).  (The whole bias from zero took gmin stepping, ~1,700 Newton
   iterations a seed.)  The bias's gates are filtered at ~200 kHz (coarse) or sit on its diodes
   (fine); a transient of a few ns does not move them, so the bias is solved at DC and
   not carried through the transient.  The check mode shows, at mc = 0, that the held
   gates give the duty of the whole deck (the bias in the transient) within CHECK_TOL.
   The bias's mismatch moves the ring's frequency a little (its gates move); the band is
   not searched again for a seed, as the loop would not either: the duty is judged at the
   band's code, whatever frequency the seed's bias gives there.
4. Each transient starts from the band's settled state, runs SETTLE_SEED for the seed's
   own slicer bias to settle (the self-biased input moves by the seed's offsets, with a
   time constant of ~0.36 ns: 3.3 % of duty at the first period, 0.03 % after 1.5 ns, at
   tt), then NCYC whole periods of the output clk (outbuf's out into cload) measured at
   vdd/2 (model/measure.py duty_cycles): the duty over them, and the first and second
   half's duty, which must agree within HALF_TOL (percentage points) or the run is
   repeated once with twice the settling, then fails.  A seed's 7.0 GHz run comes first,
   its window NCYC + 2.5 periods at F_LOW of the band's nominal frequency; its own output
   frequency then sets the window of its 6.0 and 5.0 GHz runs (NCYC + 1.5 periods at
   F_TIGHT of the band's frequency times the seed's ratio); a window that holds too few
   periods is run again for half the frequency.  The nominal duty (mc = 0, unfolded deck
   B) at each band is measured the same way.  Steps of 2 ps read the nominal duty at
   7 GHz 0.006 % off that of 1 ps steps (3 ps: 0.07 %).
Figures: min_pct and max_pct over every seed and band, min_seed, min_band_ghz, max_seed,
max_band_ghz, sigma_pct (over the seeds at each band's target), nominal_duty_*_pct, the
bands (band_*, f_band_*_ghz), the settling check's largest difference, the runs' steps
and seconds.
Gate (target 7.0 GHz, mc = 0, folded), one deck for each phase k = 0..NPHASE-1, from the
band's settled state with out_en and ring_en high:
   out_en falls at T_ENTRY + k T / NPHASE (T the band's period); ring_en falls T_STOP
   later (the ring stops, the slicer goes to its rest level, the flops clear), and rises
   T_OFF later (the ring restarts); out_en rises T_RESTART + k T / NPHASE after that,
   and the ring runs NAFTER + 4 periods on.  The bias's gates stay held at their DC
   values through the stop and restart (the bias's ring_en is not used inside it, and
   its coarse gates are filtered at ~200 kHz; the fine gates, on its diodes, may move a
   little while the ring is stopped, which the held sources leave out).  The pulses that count are every whole pulse of out,
   high and low (model/measure.py pulses: a high pulse a stretch above 10 % of vdd
   between two below it, a low pulse a stretch below 90 % between two above, width at
   vdd/2, swing from the level it leaves) inside the window from two periods before
   out_en falls to the end of the run (at least NAFTER periods after out_en rises): the
   last pulses of the burst, any pulse while the ring stops, restarts or runs with
   out_en low, and the first pulses after the exit.  A clean stop leaves no partial
   pulse; the long low of standby counts as one low pulse.  min_width_pct is the
   narrowest of them as a share of the output period (the mean period of out before the
   entry), min_swing_pct the smallest swing as a share of vdd, each with its phase and
   side (entry: a pulse that ends before ring_en falls; exit: one that starts after
   ring_en rises; standby: the rest, such as the long low).  Undecidable (exit 1): a
   run without an output pulse before the entry or after the exit, or fewer than NAFTER
   periods after the exit.
Any failed simulation or missing measure exits non-zero.  Each mode prints its runs,
steps, CPU seconds of its ngspice processes (bench_cpu_seconds) and wall time.
"""
import argparse
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "lib"))
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import spice  # noqa: E402
import osc  # noqa: E402  (head, code_lines, vco_line, bias_line, RS, has_cell)
import modelbench  # noqa: E402  (corner_values)
from model import measure  # noqa: E402

JOBS = int(os.environ.get("ELAQON_JOBS", "3"))
STEP = "2p"                      # largest step of every transient (1 ps moved the duty by 0.006 %)
SHUNT = "rshunt=1e10"
TARGETS = (5.0e9, 6.0e9, 7.0e9)
SETTLE_RUN = 3.0e-9              # band runs: from the ring's start to its settled state
NFREQ = 8                        # cycles of the band's frequency, at the run's end (at least 4)
SETTLE_SEED = 1.5e-9             # a seed's own slicer bias, from the settled state (~4 tau)

NCYC = 6                         # measured periods of the output (even: two halves)
HALF_TOL = 0.1                   # halves' duty within 0.1 percentage point
F_LOW = 0.75                     # a duty run's window holds NCYC + 2.5 periods at 0.75 f
F_TIGHT = 0.95                   # or NCYC + 1.5 at 0.95 of the seed's own frequency
CONE_TOL = 0.1e-3                # the gates' cone against the whole bias, nominal (V)
CHECK_TOL = 0.1                  # held gates against the whole deck, percentage points
NPHASE = 16
T_ENTRY = 0.3e-9                 # gate: out_en's first possible fall
T_STOP = 1.0e-9                  # from out_en's fall to ring_en's
T_OFF = 0.5e-9                   # the ring stopped
T_RESTART = 2.0e-9               # from ring_en's rise to out_en's (the slicer settled)
NAFTER = 8                       # periods of out after out_en's rise, at least
T_EDGE = 20e-12                  # out_en's and ring_en's edges
GATES = osc.GATES
SEEDS_LIMIT = None               # --seeds N (by hand, while designing): the first N only


class BenchError(RuntimeError):
    pass


class ShortRun(BenchError):
    """Fewer whole periods than NCYC in a duty run's window."""


class Runs:
    """Steps, CPU and wall seconds of the runs (threads share it)."""

    def __init__(self):
        import threading
        self.lock = threading.Lock()
        self.n = self.steps = 0
        self.seconds = 0.0

    def add(self, steps, seconds):
        with self.lock:
            self.n += 1
            self.steps += steps
            self.seconds += seconds


RUNS = Runs()


def run(text, wd, name):
    t0 = time.time()
    r = spice.run(text, wd, name=name)
    steps = int(r.get("duty_steps", 0))
    RUNS.add(steps, time.time() - t0)
    return r


def ring_lines(net_text, code, vdd, oen="vddl", ren="en", dead=False):
    """The ring (its code), div2 on its node and outbuf (out_en on `oen`, ren on the
    ring's enable, cload on its output ob), in that order: the draws of deck A and deck B
    must meet these devices first.  dead: every port of the three on node 0 (deck A: the
    instances are there for their draws only; their nodes all rest at 0 V)."""
    for c in ("vco", "div2", "outbuf"):
        if not osc.has_cell(net_text, c):
            raise BenchError(f"the netlist has no {c}")
    if dead:
        return "".join(f"{i} " + " ".join("0" for _ in osc._ports(net_text, c)) + f" {c}\n"
                       for i, c in (("xv", "vco"), ("xld2", "div2"), ("xlob", "outbuf")))
    return (f"{osc.code_lines(code, vdd)}\n{osc.vco_line(net_text)}\n"
            f"xld2 out vddl q2 vddl 0 div2\n"
            f"xlob out {oen} {ren} ob vddl 0 outbuf\n"
            f"clob ob 0 {{cload}}\n")


def supplies():
    return "vdd vdd 0 {vdd}\nvddl vddl 0 {vdd}\nvddb vddb 0 {vdd}\n"


def probes(net_text):
    """The first and last transistor of the vco and of the outbuf subcircuit, as instances of
    deck A and deck B (xv, xlob): their threshold draws must be the same in both decks."""
    out = []
    for cell, inst in (("vco", "xv"), ("outbuf", "xlob")):
        body = spice.subckts(net_text).get(cell, "")
        devs = [l.split()[0].lower() for l in body.splitlines()[1:]
                if l[:1] in "Nn" and "agauss" in l]
        if not devs:
            raise BenchError(f"{cell}: no transistor with a mismatch draw")
        out += [f"n.{inst}.{devs[0]}", f"n.{inst}.{devs[-1]}"]
    return out


def probe_lines(net_text):
    return "".join(f"let p_{i} = @{d}[delvtrand]\nprint p_{i}\n"
                   for i, d in enumerate(probes(net_text)))


def bias_dc(hdr, net, wd, vdd, code, name, mc=0, seed=None, nodeset="", cell="bias",
            vt=None):
    """Deck A: the ring, div2 and outbuf instanced dead (every port on node 0: there for
    their draws), then the bias (en high, cal low, fsel 01, vt = its own vf = vmid, or vt
    from a source at `vt`), its four gates unloaded: the operating point's four gates and
    vt (and, at mc = 1, the probes' threshold draws).  The ring's gate leakage, which
    the held sources supply in deck B, then drops nothing across the coarse filters'
    50 kohm (7 nA at ff_0p735v_125c would drop 0.35 mV, ~0.1 % of the coarse current).
    cell: "bias", or bias_gates (the gates' DC cone, in net).  nodeset: Newton's start
    (the nominal operating point), not a constraint; tried without it last.  Writes op.raw
    (the operating point)."""
    net_text = Path(net).read_text()
    body = (osc.head(hdr, net, mc, seed) + supplies() + "ven en 0 0\n"
            + ring_lines(net_text, code, vdd, dead=True)
            + osc.bias_line(net_text, en="vddb", ring_en="en", vdd="vddb", fsel0="vddb",
                            fsel1="0", cell=cell) + "\n"
            + ("evt vt 0 vf 0 1\n" if vt is None else f"vvt vt 0 {vt:.7f}\n")
            + "nload iref iref 0 0 nmos_rvt l=20n nfin=2 delvtrand=0\n"
            + nodeset + f".option method=trap {SHUNT}\nOPTION\n.control\nop\n"
            + "".join(f"let g_{g} = v({g})\nprint g_{g}\n" for g in GATES + ("vt",))
            + (probe_lines(net_text) if mc else "")
            + "set filetype=ascii\nwrite op.raw\n.endc\n.end\n")
    err = None
    tries = [(o, True) for o in ("", ".option noopiter", ".option rshunt=1e9")]
    if nodeset:
        tries += [(o, False) for o in ("", ".option noopiter", ".option rshunt=1e9")]
    for opt, with_ns in tries:
        text = body if with_ns else body.replace(nodeset, "", 1)
        try:
            r = run(text.replace("OPTION", opt, 1), wd / name, name)
            break
        except spice.SimError as e:
            err = e
    else:
        raise err
    if not with_ns:
        opt = (opt + " without the nodeset").strip()
    try:
        out = {g: r[f"g_{g}"] for g in GATES + ("vt",)}
        if mc:
            out["probes"] = [r[f"p_{i}"] for i in range(4)]
    except KeyError as e:
        raise BenchError(f"{name}: missing measure {e}")
    if opt:
        print(f"{name}: operating point with '{opt}'")
    return out


def op_nodeset(raw):
    """A .nodeset of every node from an operating point's raw file."""
    names, vals = spice.read_raw_last(raw)
    ns = [f"v({k})={v:.6f}" for k, v in zip(names, vals)
          if "#" not in k and k.lower() not in ("0", "time") and k[:2] not in ("g_", "p_")]
    return "".join(".nodeset " + " ".join(ns[i:i + 8]) + "\n" for i in range(0, len(ns), 8))


def held_gates(g):
    """The four gates from sources at the bias's DC values, through osc's RS."""
    return "".join(f"v{x}s {x}s 0 {g[x]:.7f}\nr{x}s {x}s {x} {osc.RS[x]}\n" for x in GATES)


def state_ic(raw):
    """.ic lines from a run's last point: every node inside the instances and the nets
    between them (not the nodes that a source drives)."""
    names, vals = spice.read_raw_last(raw)
    keep = [(k, v) for k, v in zip(names, vals) if "#" not in k and
            ("." in k or k.lower() in ("out", "ob", "q2") + GATES)]
    if not keep:
        raise BenchError(f"{raw}: no node to start from")
    ic = [f"v({k})={v:.6f}" for k, v in keep]
    return "".join(".ic " + " ".join(ic[i:i + 8]) + "\n" for i in range(0, len(ic), 8))


def band_run(hdr, net_f, wd, vdd, code, g, name):
    """Step 2 at one code: the ring from its stopped state (en rising at 20-30 ps), gates
    held, folded; its frequency over the last NFREQ cycles and its settled state."""
    net_text = Path(net_f).read_text()
    body = (osc.head(hdr, net_f) + supplies()
            + "ven en 0 pwl(0 0 20p 0 30p {vdd})\n" + held_gates(g)
            + ring_lines(net_text, code, vdd)
            + f".option method=trap {SHUNT}\n.control\n"
            + f"tran {STEP} {SETTLE_RUN:.4e} 0 {STEP}\n"
            + "let duty_steps = length(time)\nprint duty_steps\n"
            + "wrdata ring.dat v(out)\n"
            + "set filetype=ascii\nwrite state.raw\n.endc\n.end\n")
    rd = wd / name
    (rd / "state.raw").unlink(missing_ok=True)
    run(body, rd, name)
    try:
        t, (v,) = spice.read_wrdata(rd / "ring.dat")
    except (OSError, ValueError) as e:
        raise BenchError(f"{name}: ring.dat: {e}")
    e = measure.crossings(t, v, vdd / 2, rising=True)
    e = e[e > 1e-9][-(NFREQ + 1):]          # the ring's own start is over within ~0.1 ns
    if len(e) < 5:
        raise BenchError(f"{name}: {len(e)} ring edges in {SETTLE_RUN - 1e-9:g} s")
    f = (len(e) - 1) / (e[-1] - e[0])
    return f, state_ic(rd / "state.raw")


def find_bands(hdr, net_f, wd, vdd, g, targets):
    """Step 2: the code nearest each target and its settled state."""
    got = {}

    def runs(codes):
        codes = [c for c in sorted(set(codes)) if c not in got and 0 <= c <= 31]
        with ThreadPoolExecutor(max(1, JOBS)) as ex:
            for c, res in zip(codes, ex.map(
                    lambda c: band_run(hdr, net_f, wd, vdd, c, g, f"band{c:02d}"), codes)):
                got[c] = res
    runs([0, 15, 31])
    for _ in range(6):
        want = []
        for ft in targets:
            if ft > got[0][0] or ft < got[31][0]:
                raise BenchError(f"{ft / 1e9:.1f} GHz outside codes 0-31 "
                                 f"({got[31][0] / 1e9:.3f}-{got[0][0] / 1e9:.3f} GHz)")
            lo = max(c for c in got if got[c][0] >= ft)      # faster side
            hi = min(c for c in got if got[c][0] <= ft)      # slower side
            if hi - lo <= 1:
                continue
            # 1/f against the code through the three nearest runs (a parabola), else the two
            near = sorted(got, key=lambda c: min(abs(c - lo), abs(c - hi)))[:3]
            cs = np.array(near, float)
            q = np.polyfit(cs, [1 / got[c][0] for c in near], min(2, len(near) - 1))
            roots = [r.real for r in np.roots(q - np.array([0] * (len(q) - 1) + [1 / ft]))
                     if abs(r.imag) < 1e-9 and lo <= r.real <= hi]
            x = roots[0] if roots else lo + (hi - lo) * (1 / ft - 1 / got[lo][0]) / (
                1 / got[hi][0] - 1 / got[lo][0])
            c = int(np.clip(np.floor(x), lo, hi - 1))
            want += [c, c + 1]
        if not want:
            break
        runs(want)
    else:
        raise BenchError("band search: not bracketed after 6 rounds")
    out = {}
    for ft in targets:
        c = min(got, key=lambda c: abs(got[c][0] - ft))
        out[ft] = (c, got[c][0], got[c][1])
    return out, len(got)


def duty_run(hdr, net, wd, vdd, code, g, ic, name, mc=1, seed=None, settle=SETTLE_SEED,
             fe=7e9, low=None, extra=2.5):
    """Deck B: ring, div2, outbuf (unfolded, drawn as in deck A), gates held, from the
    band's settled state: settle, then NCYC periods of out.  Returns (duty, first, second)
    in % and, at mc = 1, the probes' draws."""
    net_text = Path(net).read_text()
    tstop = settle + (NCYC + extra) / ((low or F_LOW) * fe)
    body = (osc.head(hdr, net, mc, seed) + supplies() + "ven en 0 {vdd}\n"
            + held_gates(g) + ring_lines(net_text, code, vdd) + ic
            + f".option method=trap {SHUNT}\n.control\n"
            + f"tran {STEP} {tstop:.4e} 0 {STEP}\n"
            + "let duty_steps = length(time)\nprint duty_steps\n"
            + (probe_lines(net_text) if mc else "")
            + "wrdata out.dat v(ob)\n.endc\n.end\n")
    rd = wd / name
    (rd / "out.dat").unlink(missing_ok=True)
    r = run(body, rd, name)
    try:
        t, (v,) = spice.read_wrdata(rd / "out.dat")
        d, d1, d2 = measure.duty_cycles(t, v, vdd / 2, settle, NCYC)
        pr = [r[f"p_{i}"] for i in range(4)] if mc else None
        # the output's frequency over the measured periods
        e = measure.crossings(t, v, vdd / 2, rising=True)
        e = e[e > settle][:NCYC + 1]
        f_out = NCYC / (e[-1] - e[0])
    except ValueError as e:
        if "whole periods" in str(e):
            raise ShortRun(f"{name}: {e}")
        raise BenchError(f"{name}: {e}")
    except OSError as e:
        raise BenchError(f"{name}: {e}")
    except KeyError as e:
        raise BenchError(f"{name}: missing measure {e}")
    return 100 * d, 100 * d1, 100 * d2, pr, f_out


def settled_duty(*a, **k):
    """duty_run, repeated once with twice the settling where the halves differ by more
    than HALF_TOL; fails if they still do.  Returns (duty, halves' difference, settling,
    draws, the output's frequency, whether it was repeated)."""
    settle = k.pop("settle", SETTLE_SEED)
    for attempt in (1, 2):
        retried = attempt > 1
        try:
            d, d1, d2, pr, am = duty_run(*a, settle=settle, **k)
        except ShortRun:
            # a seed whose bias slows its ring past F_LOW of the band's nominal frequency:
            # the same run with a window for half that frequency
            k["fe"] *= 0.5
            k["low"], k["extra"] = None, 2.5
            d, d1, d2, pr, am = duty_run(*a, settle=settle, **k)
        if abs(d2 - d1) <= HALF_TOL:
            return d, abs(d2 - d1), settle, pr, am, retried
        settle *= 2
    raise BenchError(f"{a[7]}: halves {d1:.3f} / {d2:.3f} % after {settle / 2e-9:.1f} ns")


def setup(mode, corner, out):
    corner = os.environ.get("SIGNOFF_CORNER", corner)
    wd = Path(os.environ.get("SIGNOFF_DIR") or out or spice.ROOT / "build" / mode / corner)
    wd = wd.resolve()
    cells = None if os.environ.get("SIGNOFF_HEADER") else ["vco", "bias", "div2", "outbuf"]
    hdr, net, par = spice.corner_files(wd, corner, cells)
    hdr, net = Path(hdr).resolve(), Path(net).resolve()
    folded, n0, n1 = spice.fold_units(net.read_text())
    net_f = (wd / "cells_folded.spice").resolve()
    net_f.write_text(folded)
    return corner, wd, hdr, net, net_f, par


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def common(hdr, net_f, wd, vdd, targets):
    """Steps 1 and 2 (nominal, folded): gates, bands."""
    g = bias_dc(hdr, net_f, wd, vdd, 0, "bias_dc")
    g["nodeset"] = op_nodeset(wd / "bias_dc" / "op.raw")
    bands, nruns = find_bands(hdr, net_f, wd, vdd, g, targets)
    print(f"vmid_v = {g['vt']:.5f}")
    for x in GATES:
        print(f"{x}_v = {g[x]:.5f}")
    for ft, (c, f, _) in bands.items():
        print(f"band_{ft / 1e9:.0f}g = {c}")
        print(f"f_band_{ft / 1e9:.0f}g_ghz = {f / 1e9:.4f}")
    print(f"band_runs = {nruns}")
    return g, bands


def duty_mode(corner, wd, hdr, net, net_f, par):
    vdd = par["vdd"]
    seeds = int(os.environ.get("SIGNOFF_MC_SEEDS")
                or modelbench.corner_values(par)["mc_seeds"])
    if SEEDS_LIMIT:
        seeds = min(seeds, SEEDS_LIMIT)
    g, bands = common(hdr, net_f, wd, vdd, TARGETS)
    res, nom = {}, {}

    # the seeds' bias DC on the gates' DC cone (osc.dc_cone: every transistor and resistor
    # with a channel on a node that sets the four gates, grown through the gates of what it
    # keeps; vtok's comparators, the pump's reference copy and the force mux drop out), vt
    # from a source at the nominal vmid (a ladder tap: no mismatch draw sets it); its
    # nominal gates must be the whole bias's within CONE_TOL
    text = net.read_text()
    cone, kept, n_all = osc.dc_cone(text, "bias", list(GATES))
    cone = cone.replace("bias_cone", "bias_gates")
    cnet = (wd / "cells_gates_cone.spice").resolve()
    cnet.write_text(text + "\n* generated by benches/duty.py: the bias's DC cone of its four "
                    "gates, for the seeds\n" + cone)
    g0 = bias_dc(hdr, cnet, wd, vdd, 0, "cone_nominal", nodeset=g["nodeset"],
                 cell="bias_gates", vt=g["vt"])
    dev = max(abs(g0[x] - g[x]) for x in GATES)
    print(f"seeds' bias DC: the gates' cone, {kept} of the bias's {n_all} transistors and "
          f"resistors")
    print(f"cone_nominal_dev_mv = {dev * 1e3:.4f}")
    if dev > CONE_TOL:
        raise BenchError(f"the gates' cone's nominal gates are {dev * 1e3:.3f} mV off the "
                         f"whole bias's")

    def nominal(ft):
        c, f, ic = bands[ft]
        return ft, settled_duty(hdr, net, wd, vdd, c, g, ic, f"nom_{ft / 1e9:.0f}g", mc=0,
                                fe=f)

    def seed(k):
        gk = bias_dc(hdr, cnet, wd, vdd, 0, f"s{k:02d}_bias", mc=1, seed=k,
                     nodeset=g["nodeset"], cell="bias_gates", vt=g["vt"])
        out = {}
        ratio = None
        for ft in TARGETS[::-1]:          # 7.0 GHz first: its run gives the seed's ring speed
            c, f, ic = bands[ft]
            if ratio is None:
                out[ft] = settled_duty(hdr, net, wd, vdd, c, gk, ic,
                                       f"s{k:02d}_{ft / 1e9:.0f}g", mc=1, seed=k, fe=f)
                ratio = out[ft][4] / f
            else:
                # the seed's bias moves every band's frequency by about the same ratio:
                # a window of NCYC + 1.5 periods at 0.95 of that (a short one is rerun)
                out[ft] = settled_duty(hdr, net, wd, vdd, c, gk, ic,
                                       f"s{k:02d}_{ft / 1e9:.0f}g", mc=1, seed=k,
                                       fe=f * ratio, low=F_TIGHT, extra=1.5)
            if out[ft][3] != gk["probes"]:
                raise BenchError(f"seed {k}: the draws of deck B ({out[ft][3]}) are not "
                                 f"deck A's ({gk['probes']})")
        return k, gk, out
    with ThreadPoolExecutor(max(1, JOBS)) as ex:
        nom.update(ex.map(nominal, TARGETS))
        for k, gk, out in ex.map(seed, range(1, seeds + 1)):
            res[k] = out
            print(f"seed {k}: vbn {gk['vbn']:.5f} vbp {gk['vbp']:.5f} vfn {gk['vfn']:.5f} "
                  f"vfp {gk['vfp']:.5f} V; duty " + ", ".join(
                      f"{ft / 1e9:.0f} GHz {out[ft][0]:.3f} %" for ft in TARGETS), flush=True)
    for ft in TARGETS:
        print(f"nominal_duty_{ft / 1e9:.0f}g_pct = {nom[ft][0]:.4f}")
    allv = [(res[k][ft][0], k, ft) for k in res for ft in TARGETS]
    mn, mx = min(allv), max(allv)
    print(f"min_pct = {mn[0]:.4f}")
    print(f"min_seed = {mn[1]}")
    print(f"min_band_ghz = {mn[2] / 1e9:.1f}")
    print(f"max_pct = {mx[0]:.4f}")
    print(f"max_seed = {mx[1]}")
    print(f"max_band_ghz = {mx[2] / 1e9:.1f}")
    for ft in TARGETS:
        d = np.array([res[k][ft][0] for k in res])
        print(f"mean_{ft / 1e9:.0f}g_pct = {d.mean():.4f}")
        print(f"sigma_{ft / 1e9:.0f}g_pct = {d.std(ddof=1):.4f}")
    print(f"seeds = {len(res)}")
    print(f"halves_diff_max_pct = "
          f"{max(v[1] for k in res for v in res[k].values()):.4f}")
    print(f"runs_longer_settling = "
          f"{sum(1 for k in res for v in res[k].values() if v[5])}")


def check_mode(corner, wd, hdr, net, net_f, par):
    """The held gates against the whole deck (the bias in the transient), nominal, folded,
    each band: the whole deck starts from its operating point with the ring stopped and
    runs SETTLE_RUN + the settled duty's window; the held-gate duty as in the duty mode."""
    vdd = par["vdd"]
    g, bands = common(hdr, net_f, wd, vdd, TARGETS)
    text = net_f.read_text()
    worst = 0.0
    for ft in TARGETS:
        c, f, ic = bands[ft]
        d_h = settled_duty(hdr, net_f, wd, vdd, c, g, ic, f"chk_held_{ft / 1e9:.0f}g", mc=0,
                           fe=f)[0]
        tstop = SETTLE_RUN + (NCYC + 2.5) / (0.9 * f)
        body = (osc.head(hdr, net_f) + supplies()
                + "ven en 0 pwl(0 0 20p 0 30p {vdd})\n"
                + ring_lines(text, c, vdd)
                + osc.bias_line(text, en="vddb", ring_en="en", vdd="vddb", fsel0="vddb",
                                fsel1="0") + "\n"
                + "evt vt 0 vf 0 1\nnload iref iref 0 0 nmos_rvt l=20n nfin=2 delvtrand=0\n"
                + f".option method=trap {SHUNT}\n.control\ntran {STEP} {tstop:.4e} 0 {STEP}\n"
                + "let duty_steps = length(time)\nprint duty_steps\n"
                + "wrdata out.dat v(ob) v(out)\n.endc\n.end\n")
        name = f"chk_full_{ft / 1e9:.0f}g"
        run(body, wd / name, name)
        try:
            t, (v, vr) = spice.read_wrdata(wd / name / "out.dat")
            d, d1, d2 = measure.duty_cycles(t, v, vdd / 2, SETTLE_RUN, NCYC)
            e = measure.crossings(t, vr, vdd / 2, rising=True)
            e = e[e > SETTLE_RUN]
            f_full = NCYC / (e[NCYC] - e[0])
        except (OSError, ValueError, IndexError) as err:
            raise BenchError(f"{name}: {err}")
        tag = f"{ft / 1e9:.0f}g"
        print(f"check_{tag}_held_pct = {d_h:.4f}")
        print(f"check_{tag}_full_pct = {100 * d:.4f}")
        print(f"check_{tag}_full_halves_diff_pct = {100 * abs(d2 - d1):.4f}")
        print(f"check_{tag}_diff_pct = {100 * d - d_h:.4f}")
        print(f"check_{tag}_f_full_over_held = {f_full / f:.5f}")
        worst = max(worst, abs(100 * d - d_h))
    print(f"check_diff_max_pct = {worst:.4f}")
    if worst > CHECK_TOL:
        raise BenchError(f"held gates against the whole deck: {worst:.4f} % > {CHECK_TOL} %")


def gate_mode(corner, wd, hdr, net, net_f, par):
    vdd = par["vdd"]
    g, bands = common(hdr, net_f, wd, vdd, TARGETS[-1:])
    c, f, ic = bands[TARGETS[-1]]
    per = 1 / f
    text = net_f.read_text()

    def phase(k):
        te = T_ENTRY + k * per / NPHASE
        ts = te + T_STOP
        tr = ts + T_OFF
        tx = tr + T_RESTART + k * per / NPHASE
        tstop = tx + (NAFTER + 4) * per
        body = (osc.head(hdr, net_f) + supplies()
                + f"ven en 0 pwl(0 {{vdd}} {ts:.5e} {{vdd}} {ts + T_EDGE:.5e} 0 "
                + f"{tr:.5e} 0 {tr + T_EDGE:.5e} {{vdd}})\n"
                + f"voen oen 0 pwl(0 {{vdd}} {te:.5e} {{vdd}} {te + T_EDGE:.5e} 0 "
                + f"{tx:.5e} 0 {tx + T_EDGE:.5e} {{vdd}})\n"
                + held_gates(g) + ring_lines(text, c, vdd, oen="oen") + ic
                + f".option method=trap {SHUNT}\n.control\ntran {STEP} {tstop:.4e} 0 {STEP}\n"
                + "let duty_steps = length(time)\nprint duty_steps\n"
                + "wrdata out.dat v(ob)\n.endc\n.end\n")
        name = f"phase{k:02d}"
        run(body, wd / name, name)
        try:
            t, (v,) = spice.read_wrdata(wd / name / "out.dat")
        except (OSError, ValueError) as err:
            raise BenchError(f"{name}: out.dat: {err}")
        # the output period before the entry
        e = measure.crossings(t, v, vdd / 2, rising=True)
        pre = e[e < te]
        if len(pre) < 2:
            raise BenchError(f"{name}: undecidable: {len(pre)} output edges before the entry")
        p_out = (pre[-1] - pre[0]) / (len(pre) - 1)
        post = e[e > tx]
        if len(post) < NAFTER:
            raise BenchError(f"{name}: undecidable: {len(post)} output edges after the exit, "
                             f"{NAFTER} needed")
        ps = measure.pulses(t, v, vdd, te - 2 * per, t[-1])
        if not any(p[1] > tx for p in ps) or not any(p[2] < te + per for p in ps):
            raise BenchError(f"{name}: undecidable: no whole pulse around the entry or "
                             "after the exit")
        return k, p_out, [(kind, a, b, w, s,
                           "entry" if b < ts else ("exit" if a > tr else "standby"))
                          for kind, a, b, w, s in ps], (te, ts, tr, tx)
    with ThreadPoolExecutor(max(1, JOBS)) as ex:
        res = list(ex.map(phase, range(NPHASE)))
    wmin = smin = None
    for k, p_out, ps, _ in res:
        for kind, a, b, w, s, side in ps:
            wp, sp = 100 * w / p_out, 100 * s / vdd
            if wmin is None or wp < wmin[0]:
                wmin = (wp, k, side, kind)
            if smin is None or sp < smin[0]:
                smin = (sp, k, side, kind)
        nw = min(100 * q[3] / p_out for q in ps)
        ns = min(100 * q[4] / vdd for q in ps)
        print(f"phase {k:2d}: {len(ps)} pulses, narrowest {nw:.2f} %, smallest swing "
              f"{ns:.2f} %, output period {p_out * 1e12:.3f} ps", flush=True)
    print(f"min_width_pct = {wmin[0]:.3f}")
    print(f"min_width_phase = {wmin[1]}")
    print(f"min_width at {wmin[2]}, {wmin[3]} pulse")
    print(f"min_swing_pct = {smin[0]:.3f}")
    print(f"min_swing_phase = {smin[1]}")
    print(f"min_swing at {smin[2]}, {smin[3]} pulse")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("mode", choices=("duty", "gate", "check"))
    ap.add_argument("--corner", default="tt_0p70v_25c")
    ap.add_argument("--out", default=None)
    ap.add_argument("--seeds", type=int, default=None,
                    help="by hand: the first N seeds only (not for signoff)")
    a = ap.parse_args()
    global SEEDS_LIMIT
    SEEDS_LIMIT = a.seeds
    spice.background()
    t0, c0 = time.time(), cpu_children()
    try:
        args = setup(a.mode, a.corner, a.out)
        {"duty": duty_mode, "gate": gate_mode, "check": check_mode}[a.mode](*args)
    except (spice.SimError, BenchError, osc.BenchError) as e:
        print(f"FAILED: {e}")
        return 1
    print(f"runs = {RUNS.n}")
    print(f"steps = {RUNS.steps}")
    print(f"run_seconds = {RUNS.seconds:.1f}")
    print(f"bench_cpu_seconds = {cpu_children() - c0:.1f}")
    print(f"bench_wall_seconds = {time.time() - t0:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
