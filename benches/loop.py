#!/usr/bin/env python3
"""loop: the whole Elaqon transistor deck at N 14, 7.0 GHz, corrects a starting phase error,
compared cycle by cycle with the sampled model started from the deck's own state (N1).

Signoff's bench `loop` is `python3 benches/pll.py loop`, which calls main() here with
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER set. By hand:
`python3 benches/loop.py --corner tt_0p70v_25c [--plot PNG] [--decks-only]`
(`--replot RUN_DIR --plot PNG`: the PNG from a finished run's folder, no simulation;
`--exit`: the exit mode, step 7 below, signoff's bench `exit` through
`python3 benches/pll.py exit`); `--behav
vco,pfd` (or `all`) takes blocks from behav/ instead of cells/. Every run is nominal
(mc = 0) with parallel unit instances folded into one device each (spice.fold_units).

Every figure comes from this run's own simulations at its corner:

1. levels: the bias's force levels vlo, vmid, vhi (vf at fsel 00, 01, 10), its ladder's
   vtok taps and the pump reference iref into the pump's diode, by DC.
2. band: ring + bias, loaded by the real div2 and outbuf inputs, vt held: two bands at
   vmid locate the band for 7.0 GHz (1/f is nearly straight in the bank code); the
   candidates then run at vlo, vmid and vhi, and the band whose 7.0 GHz point lies nearest
   vmid is taken (as the model's lock point is defined). Its counts at vlo and vhi give the
   pump code by the trim rule (model.linear.trim_code, G0 and W of rtl/elaqon_ctrl.sv:
   doc/notes/loop-sizing.md). One more run at the lock point and +-20 mV gives the preset
   vt and the local Kv the model uses there (N1), and the time constant with which the
   ring's frequency follows a vt step (ring_lag_ps: the model's tau_ring).
3. pump: cp + lf + pfd at that code (iref as the bias sources it into the pump's diode, by
   the levels deck), the filter preset at the lock point: the release kick (pump_en,
   pfd_rst and hold released together, no edge), a comparison one period after the
   release (the pump's own settling after pump_en: pump_release_excess_pct, a
   diagnostic), then, settled, the charge per cycle with the pfd's two inputs together,
   fb 50 ps late and 50 ps early: the pair's charge q_pair, the up and down currents as
   the pulses deliver them, and the reset pulse t_reset.  Before the settled comparisons,
   a known charge put into vt and taken out again gives the vt node's own capacitance
   c_vt (drains and wires beside C2), with which every charge is counted and which the
   model's C2 carries (C2 + c_vt).
4. restart: the whole deck with the loop held and vt on its preset, the ring started: the
   time from ring_en to the first fb edge, the ring's frequency there (f0, with the full
   bias and loads), the divider's delay t_div (fb edge 2 after ring edge 2N) and refbuf's
   delay t_refbuf.  The whole deck runs in steps of at most 1 ps (MAXSTEP), as the band
   decks; with 2 ps its ring ran ~3.5 MHz slower at the same vt (trapezoidal integration's
   frequency error; doc/notes/loop-lock-corners-ff-tail.md) and the pump's charge a
   comparison was up to 0.018 fC off (doc/notes/loop-fit-damping-step.md).  The restart deck runs
   twice: at the lock-point deck's vt, then at vt moved by (7.0 GHz - f0)/Kv; the second
   run's vt is the preset (the whole deck's own lock point) and its f0, t_div and latency
   are the loop's.
5. loop: the whole deck again, the reference placed so that the first comparison sees a
   phase error of PHASE0 (70 ps, within 60-80 ps), pfd_rst, pump_en and hold released
   together T_PIN after the reference edge before it (as the logic and the model release
   them). Sign rule: fb late (positive error: the pump first raises vt) when the lock
   point lies below vmid, fb early when above, so that vt's excursion while the loop
   corrects heads towards vmid, away from the nearer vtok trip. SETTLE + LAST comparisons.
6. model: model.zloop.run_loop from the deck's own start: its first measured edge, the
   preset vt and f0, the same code, the nominal pair (q_pair, the currents, t_reset), the
   kick, the filter of cells/lf.sp with the corner's spreads, t_div, the ring's lag.

7. exit (design review D9, P4; the third mode): steps 1-4 and the model bench's held-node
   leakage deck (benches/lib/blockdecks.py leakage), then the whole deck from the preset,
   the reference placed so that the first comparison sees ~0 ps (within 10 ps), released as
   in 5.  EXIT_LOCKED (4) comparisons, then a standby entry decided at the next refck edge
   and the exit in the logic's pin order (exit_schedule: rtl/seq.sv's S_STBY, the pump's
   pins through elaqon_ctrl's falling-edge flop), each pin T_PIN after its edge.  While the
   ring is stopped, the held filter moves by the droop of a 10 us standby, i_leak T/(C1 +
   C2 + c_vt) (the model's own figure from the leakage deck), as charge into vt and into
   C1's node in proportion (Loop.exit_deck); the exit is decided EXIT_HOLD edges after the
   ring stops.  Then EXIT_CMP (80) comparisons.  Beside it model.zloop.run_loop from the
   deck's own first edge after the exit (its error, and vt just before the release; the
   band curve scaled through the restart deck's f0 at the preset, as in 6).  Prints
   exit_edge_err_ps (the largest |deck - model| edge error from comparison EXIT_FROM (10)
   after the exit on), exit_relock_err_pct (100 |deck relock / model relock - 1|, each from
   the exit, two periods before the first comparison after it, to the phase within 10 ps
   and held: model.measure.settle_time), relock_deck_ns, relock_model_ns, first_edge_ps,
   droop_mv, and the steps and seconds of every simulation; exits 1 where a figure cannot
   be measured.

Every deck starts the same way (doc/notes/outbuf-rest-level.md): a start run ramps the
supply from zero in a transient with every reset held (ring stopped, divider disarmed, pfd
in reset, pump off, filter held, vt on its preset), in steps of at most 2 ps, until every
latch has resolved; the deck itself then solves its operating point by Newton from that
state (.nodeset on every node), which also settles the bias's slow filter.

It prints phase_error_ps (largest |refck - fb| over the last 64 comparisons), power_mw
(supply power over them), spur_dbc (the larger 500 MHz sideband of clk_out over them),
step_error_pct (the largest difference of the deck's and the model's phase errors,
comparison by comparison, as a share of the model's largest), the fit (fit_gain_err_pct,
fit_damping_err_pct: the loop gain and damping fitted to the model's first FIT_CYCLES
comparisons against those fitted to the deck's), the start, the codes and the measured
block figures, and the steps and seconds of every simulation. A simulation that fails or
a figure that cannot be measured makes it exit non-zero.
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import spice  # noqa: E402
from model import measure  # noqa: E402

FREF = 500e6
TREF = 1 / FREF
F_TARGET = 7.0e9
N = 14
RATIO = (1, 0)           # (ratio1, ratio0) = 10: divide by 7 after the divide-by-2
import modelbench as _mb  # noqa: E402
G0, W = _mb.rtl_constants()["g0"], _mb.rtl_constants()["w"]   # the trim rule: code =
                         # round(G0/(count_hi - count_lo)), W cycles a count (rtl/elaqon_ctrl.sv)
VLO_N, VMID_N, VHI_N = 0.25, 0.35, 0.45   # the force levels at 0.7 V (a share of the supply):
                                          # only to locate the band before levels are read
VT_STEP = 20e-3          # the band run about the lock point: +-20 mV (N1)
PHASE0 = 70e-12          # the starting phase error's size, within 60-80 ps (N1)
PHASE0_LIMITS = (60e-12, 80e-12)
T_PIN = 50e-12           # the logic's pins change this long after the refck edge (model.zloop)
SETTLE = 16              # comparisons before the judged ones: the model at the sized loop
                         # (26 MHz, 0.7 dB) overshoots by ~5 ps near comparison 11 and is
                         # within 3 ps of its end from ~46 on: the judged window holds the
                         # tail of the correction, as lock must
LAST = 64                # comparisons judged at the end
FIT_CYCLES = 40          # comparisons the fit reads from the start
PROBE = 50e-12           # the pump deck's edge offset
STEP = "1p"
MAXSTEP = "1p"           # 140 steps a 7 GHz cycle: at 2 ps the pump charge a comparison was up to
                         # 0.018 fC off (doc/notes/loop-fit-damping-step.md); 3 ps stalls the solver
I_INJ = 10e-6            # the pump deck's charge injection into vt: 10 uA, a trapezoid
INJ_WIDTH = 100e-12      # of 100 ps from its start to its fall's start, 10 ps edges:
INJ_EDGE = 10e-12        # Q_INJ 1 fC, near what a comparison of 50 ps puts in
Q_INJ = I_INJ * INJ_WIDTH
PUMP_STEP = "1p"         # the pump deck's largest step: with 2 ps it stopped at ff_0p735v_m40c
                         # ('Timestep too small', node iref; doc/notes/loop-pump-deck.md)
T_RAMP = 1e-9            # the start run's supply ramp
T_START = 3e-9           # the start run's length: the ramp, then 2 ns for the latches
START_STEP = "2p"        # its largest step (doc/notes/outbuf-rest-level.md)
SEG_FIRST = 2.5e-9       # band runs: the first vt segment (the ring starts at 20 ps) ...
SEG = 2.0e-9             # ... and each later one; the ring's frequency settles with
SEG_READ = 0.8e-9        # ~0.25 ns after a vt step; read over each segment's last 0.8 ns
RSHUNT = (1e9, 1e8)      # the shunt from every node (ohm): 1 Gohm (doc/notes/loop-step-size.md),
                         # 0.1 Gohm only to find an operating point that 1 Gohm then keeps
                         # (doc/notes/loop-restart-op-ss-cold.md, loop-rshunt-leak.md)
OP_FAILED = re.compile(r"(?i)operating point could not|initial timepoint|transient op failed")
JOBS = int(os.environ.get("ELAQON_JOBS", "2"))   # ngspice processes at once, as
                                                 # benches/lib/blockdecks.py reads it

# the exit deck (design review D9, P4)
EXIT_LOCKED = 4          # comparisons locked before the standby entry is decided
EXIT_HOLD = 7            # refck edges from the ring's stop to the exit's (the standby): the
                         # hold switch's kick on vt at the entry (+1.4 mV at ss_0p665v_125c)
                         # relaxes into C1 with tau2 = R1 C1 C2/(C1 + C2), 4.7 ns there; with
                         # 3 edges vt still stood 0.13 mV above C1's node at the release
                         # (doc/notes/loop-exit-deck.md), with 7 ~0.02 mV, as after 10 us
EXIT_CMP = 80            # comparisons after the exit
EXIT_FROM = 10           # exit_edge_err_ps: from this comparison after the exit on
EXIT_START_MAX = 10e-12  # the phase-aligned start's first comparison: within +-10 ps
T_STBY = 10e-6           # the standby whose droop the hold applies (the relock row's)
RELOCK_BOUND = _mb.PHASE_BOUND   # relock: phase within 10 ps, held (modelbench.relock_figures)
EXIT_INJ_EDGE = 20e-12   # the vt step's current trapezoid: 20 ps edges, 400 ps top
EXIT_INJ_FLAT = 400e-12


def _out_wait():
    """OUT_WAIT of the logic (rtl/elaqon_ctrl.sv's parameter default): cycles from out_en
    low to the pump's pins at a standby entry."""
    text = (spice.ROOT / "rtl" / "elaqon_ctrl.sv").read_text()
    m = re.search(r"parameter\s+int\s+OUT_WAIT\s*=\s*(\d+)", text)
    if not m:
        raise RuntimeError("rtl/elaqon_ctrl.sv: no parameter OUT_WAIT")
    return int(m.group(1))


OUT_WAIT = _out_wait()


class BenchError(RuntimeError):
    """A figure that the bench's own runs do not give."""


BAND_BITS, GAIN_BITS = 5, 6    # band0..band4 (bands 0..31), gain0..gain5 (codes 0..63)


def bits(code, n):
    if not 0 <= code < 1 << n:
        raise BenchError(f"code {code} does not fit {n} bits")
    return [(code >> i) & 1 for i in range(n)]


def pin_levels(d, band, gain):
    """The static code pins (band, gain, ratio) on a Drive."""
    for i, b in enumerate(bits(band, BAND_BITS)):
        d.level(f"band{i}", f"band{i}", b)
    for i, b in enumerate(bits(gain, GAIN_BITS)):
        d.level(f"gain{i}", f"gain{i}", b)
    d.level("ratio0", "ratio0", RATIO[1])
    d.level("ratio1", "ratio1", RATIO[0])


def ring_loads():
    """The ring node's loads of the whole deck: div2's and outbuf's inputs."""
    return ("xld2 ck vdd q2 vdd 0 div2\n"
            "xldo ck vdd ring_en ob vdd 0 outbuf\n"
            "Cldo ob 0 {cload}\n")


class Drive:
    """The sources of a deck, written for one of two runs.

    start=True: the start run.  The supply ramps from zero over T_RAMP; every pin sits
    at its t = 0 level as a share of the supply (a VCVS on vdd), so that no input ever
    stands above the supply.  start=False: the deck's own run, the supply constant and
    each pin its piecewise-linear waveform."""

    def __init__(self, vdd, start):
        self.vdd, self.start, self.lines = vdd, start, []

    def supply(self):
        self.lines.append(f"Vdd vdd 0 pwl(0 0 {T_RAMP:.3e} {self.vdd})" if self.start
                          else f"Vdd vdd 0 {self.vdd}")

    def level(self, name, node, frac):
        """A static pin at frac of the supply."""
        self.lines.append(f"E{name} {node} 0 vdd 0 {frac:.6g}")

    def wave(self, name, node, pts):
        """A pin that moves: pts are (time, share of the supply) pairs, the first at t = 0."""
        if self.start:
            self.level(name, node, pts[0][1])
        else:
            self.lines.append(f"V{name} {node} 0 pwl("
                              + " ".join(f"{t:.6e} {f * self.vdd:.6g}" for t, f in pts) + ")")

    def step(self, name, node, t0, f0, f1, edge=10e-12):
        self.wave(name, node, [(0, f0), (t0, f0), (t0 + edge, f1)])

    def smooth(self, name, node, t0, period, edge):
        """A clock of `period` through vdd/2 rising at t0 + n period, vdd/2 (1 + tanh(k
        sin(2 pi (t - t0)/period))), its 10-90 % edge `edge`: no corners, so no breakpoints
        (a pulse source's corners stall the whole deck: doc/notes/loop-reference-source.md).
        In the start run it stands at its t = 0 level."""
        w = 2 * np.pi / period
        k = 2 * np.arctanh(0.8) / (w * edge)
        if self.start:
            self.level(name, node, 0.5 * (1 + np.tanh(k * np.sin(w * (0 - t0)))))
        else:
            self.lines.append(f"B{name} {node} 0 V={{v(vdd)/2*(1+tanh({k:.5f}*sin({w:.8e}"
                              f"*(time-{t0:.6e}))))}}")

    def text(self):
        return "\n".join(self.lines) + "\n"


def seg_pts(vts, vdd):
    """vt held at each value of vts in turn (SEG_FIRST, then SEG each): pwl points, and the
    windows [t0, t1] in which each segment's frequency is read."""
    pts, wins, t = [(0.0, vts[0] / vdd)], [], 0.0
    for i, v in enumerate(vts):
        t_end = t + (SEG_FIRST if i == 0 else SEG)
        if i:
            pts += [(t, vts[i - 1] / vdd), (t + 20e-12, v / vdd)]
        wins.append((t_end - SEG_READ, t_end))
        t = t_end
    return pts, wins, t


def lf_values(blocks, p):
    """R1, C1 and C2 of the lf cell in the netlist, times the corner's spreads."""
    lf = spice.subckts(blocks).get("lf")
    if lf is None:
        raise BenchError("no lf cell in the netlist")
    out = {}
    for line in lf.splitlines():
        f = line.split("$")[0].split()
        if f and f[0].upper() in ("R1", "C1", "C2"):
            expr = f[3].strip("{}").lower()
            val, _, spread = expr.partition("*")
            out[f[0].lower()] = spice.si(val) * float(p[spread.strip()])
    if set(out) != {"r1", "c1", "c2"}:
        raise BenchError(f"lf: R1, C1, C2 not all found ({sorted(out)})")
    return out


def ring_lag(edges, vts, vdd):
    """The time constant with which the ring's frequency follows a vt step (the bias's
    fine path, its vt transconductor to vfn and vfp), from a band run's segments: after each step, the first-order
    lag fitted to the ring's periods to the segment's end (model.measure.step_lag).  The
    mean over the steps (s): the model's tau_ring."""
    _, wins, _ = seg_pts(vts, vdd)
    taus = []
    for i in range(1, len(vts)):
        try:
            taus.append(measure.step_lag(edges, wins[i - 1][1], wins[i][1]))
        except ValueError as e:
            raise BenchError(f"ring lag, step {i}: {e}") from e
    return float(np.mean(taus))


def pchip_lock(vts, fs, f=F_TARGET):
    """The vt where a band's measured points (monotone cubic through them, straight beyond)
    reach f, and the local slope there."""
    from scipy.interpolate import PchipInterpolator
    order = np.argsort(vts)
    v, y = np.asarray(vts, float)[order], np.asarray(fs, float)[order]
    if np.any(np.diff(y) <= 0):
        raise BenchError(f"band curve not rising with vt: {list(zip(v, y))}")
    if f < y[0]:
        s = (y[1] - y[0]) / (v[1] - v[0])
        return v[0] + (f - y[0]) / s, s
    if f > y[-1]:
        s = (y[-1] - y[-2]) / (v[-1] - v[-2])
        return v[-1] + (f - y[-1]) / s, s
    c = PchipInterpolator(v, y)
    vv = np.linspace(v[0], v[-1], 20001)
    x = float(np.interp(f, c(vv), vv))
    return x, float(c.derivative()(x))


class Loop:
    def __init__(self, workdir, corner, behav):
        self.dir = Path(workdir).resolve()
        self.hdr, net, self.p = spice.corner_files(self.dir, corner)
        self.net = Path(net).resolve()
        self.corner = self.p["corner"]
        self.vdd = self.p["vdd"]
        # nominal runs (mc = 0): parallel unit instances fold into one device each (R14)
        self.blocks, self.dev_before, self.dev_after = spice.fold_units(
            spice.block_netlist(net, behav))
        self.lf = lf_values(self.blocks, self.p)
        self.log = []
        self.edges = {}
        self.rshunt = {}            # deck -> the shunt its operating point solved with
        self.op_retry = {}          # deck -> 1 where its Newton started from op_from's state
        self.shunt = RSHUNT[0]      # the largest shunt a deck is run with

    def deck(self, title, body, method="trap", rshunt=RSHUNT[0]):
        return (f"* {title}\n.include {self.hdr}\n.param mc=0\n{self.blocks}\n"
                f".include {spice.ROOT / 'cells' / 'elaqon_pll.sp'}\n"
                f".option method={method} rshunt={rshunt:g}\n{body}\n.end\n")

    def sim(self, name, body, method="trap", rshunt=RSHUNT[0]):
        t0 = time.time()
        vals = spice.run(self.deck(name, body, method, rshunt), self.dir / name, name=name)
        pts, sec = spice.rusage((self.dir / name / f"{name}.log").read_text())
        self.log.append((name, pts, sec, time.time() - t0))
        return vals

    def started(self, name, circuit, drive, analysis, shunt_of=None, save_op=False,
                op_from=None):
        """Run a deck from its start (doc/notes/outbuf-rest-level.md).

        circuit: the deck's instances and fixed elements; drive(start) returns its
        sources (a Drive's text) for the start run or for the deck's own run; analysis: the
        .tran line and .control block.  The start run `NAME_start` ramps the supply from
        zero with the resets held (uic: no operating point is solved, every node begins at
        zero with the supply) and runs T_START in steps of at most START_STEP (larger
        steps lose Newton where the latches resolve, part way up the ramp); its last point
        becomes the deck's .nodeset, from which the deck's own operating point is solved by
        Newton (the bias's coarse filter, ~1 us, is settled there, not in the start run).
        Rshunt (1 Gohm a node) gives the stacks' near-floating nodes a DC path, as in every
        loop deck (doc/notes/loop-step-size.md).

        save_op: the deck also solves and writes its operating point (op.raw) before its
        transient.  op_from: where no shunt finds the operating point from the start run's
        state, Newton tries again from that deck's operating point (a deck of the same
        circuit a little elsewhere: the preset moved by < 1 mV); the bench prints
        op_retry_NAME = 1 where it did.  doc/notes/loop-lock-corners-ff-tail.md."""
        self.sim(f"{name}_start", circuit + drive(True) + f"""
.tran 1p {T_START:.4e} {T_START - 10e-12:.4e} {START_STEP} uic
.control
run
set filetype=ascii
write start.raw
rusage time tranpoints
.endc
""", method="gear")
        nodeset = self.nodeset(self.dir / f"{name}_start" / "start.raw")
        # the deck's own operating point by Newton from that state, with the 1 Gohm shunts;
        # where it finds none, with 0.1 Gohm (RSHUNT), from the first shunt that solved a
        # deck of the same circuit (`shunt_of`): doc/notes/loop-restart-op-ss-cold.md.
        # Each shunt from the start run's state, then from op_from's operating point.
        shunts = [r for r in RSHUNT if r <= min(self.shunt, self.rshunt.get(shunt_of, RSHUNT[0]))]
        if save_op:
            analysis = analysis.replace(".control\n", ".control\nop\nset filetype=ascii\n"
                                        "write op.raw\n", 1)
        ns2 = None
        if op_from is not None and (self.dir / op_from / "op.raw").exists():
            ns2 = self.nodeset(self.dir / op_from / "op.raw")
        tries = [(rsh, ns, src) for rsh in shunts
                 for ns, src in ((nodeset, 0), (ns2, 1)) if ns is not None]
        for k, (rsh, nset, src) in enumerate(tries):
            try:
                v = self.sim(name, circuit + drive(False) + nset + analysis, rshunt=rsh)
            except spice.SimError as e:
                if k + 1 < len(tries) and OP_FAILED.search(str(e)):
                    continue
                raise
            if rsh != RSHUNT[0] and self.shunt == RSHUNT[0]:
                # solved only with 0.1 Gohm: that shunt is no part of the circuit (it
                # draws ~70 nA from the vt net at tt_0p70v_25c, counting each device's
                # internal nodes: a static phase offset of ~15 ps that the model does not
                # have; doc/notes/loop-rshunt-leak.md), so Newton tries again with 1 Gohm
                # from the operating point just found; where that solves, the deck is run
                # with 1 Gohm (op_retry_NAME = 2)
                w = self.relieve(name, circuit + drive(False), nset, analysis, rsh)
                if w is not None:
                    v, rsh, src = w, RSHUNT[0], 2
            self.rshunt[name] = rsh
            self.op_retry[name] = src
            return v

    @staticmethod
    def nodeset(raw):
        names, vals = spice.read_raw_last(raw)
        ns = [f"v({k})={v:.6f}" for k, v in zip(names, vals)
              if "#" not in k and k.lower() not in ("0", "time")]
        return "".join(".nodeset " + " ".join(ns[i:i + 8]) + "\n"
                       for i in range(0, len(ns), 8))

    def relieve(self, name, text, nset, analysis, rsh):
        """The deck `name`, solved with the shunt rsh, again with RSHUNT[0]: its operating
        point at rsh (deck NAME_op), then the whole deck at RSHUNT[0] with that point as
        its .nodeset (deck NAME_1g), whose folder then replaces NAME's.  None where Newton
        finds no operating point with RSHUNT[0] (the rsh run's folder stays)."""
        self.sim(f"{name}_op", text + nset + ".control\nop\nset filetype=ascii\n"
                 "write op.raw\n.endc\n", rshunt=rsh)
        ns = self.nodeset(self.dir / f"{name}_op" / "op.raw")
        try:
            v = self.sim(f"{name}_1g", text + ns + analysis, rshunt=RSHUNT[0])
        except spice.SimError as e:
            if OP_FAILED.search(str(e)):
                return None
            raise
        shutil.rmtree(self.dir / name)
        (self.dir / f"{name}_1g").rename(self.dir / name)
        return v

    def need(self, vals, keys, where):
        out = []
        for k in keys:
            if k not in vals or not math.isfinite(vals[k]):
                raise BenchError(f"{where}: {k} not measured")
            out.append(vals[k])
        return out

    # -- 1: the bias's levels --------------------------------------------------------
    def levels(self):
        """vf at fsel 00, 01 and 10 (three bias instances, vt at vmid), the ladder's vtok
        taps, and the pump reference iref that the bias sources into the pump's diode (a cp
        instance, pump off), by DC from the deck's start.  Each bias's ring_en is tied to
        its en (no ring here: the DC point is the running ring's), its cal to ground (the
        coarse filters' short open, as after the calibration)."""
        circuit = "".join(f"""
xb{k} vt en en 0 s0{k} s1{k} vf{k} ir{k} vbn{k} vbp{k} vfn{k} vfp{k} vtok{k} vdd 0 bias
""" for k in range(3)) + """
Rir0 ir0 0 20k
Rir2 ir2 0 20k
Vmir ir1 irc 0
xcp 0 vdd 0 vdd 0 0 0 0 0 0 0 irc cpo vdd 0 cp
Vcpo cpo 0 0.35
"""

        def drive(start):
            d = Drive(self.vdd, start)
            d.supply()
            d.level("vt", "vt", VMID_N / 0.7)
            d.level("en", "en", 1)
            for k, (a, b) in enumerate(((0, 0), (1, 0), (0, 1))):
                d.level(f"s0{k}", f"s0{k}", a)
                d.level(f"s1{k}", f"s1{k}", b)
            return d.text()

        v = self.started("levels", circuit, drive, """
.control
op
let lv_vlo = v(vf0)
let lv_vmid = v(vf1)
let lv_vhi = v(vf2)
let lv_tlo = v(xb0.t22)
let lv_thi = v(xb0.t48)
let lv_iref = i(vmir)
print lv_vlo lv_vmid lv_vhi lv_tlo lv_thi lv_iref
.endc
""")
        lo, mid, hi, tlo, thi, iref = self.need(
            v, ["lv_vlo", "lv_vmid", "lv_vhi", "lv_tlo", "lv_thi", "lv_iref"], "levels")
        if not tlo < lo < mid < hi < thi:
            raise BenchError(f"levels out of order: {tlo} {lo} {mid} {hi} {thi}")
        if not 1e-7 < iref < 1e-4:
            raise BenchError(f"levels: iref {iref:g} A")
        return {"vlo": lo, "vmid": mid, "vhi": hi, "vtok_lo": tlo, "vtok_hi": thi,
                "iref": iref}

    # -- 2: the band, the code and the preset from ring + bias runs -------------------
    def osc(self, band, vts, tag):
        """The ring's frequency in `band` at each vt of vts (held in turn, one run): ring +
        bias (iref into 20 kohm), the ring node loaded by the real div2 and outbuf inputs.
        The bias's ring_en is the ring's, as in the chip; its cal is low (the coarse filters'
        short open, as from the end of PLACE on)."""
        v = self.vdd
        pts, wins, tstop = seg_pts(vts, v)
        circuit = f"""
xbias vt en ring_en cal fsel0 fsel1 vf iref vbn vbp vfn vfp vtok vdd 0 bias
Rir iref 0 20k
xvco vbn vbp vfn vfp band0 band1 band2 band3 band4 ring_en ck vdd 0 vco
{ring_loads()}"""

        def drive(start):
            d = Drive(v, start)
            d.supply()
            d.wave("vt", "vt", pts)
            d.level("en", "en", 1)
            d.level("cal", "cal", 0)
            d.level("f0", "fsel0", 0)
            d.level("f1", "fsel1", 0)
            pin_levels(d, band, 16)
            d.step("ren", "ring_en", 20e-12, 0, 1)
            return d.text()

        name = f"osc_{tag}"
        self.started(name, circuit, drive, f"""
.tran 1p {tstop:.5e} 0 1p
.control
run
set wr_singlescale
wrdata osc.dat v(ck)
rusage time tranpoints
.endc
""")
        a = np.loadtxt(self.dir / name / "osc.dat")
        e = measure.crossings(a[:, 0], a[:, 1], v / 2)
        self.edges[name] = e
        out = []
        for t0, t1 in wins:
            try:
                out.append(measure.mean_frequency(e, t0, t1))
            except ValueError as err:
                raise BenchError(f"{name}: {err} in {t0:.3e}-{t1:.3e} s") from err
        return out

    def band_search(self, ex, lv):
        """The band whose 7.0 GHz point lies nearest vmid, its points at vlo, vmid, vhi, the
        trimmed code; then the lock point and +-VT_STEP: the preset vt and the local Kv."""
        s = self.vdd / 0.7
        # two bands at vmid (nominal share) locate the band: 1/f straight in the code
        f8, f24 = [j.result()[0] for j in (ex.submit(self.osc, 8, [VMID_N * s], "b8"),
                                           ex.submit(self.osc, 24, [VMID_N * s], "b24"))]
        slope = (1 / f24 - 1 / f8) / 16
        c = 8 + (1 / F_TARGET - 1 / f8) / slope
        cands = sorted({min(31, max(0, int(math.floor(c)))), min(31, max(0, int(math.ceil(c))))})
        if len(cands) == 1:
            cands = [cands[0], cands[0] + 1 if cands[0] < 31 else cands[0] - 1]
        levels = [lv["vlo"], lv["vmid"], lv["vhi"]]
        curves = {}

        def run(bands):
            jobs = {b: ex.submit(self.osc, b, levels, f"b{b}_lmh") for b in bands}
            for b, j in jobs.items():
                curves[b] = j.result()

        run(cands)
        def nearest():
            lock = {b: pchip_lock(levels, f)[0] for b, f in curves.items()}
            return lock, min(lock, key=lambda b: abs(lock[b] - lv["vmid"]))

        for _ in range(3):          # a neighbour whose lock point may lie nearer vmid
            lock, best = nearest()
            step = abs(np.median(np.diff([lock[b] for b in sorted(lock)])))
            nb = best - 1 if lock[best] > lv["vmid"] else best + 1   # code up: slower band
            if (abs(lock[best] - lv["vmid"]) <= step / 2 or not 0 <= nb <= 31
                    or nb in curves):
                break
            run([nb])
        lock, best = nearest()
        flo, fmid, fhi = curves[best]
        if not flo < F_TARGET < fhi:
            raise BenchError(f"band {best}: 7.0 GHz outside vlo-vhi "
                             f"({flo / 1e9:.4f}-{fhi / 1e9:.4f} GHz)")
        from model.linear import trim_code, count
        code = trim_code(flo, fhi, N, FREF, G0, W)
        v0 = lock[best]
        return {"band": best, "curves": curves, "levels": levels, "v0": v0, "code": code,
                "dcount": count(fhi, N, FREF, W) - count(flo, N, FREF, W),
                "f8": f8, "f24": f24}

    def lock_point(self, band, v0):
        """The band at v0 - VT_STEP, v0, v0 + VT_STEP: the preset (where the cubic through
        them meets 7.0 GHz) and the local Kv."""
        vts = [v0 - VT_STEP, v0, v0 + VT_STEP]
        fs = self.osc(band, vts, f"b{band}_lock")
        vt, kv = pchip_lock(vts, fs)
        if not vts[0] <= vt <= vts[-1]:
            raise BenchError(f"band {band}: 7.0 GHz at {vt:.4f} V, outside the +-20 mV run")
        return vts, fs, vt, kv, ring_lag(self.edges[f"osc_b{band}_lock"], vts, self.vdd)

    # -- 3: the pump pair and the release kick -----------------------------------------
    def pump(self, code, vt, lv):
        """cp + lf + pfd at `code`, iref the bias's (levels deck) from an ideal source, vf at
        vmid, the filter preset at vt (its switch opens 60 ps before the release).  At 1 ns
        pump_en, pfd_rst and hold release together with no edge (the kick); one period
        less T_PIN later, as in the loop deck, a first comparison with fb PROBE late (the
        pump just released); 8 ns later, settled, comparisons every period: three with the
        pfd's inputs together, three with fb PROBE late, three with fb PROBE early.

        The vt node's own capacitance c_vt (the switches' and the pump's drains, wires: what
        the filter's C2 does not hold): in the two periods before the settled comparisons,
        with no edges, an ideal source puts a known charge Q_INJ into vt and then takes it
        out.  Over each of the two periods the charge that C2 vt + C1 vc1 counts falls short
        of what went in by c_vt times the change of vt; the pair's difference cancels the
        node's leakage (the periods are equal):
            c_vt = (2 Q_INJ - (dq+ - dq-)) / (dvt+ - dvt-).
        Every charge is then counted as (C2 + c_vt) vt + C1 vc1 (the filter's total,
        whatever R1 has yet to share), before and after each comparison."""
        v = self.vdd
        t_rel = 1e-9
        t_a = t_rel - T_PIN + TREF               # the comparison just after the release
        t_e = t_a + 4 * TREF                     # the settled comparisons
        offs = [0] * 3 + [PROBE] * 3 + [-PROBE] * 3
        cmps = [(t_a, PROBE)] + [(t_e + k * TREF, x) for k, x in enumerate(offs)]
        # the injection's periods (no edges there): from t_a + 1.5 T and t_a + 2.5 T, one
        # period each, the charge put in (+) and taken out (-) at each one's middle
        # (start, end, the pulse's start, sign)
        inj_win = [(a, a + TREF, a + 0.5 * TREF - 0.5 * INJ_WIDTH, sg)
                   for a, sg in ((t_a + 1.5 * TREF, +1), (t_a + 2.5 * TREF, -1))]
        tstop = cmps[-1][0] + TREF
        circuit = f"""
Iref vdd iref {lv['iref']:.6e}
Vvf vf 0 {lv['vmid']:.6f}
xcp up upb dn dnb gain0 gain1 gain2 gain3 gain4 gain5 pump_en iref cpo vdd 0 cp
xlf cpo vt hold force vf vdd 0 lf
xpfd ref fb pfd_rst up upb dn dnb near vdd 0 pfd
Cldr ref 0 2f
Cldf fb 0 2f
Spre vpre vt spc 0 sw_pre
.model sw_pre sw(vt=0.5 vh=0.01 ron=1 roff=1e16)
"""

        def edges(d, name, node, shifts):
            """The pfd input `node` with a rising edge at each comparison time + its shift,
            ~15 ps edges as refbuf and div567 give them.  A pwl of the clock's phase would
            put corners in the source: instead one smooth clock per shift (all on the grid
            t_a + n T), each passed by a pwl weight that is 1 from a quarter period before
            each of its comparisons to a quarter period before the next period (switching
            while every clock is low)."""
            terms = []
            for j, sh in enumerate(sorted(set(shifts))):
                sel = [(0.0, 0)]
                for (tc, _), x in zip(cmps, shifts):
                    if x != sh:
                        continue
                    for tm, val in ((tc - 0.25 * TREF, 1), (tc + 0.75 * TREF, 0)):
                        if sel[-1][0] >= tm:          # back to back: stay on
                            sel.pop()
                            sel.pop()
                            continue
                        sel += [(tm, sel[-1][1]), (tm + 20e-12, val)]
                d.lines.append(f"Vw{name}{j} w{name}{j} 0 pwl("
                               + " ".join(f"{a:.6e} {b}" for a, b in sel) + ")")
                d.smooth(f"{name}{j}", f"c{name}{j}", t_a + sh, TREF, 15e-12)
                terms.append(f"v(w{name}{j})*v(c{name}{j})")
            d.lines.append(f"B{name} {node} 0 V={{{'+'.join(terms)}}}")

        def drive(start):
            d = Drive(v, start)
            d.supply()
            d.level("force", "force", 0)
            for i, b_ in enumerate(bits(code, GAIN_BITS)):
                d.level(f"gain{i}", f"gain{i}", b_)
            d.step("pump", "pump_en", t_rel, 0, 1)
            d.step("prst", "pfd_rst", t_rel, 1, 0)
            d.step("hold", "hold", t_rel, 1, 0)
            d.level("pre", "vpre", vt / v)
            d.lines.append("Vspc spc 0 1" if start else
                           f"Vspc spc 0 pwl(0 1 {t_rel - 60e-12:.5e} 1 {t_rel - 50e-12:.5e} 0)")
            # the injection into vt (0 through the start run): +I_INJ, then -I_INJ, each a
            # trapezoid at the middle of its period (Q_INJ = I_INJ INJ_WIDTH)
            d.lines.append("Iinj 0 vt 0" if start else "Iinj 0 vt pwl(0 0 " + " ".join(
                f"{t:.6e} {sg * x * I_INJ:.6e}" for _, _, tm, sg in inj_win
                for t, x in ((tm, 0), (tm + INJ_EDGE, 1), (tm + INJ_WIDTH, 1),
                             (tm + INJ_WIDTH + INJ_EDGE, 0))) + ")")
            if start:
                d.level("ref", "ref", 0)
                d.level("fb", "fb", 0)
            else:
                edges(d, "r", "ref", [0] * len(cmps))
                edges(d, "f", "fb", [x for _, x in cmps])
            return d.text()

        c1, c2 = self.lf["c1"], self.lf["c2"]
        # before the release; then before and after each comparison (a period's middle);
        # then the injection's three marks
        marks = [t_rel - 0.1e-9] + [x for tc, _ in cmps
                                    for x in (tc - 0.5 * TREF, tc + 0.5 * TREF)]
        marks += [a for a, _, _, _ in inj_win] + [inj_win[-1][1]]
        meas = "".join(f"meas tran pq_vt{i} find v(vt) at={t:.6e}\n"
                       f"meas tran pq_vc{i} find v(xlf.vc1) at={t:.6e}\n"
                       for i, t in enumerate(marks))
        res = self.started("pump", circuit, drive, f"""
.tran 1p {tstop:.5e} 0 {PUMP_STEP}
.control
run
{meas}set wr_singlescale
wrdata pump.dat v(up) v(dn)
rusage time tranpoints
.endc
""")
        vts, vcs = [], []
        for i in range(len(marks)):
            a, b = self.need(res, [f"pq_vt{i}", f"pq_vc{i}"], "pump")
            vts.append(a)
            vcs.append(b)
        # the vt node's own capacitance from the injection's two periods (the last three
        # marks): the count C2 vt + C1 vc1 falls short of the charge put in by c_vt dvt
        k0 = len(marks) - 3
        dq = [c2 * (vts[k0 + j + 1] - vts[k0 + j]) + c1 * (vcs[k0 + j + 1] - vcs[k0 + j])
              for j in (0, 1)]
        dv = [vts[k0 + j + 1] - vts[k0 + j] for j in (0, 1)]
        if not dv[0] - dv[1] > 0:
            raise BenchError(f"pump: vt did not follow the injected charge ({dv[0]:g}, "
                             f"{dv[1]:g} V)")
        c_vt = (2 * Q_INJ - (dq[0] - dq[1])) / (dv[0] - dv[1])
        if not 0 <= c_vt < c2:
            raise BenchError(f"pump: the vt node's capacitance {c_vt * 1e15:.2f} fF, not "
                             f"within 0-{c2 * 1e15:.0f} fF")
        q = [(c2 + c_vt) * a + c1 * b for a, b in zip(vts, vcs)][:k0]
        q_kick = float(q[1] - q[0])
        qc = np.array([q[2 + 2 * k] - q[1 + 2 * k] for k in range(len(cmps))])
        q_rel, qc = float(qc[0]), qc[1:]
        # each offset three times; the first of each three still carries the pump's memory
        # of the one before (a few %), so the last two are read
        q0 = float(np.mean(qc[1:3]))
        i_up = float((np.mean(qc[4:6]) - q0) / PROBE)
        i_dn = float((q0 - np.mean(qc[7:9])) / PROBE)
        if not (i_up > 0 and i_dn > 0):
            raise BenchError(f"pump: currents {i_up:g}, {i_dn:g} A (not both positive)")
        a = np.loadtxt(self.dir / "pump" / "pump.dat")
        t, up, dn = a[:, 0], a[:, 1], a[:, 2]
        w = []
        for k in (1, 2):                  # the settled comparisons with the edges together
            tc = t_e + k * TREF
            t0, t1 = tc - 0.4 * TREF, tc + 0.4 * TREF
            for sig in (up, dn):
                r = measure.crossings(t, sig, v / 2)
                f = measure.crossings(t, sig, v / 2, rising=False)
                r, f = r[(r > t0) & (r < t1)], f[(f > t0) & (f < t1)]
                if len(r) != 1 or len(f) != 1 or f[0] <= r[0]:
                    raise BenchError(f"pump: the reset pulse not seen at comparison {k}")
                w.append(f[0] - r[0])
        t_reset = float(np.mean(w))
        # the comparison just after the release against the settled pump's charge for
        # the same offset: the pump's own settling after pump_en (diagnostic)
        q_set = q0 + i_up * PROBE
        return {"q_kick": q_kick, "q0": q0, "icp_up": i_up, "icp_dn": i_dn, "c_vt": c_vt,
                "t_reset": t_reset, "q_pair": q0 - (i_up - i_dn) * t_reset,
                "release_excess_pct": 100 * (q_rel - q_set) / (i_up * PROBE),
                "q_cycles": [float(x) for x in qc]}

    # -- 4 and 5: the whole deck -----------------------------------------------------
    def circuit(self):
        return """
xpll ref_in en band0 band1 band2 band3 band4 gain0 gain1 gain2 gain3 gain4 gain5 ratio0 ratio1
+ div_arm ring_en cal pump_en pfd_rst hold force fsel0 fsel1 out_en clk_out refck fb near
+ vtok vdd 0 elaqon_pll
Cload clk_out 0 {cload}
Rsrc rsrc ref_in {ref_rs}
Cref ref_in 0 {ref_cwire}
* vt preset: an ideal switch from the preset value to the held filter, opened just before
* the release (an .ic on the floating held node leaves the first operating point unsolved)
Spre vpre xpll.vt spc 0 sw_pre
.model sw_pre sw(vt=0.5 vh=0.01 ron=1 roff=1e16)
"""

    def drive(self, band, code, t_ref0, t_en, t_rel, vt, later=None, extra=None):
        """The sources of the whole deck (see Drive): the reference, the logic pins, the vt
        preset.  Held at t = 0 (and through the start run): ring stopped, divider disarmed,
        pfd in reset, pump off, filter held and tied to the preset.  The reference rises
        through vdd/2 at t_ref0 + n Tref with edges of ref_edge, through ref_rs onto
        ref_cwire.  later: {pin: [(time, level), ...]}, the pins' changes after the
        release (the exit deck's standby entry and exit); every pin then moves by a pwl of
        its whole history (pin_pts).  extra(start): more source lines."""
        v = self.vdd
        # pin -> (source name, level at t = 0, its first change)
        first = {"div_arm": ("div", 0, (0.5e-9, 1)), "ring_en": ("ring", 0, (t_en, 1)),
                 "pump_en": ("pump", 0, (t_rel, 1)), "pfd_rst": ("prst", 1, (t_rel, 0)),
                 "hold": ("hold", 1, (t_rel, 0))}

        def make(start):
            d = Drive(v, start)
            d.supply()
            d.smooth("src", "rsrc", t_ref0, TREF, spice.si(self.p["ref_edge"]))
            d.level("en", "en", 1)
            d.level("cal", "cal", 0)       # the short open: the loop runs as after PLACE
            for pin, (name, lv0, (t1, lv1)) in first.items():
                if later is None:
                    d.step(name, pin, t1, lv0, lv1)
                else:
                    d.wave(name, pin, pin_pts(lv0, [(t1, lv1)] + later.get(pin, [])))
            d.level("force", "force", 0)
            d.level("f0", "fsel0", 1)
            d.level("f1", "fsel1", 0)
            if later is None or "out_en" not in later:
                d.level("out", "out_en", 1)
            else:
                d.wave("out", "out_en", pin_pts(1, later["out_en"]))
            pin_levels(d, band, code)
            if extra is not None:
                d.lines += extra(start)
            d.level("pre", "vpre", vt / v)
            # the preset switch's control (it trips at 0.5 V), closed through the start run
            d.lines.append("Vspc spc 0 1" if start else
                           f"Vspc spc 0 pwl(0 1 {t_rel - 60e-12:.5e} 1 {t_rel - 50e-12:.5e} 0)")
            return d.text()
        return make

    def restart(self, band, code, vt, name="restart", op_from=None):
        """The whole deck, loop held, vt on its preset, ring started at T_EN: the first fb
        edge's latency, the ring's frequency f0 between fb edges 1 and 2 (ring edges N to
        2N), t_div (fb edge 2 after ring edge 2N: ring edge 0 is the first after ring_en),
        t_refbuf (ref_in to refck) and the source-to-refck delay."""
        t_en, t_ref0 = 1.0e-9, 0.5e-9
        h = self.vdd / 2
        self.started(name, self.circuit(), self.drive(band, code, t_ref0, t_en, 1.0, vt),
                     f"""
.tran {STEP} {t_en + 2 * TREF + 0.5e-9:.5e} 0 {MAXSTEP}
.control
run
set wr_singlescale
wrdata restart.dat v(ring_en) v(xpll.ck) v(fb) v(refck) v(ref_in)
rusage time tranpoints
.endc
""", shunt_of="restart", save_op=True, op_from=op_from)
        a = np.loadtxt(self.dir / name / "restart.dat")
        t = a[:, 0]
        ren, ck, fb, rck, rin = (a[:, k] for k in (1, 2, 3, 4, 5))
        e_en = measure.crossings(t, ren, h)
        e_ck = measure.crossings(t, ck, h)
        e_fb = measure.crossings(t, fb, h)
        e_rck = measure.crossings(t, rck, h)
        e_rin = measure.crossings(t, rin, h)
        if len(e_en) != 1:
            raise BenchError("restart: ring_en edge not seen")
        e_ck = e_ck[e_ck > e_en[0]]
        e_fb = e_fb[e_fb > e_en[0]]
        if len(e_fb) < 2 or len(e_ck) < 2 * N + 1:
            raise BenchError(f"restart: {len(e_fb)} fb and {len(e_ck)} ring edges after start")
        f0 = N / (e_ck[2 * N] - e_ck[N])
        t_div = e_fb[1] - e_ck[2 * N]
        if not 0 < t_div < 1 / f0:
            raise BenchError(f"restart: fb edge 2 lies {t_div * 1e12:.1f} ps after ring edge "
                             f"2N, not within one ring period")
        pairs = [(r, next((x for x in e_rck if 0 < x - r < TREF / 2), None)) for r in e_rin]
        d_rb = [x - r for r, x in pairs if x is not None]
        src = [x for x in e_rck if x > 0]
        if not d_rb or not src:
            raise BenchError("restart: no refck edge after a ref_in edge")
        # refck's high time (its rising edge to the next falling one): where the falling
        # edge lies, for the pins that the logic launches from it (the exit deck)
        f_rck = measure.crossings(t, rck, h, rising=False)
        highs = [f_rck[f_rck > r][0] - r for r in e_rck if np.any(f_rck > r)]
        if not highs:
            raise BenchError("restart: no falling refck edge after a rising one")
        return {"t_en": t_en, "t_ref0": t_ref0, "lat": e_fb[0] - t_en, "f0": f0,
                "t_high": float(np.mean(highs)),
                "t_div": t_div, "t_refbuf": float(np.mean(d_rb)),
                "d_src": src[0] - t_ref0 - math.floor((src[0] - t_ref0) / TREF) * TREF,
                "t_restart": e_fb[0] - t_en - N / f0}

    def lock(self, band, code, vt, rs, phase0):
        """The whole deck from preset codes and vt, the reference placed so that the first
        comparison sees fb phase0 after its refck edge; released T_PIN after the refck
        edge before it; SETTLE + LAST comparisons."""
        t_en, t_ref1, t_ref0, t_rel = place(rs, phase0)
        ncmp = SETTLE + LAST
        tstop = t_ref1 + (ncmp - 1) * TREF + 0.4e-9
        self.started("loop", self.circuit(), self.drive(band, code, t_ref0, t_en, t_rel, vt),
                     f"""
.tran {STEP} {tstop:.5e} 0 {MAXSTEP}
.control
run
set wr_singlescale
wrdata loop.dat v(refck) v(fb) v(clk_out) v(xpll.vt) i(vdd)
rusage time tranpoints
.endc
""", shunt_of="restart", op_from="restart_preset")
        a = np.loadtxt(self.dir / "loop" / "loop.dat")
        t = a[:, 0]
        return {"t": t, "refck": a[:, 1], "fb": a[:, 2], "clk": a[:, 3], "vt": a[:, 4],
                "idd": a[:, 5], "t_ref1": t_ref1, "t_rel": t_rel, "tstop": tstop,
                "ncmp": ncmp}


    def leakage(self, lv, vt):
        """The held-node leakage deck of the model bench (benches/lib/blockdecks.py
        leakage: the filter held 10 us at the fine window's top and at vt, cp and vf at
        either rail; i_leak the largest in size, with its sign), on this bench's corner
        files and the levels deck's iref and vlo."""
        import blockdecks as bd
        try:
            r = bd.leakage(self.hdr, self.net, self.dir / "leakage", self.p, levels=lv,
                           vt_lock=vt)
        except bd.DeckError as e:
            raise BenchError(f"leakage: {e}") from e
        for name, steps, sec in r["runs"]:
            self.log.append((name, steps, sec, sec))
        return r

    # -- 7: the exit deck ------------------------------------------------------------
    def exit_deck(self, band, code, vt, rs, dv, c_vt, ncmp):
        """The whole deck from the preset codes and vt, the reference placed so that the
        first comparison sees ~0 ps (place, phase0 = 0), released as the loop deck
        releases it; EXIT_LOCKED comparisons, then a standby entry decided at the next
        refck edge and an exit EXIT_HOLD periods after the ring stops, each pin moved as
        exit_schedule gives it (T_PIN after its rising refck edge, or after the falling
        one: rs['t_high'] after the rising edge); then ncmp comparisons.

        The standby: while the ring is stopped (from half a period after it stops, a
        trapezoid of EXIT_INJ_EDGE edges and EXIT_INJ_FLAT top), two ideal current sources
        move the held filter by dv, the vt change that the held-node current gives in 10 us:
        dv (C2 + c_vt) into vt and dv C1 into C1's node (xlf.vc1), so that both move
        together and R1 carries nothing; the rest of the hold lets the nodes settle.  The
        bias's nodes sit at the values they reach with the ring stopped for the hold's few
        periods (the ring's stop and start steps of its gates' charge decay through the
        gate filters over ~0.5 us, longer than the hold: doc/notes/loop-exit-deck.md)."""
        t_en, t_ref1, t_ref0, t_rel = place(rs, 0.0)
        k_entry = EXIT_LOCKED + 1
        k_exit, k_first = exit_edges(k_entry)
        sched = exit_schedule(k_entry, k_exit)

        def at(edge):                   # the time T_PIN after refck edge `edge`
            k = math.floor(edge)
            return t_ref1 + (k - 1) * TREF + (rs["t_high"] if edge != k else 0.0) + T_PIN

        later = {}
        for edge, pin, level in sched:
            later.setdefault(pin, []).append((at(edge), level))
        k_ring = next(e for e, pin, lv in sched if pin == "ring_en" and lv == 0)
        t_inj = t_ref1 + (k_ring - 1) * TREF + 0.5 * TREF
        c1, c2 = self.lf["c1"], self.lf["c2"]
        width = EXIT_INJ_FLAT + EXIT_INJ_EDGE          # the trapezoid's area over its height

        def extra(start):
            out = []
            for nm, node, cap in (("Ivt", "xpll.vt", c2 + c_vt), ("Ivc", "xpll.xlf.vc1", c1)):
                i = dv * cap / width
                pts = [(0, 0), (t_inj, 0), (t_inj + EXIT_INJ_EDGE, i),
                       (t_inj + EXIT_INJ_EDGE + EXIT_INJ_FLAT, i),
                       (t_inj + 2 * EXIT_INJ_EDGE + EXIT_INJ_FLAT, 0)]
                out.append(f"{nm} 0 {node} 0" if start else
                           f"{nm} 0 {node} pwl(" + " ".join(f"{t:.6e} {x:.6e}" for t, x in pts)
                           + ")")
            return out

        t_relx = at(k_exit + 1.5)                     # the release after the exit
        tstop = t_ref1 + (k_first + ncmp - 2) * TREF + 0.4e-9
        if not t_inj + 2 * EXIT_INJ_EDGE + EXIT_INJ_FLAT + 2e-9 < at(k_exit):
            raise BenchError("exit: the vt step does not end two ns before the exit")
        self.started("exit", self.circuit(),
                     self.drive(band, code, t_ref0, t_en, t_rel, vt, later=later,
                                extra=extra), f"""
.tran {STEP} {tstop:.5e} 0 {MAXSTEP}
.control
run
set wr_singlescale
wrdata exit.dat v(refck) v(fb) v(xpll.vt) v(xpll.xlf.vc1)
rusage time tranpoints
.endc
""", shunt_of="restart", op_from="restart_preset")
        a = np.loadtxt(self.dir / "exit" / "exit.dat")
        return {"t": a[:, 0], "refck": a[:, 1], "fb": a[:, 2], "vt": a[:, 3], "vc1": a[:, 4],
                "t_ref1": t_ref1, "t_rel": t_rel, "t_inj": t_inj, "t_exit": at(k_exit) - T_PIN,
                "t_relx": t_relx, "tstop": tstop, "schedule": sched,
                "pins": {k: [(float(t), int(x)) for t, x in v] for k, v in later.items()}}


def place(rs, phase0):
    """The whole deck's timeline from the restart deck (rs): the ring's start t_en, the first
    compared refck edge t_ref1 (the first fb edge phase0 after it), the reference source's
    edge t_ref0 and the release t_rel, T_PIN after the refck edge one period before t_ref1."""
    t_en = rs["t_en"]
    t_fb1 = t_en + rs["lat"]
    t_ref1 = t_fb1 - phase0                       # the first compared refck edge
    t_ref0 = t_ref1 - rs["d_src"]
    # the whole timeline later by delta in [0, T), so that the reference's phase at
    # t = 0 is the restart deck's (source edge at 0.5 ns: the reference low, a quarter
    # period from either edge): at 7c0a803 (tt) a source edge 33 ps after t = 0 left the
    # deck's operating point unsolved (doc/notes/loop-reference-phase-at-start.md)
    delta = (rs["t_ref0"] - t_ref0) % TREF
    t_en, t_ref1, t_ref0 = t_en + delta, t_ref1 + delta, t_ref0 + delta
    t_ref0 -= math.floor((t_ref0 - 0.2e-9) / TREF) * TREF   # in [0.2 ns, 0.2 ns + T)
    return t_en, t_ref1, t_ref0, t_ref1 - TREF + T_PIN


# ---- the comparison -----------------------------------------------------------------------

def deck_errors(run, vdd, ncmp):
    """fb minus refck at each comparison (the refck edges from the first compared one on),
    each fb edge paired with its refck edge."""
    h = vdd / 2
    tr = measure.crossings(run["t"], run["refck"], h)
    tf = measure.crossings(run["t"], run["fb"], h)
    tr = tr[tr > run["t_ref1"] - TREF / 2][:ncmp]
    if len(tr) < ncmp:
        raise BenchError(f"loop: {len(tr)} refck edges, {ncmp} comparisons wanted")
    e = []
    for r in tr:
        k = np.argmin(np.abs(tf - r))
        if abs(tf[k] - r) > TREF / 4:
            raise BenchError(f"loop: no fb edge within a quarter period of refck {r:.4e} s")
        e.append(tf[k] - r)
    return tr, np.array(e)


def pin_pts(level0, changes, edge=10e-12):
    """A pin's pwl points (time, level) from its level at t = 0 and its changes [(time,
    level), ...] in time order, each an edge of `edge`; a change to the level it already
    has adds nothing.  ValueError where changes come out of order or closer than an edge."""
    pts, cur, t_last = [(0.0, level0)], level0, 0.0
    for t, lv in changes:
        if t < t_last + edge:
            raise ValueError(f"pin change at {t:.4e} s: not after the last one's edge")
        if lv == cur:
            continue
        pts += [(t, cur), (t + edge, lv)]
        cur, t_last = lv, t + edge
    return pts


def exit_schedule(k_entry, k_exit, out_wait=OUT_WAIT):
    """The logic's pins through a standby entry decided at refck edge k_entry and an exit
    decided at edge k_exit (rtl/seq.sv, S_STBY), as (edge, pin, level) in time order; edge
    k is the k-th rising refck edge, k + 0.5 the falling edge after it.  Entry: out_en low
    at k_entry (E_OUT), out_wait cycles, then E_HOLD at the next edge sets pump_en low,
    pfd_rst and hold high, which elaqon_ctrl's falling-edge flop passes half a period
    later; the edge after E_WAIT (E_RING) stops the ring and disarms the divider.  Exit
    (E_IDLE, standby low, valid codes): the divider armed at k_exit while the ring is
    stopped, then (E_ARM) ring_en high at the next edge, pfd_rst low, pump_en and hold's
    release half a period later (the falling-edge flop).  out_en stays low: the logic
    raises it after a run of near and vtok (OUT_RUN cycles), which the deck's own relock
    sets."""
    k_hold = k_entry + out_wait + 1
    k_ring = k_hold + 2
    if k_exit < k_ring + 1:
        raise ValueError(f"exit at edge {k_exit}: E_IDLE is reached at edge {k_ring + 1}")
    return [(k_entry, "out_en", 0),
            (k_hold + 0.5, "pump_en", 0), (k_hold + 0.5, "pfd_rst", 1),
            (k_hold + 0.5, "hold", 1),
            (k_ring, "ring_en", 0), (k_ring, "div_arm", 0),
            (k_exit, "div_arm", 1),
            (k_exit + 1, "ring_en", 1),
            (k_exit + 1.5, "pfd_rst", 0), (k_exit + 1.5, "pump_en", 1),
            (k_exit + 1.5, "hold", 0)]


def exit_edges(k_entry, out_wait=OUT_WAIT, hold=EXIT_HOLD):
    """(k_exit, k_first): the refck edge at which the exit is decided, `hold` edges after
    the one that stops the ring, and the first comparison after it (two edges later: the
    ring starts at k_exit + 1, its first fb edge meets the next refck edge)."""
    k_exit = k_entry + out_wait + 3 + hold
    return k_exit, k_exit + 2


def pair_edges(t_ref, t_fb, t_from, n, limit=TREF / 2):
    """The pfd's pairs from a release at t_from: the first n rising refck edges after
    t_from, each with the fb rising edge of the same rank after t_from (the pfd, cleared
    until t_from, pairs them in order).  Returns (refck edges, fb - refck).  ValueError
    where fewer than n of either come, or a pair lies `limit` or more apart (a slip: the
    pairs would not be the pfd's)."""
    r = np.asarray(t_ref, float)
    f = np.asarray(t_fb, float)
    r, f = r[r > t_from][:n], f[f > t_from][:n]
    if len(r) < n or len(f) < n:
        raise ValueError(f"{len(r)} refck and {len(f)} fb edges after {t_from:.4e} s, "
                         f"{n} pairs wanted")
    e = f - r
    bad = np.nonzero(np.abs(e) >= limit)[0]
    if len(bad):
        raise ValueError(f"pair {bad[0] + 1}: fb {e[bad[0]] * 1e12:+.1f} ps from refck, "
                         f"not within {limit * 1e12:.0f} ps")
    return r, e


def exit_edge_err(e_deck, e_model, first=EXIT_FROM):
    """The largest |deck - model| edge error from comparison `first` (1 = the first after
    the exit) on, and the comparison where it lies.  ValueError where the two differ in
    length, hold fewer than `first` comparisons or either has a NaN there."""
    d, m = np.asarray(e_deck, float), np.asarray(e_model, float)
    if len(d) != len(m) or len(d) < first:
        raise ValueError(f"{len(d)} deck and {len(m)} model comparisons, from {first} on")
    x = np.abs(d[first - 1:] - m[first - 1:])
    if not np.all(np.isfinite(x)):
        raise ValueError("a comparison without an edge")
    k = int(np.argmax(x))
    return float(x[k]), first + k


def relock_times(t_deck, e_deck, t_model, e_model, before=2 * TREF, bound=RELOCK_BOUND):
    """The deck's and the model's relock times, each from its exit (`before` ahead of its
    first comparison after the exit) to the phase within `bound` and held to the end
    (model.measure.settle_time, as modelbench.relock_figures), and 100 x |deck/model - 1|.
    ValueError where either does not relock."""
    from model.measure import settle_time
    td = settle_time(t_deck, e_deck, bound, t_from=float(t_deck[0]) - before)
    tm = settle_time(t_model, e_model, bound, t_from=float(t_model[0]) - before)
    return td, tm, 100 * abs(td / tm - 1)


def model_params(L, lv, bs, lp, pm, rs):
    """The model's CornerParams from this bench's own figures.  Only the lock band's curve,
    the trimmed code's currents and the fields that model.zloop.run_loop reads are
    measured here; the contract's other entries are stand-ins that run_loop does not read,
    listed in extra['stand_ins']."""
    from model.params import CornerParams
    b, code = bs["band"], bs["code"]
    pts = dict(zip(bs["levels"], bs["curves"][b]))
    pts.update(zip(lp[0], lp[1]))
    grid = sorted(pts)
    row = [pts[x] for x in grid]
    vdd = L.vdd
    stand = ["f_band rows of other bands (copies of the lock band's)",
             "icp_up/icp_dn of other codes (copies of the trimmed code's)",
             "mismatch_worst (the nominal pair is run)", "startup_t/startup_ratio (the ring "
             "runs from run_loop's start)", "i_leak (hold ends before the first period)",
             "e_restart (no standby exit)", "near_window (30 ps, the design's)",
             "tau_force (no force)"]
    p = CornerParams(
        corner=L.corner, vdd=vdd, temp=float(L.p["temp"]), fref=FREF,
        r1=L.lf["r1"], c1=L.lf["c1"], c2=L.lf["c2"] + pm["c_vt"],
        icp_up=[pm["icp_up"]] * 64, icp_dn=[pm["icp_dn"]] * 64, mismatch_worst=0.0,
        t_reset=pm["t_reset"], q_pair=pm["q_pair"], q_kick=pm["q_kick"],
        vt_grid=grid, f_band=[row] * 32, startup_t=[1e-9], startup_ratio=[1.0],
        tau_ring=lp[4],
        vlo=lv["vlo"], vmid=lv["vmid"], vhi=lv["vhi"], vtok_lo=lv["vtok_lo"],
        vtok_hi=lv["vtok_hi"], tau_force=10e-9, i_leak=0.0, t_restart=rs["t_restart"],
        e_restart=rs["t_restart"], near_window=30e-12, t_div=rs["t_div"],
        t_refbuf=rs["t_refbuf"],
        source=f"benches/loop.py at {L.corner}: band {b}, code {code}",
        extra={"stand_ins": stand, "band": b, "code": code})
    return p.validate()


def fit_loop(e, icp, kv, r1, c1, c2, t_div, tau_ring, m=FIT_CYCLES):
    """Loop gain and damping fitted to a response's first m comparisons.

    The linear sampled loop (model.linear: pump, R1-C1-C2, the ring with its lag tau_ring,
    delay t_div) with its pump
    x ring gain scaled by a and R1 by b has closed-loop poles p_i(a, b); a free response is
    sum c_i p_i^k plus a constant (the static offset), whatever started it (the first
    error, the kick, the preset's frequency error).  For each (a, b) the c_i and the
    constant are a least-squares fit; (a, b) minimise its residual.  Returns the loop gain
    K = Icp Kv R1/(2 pi N) (Hz, Kv in Hz/V: the K/2 pi of doc/notes/loop-sizing.md) and the
    damping zeta = (R1/2) sqrt(2 pi Icp Kv C1/N) of the continuous second-order loop, both
    with the fitted values, and the rms residual."""
    from scipy.optimize import minimize
    from model.linear import LoopPoint, open_loop
    e = np.asarray(e[:m], float)
    k = np.arange(len(e))

    def basis(x):
        a, b = np.exp(x)
        tf = open_loop(LoopPoint(icp=icp * a, r1=r1 * b, c1=c1, c2=c2, kv=kv, n=N, fref=FREF,
                                 t_delay=t_div, tau_ring=tau_ring))
        num = np.asarray(tf.num[0][0], float)
        den = np.asarray(tf.den[0][0], float)
        num = np.r_[np.zeros(len(den) - len(num)), num]
        poles = np.roots(den + num)
        cols, done = [np.ones_like(k, float)], []
        for pz in poles:
            if any(abs(pz - q) < 1e-9 for q in done):
                continue
            if abs(pz.imag) > 1e-12:
                done.append(np.conj(pz))
                pk = pz ** k
                cols += [pk.real, pk.imag]
            else:
                cols.append(pz.real ** k)
            done.append(pz)
        return np.array(cols).T, poles

    def resid(x):
        B, poles = basis(x)
        if np.max(np.abs(poles)) >= 1:
            return 1e6
        c, *_ = np.linalg.lstsq(B, e, rcond=None)
        return float(np.sum((B @ c - e) ** 2))

    best = None
    for x0 in ((0.0, 0.0), (0.5, 0.0), (-0.5, 0.0), (0.0, 0.5), (0.0, -0.5)):
        r = minimize(resid, np.array(x0), method="Nelder-Mead",
                     options={"xatol": 1e-5, "fatol": 1e-30, "maxiter": 2000})
        if best is None or r.fun < best.fun:
            best = r
    a, b = np.exp(best.x)
    K = icp * a * kv * r1 * b / (2 * math.pi * N)
    zeta = 0.5 * r1 * b * math.sqrt(2 * math.pi * icp * a * kv * c1 / N)
    return {"a": float(a), "b": float(b), "gain_hz": K, "zeta": zeta,
            "rms": math.sqrt(best.fun / len(e))}


def commit():
    try:
        r = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=spice.ROOT,
                           capture_output=True, text=True, timeout=30)
        return r.stdout.strip() or "no git"
    except (OSError, subprocess.SubprocessError):
        return "no git"


def plot(path, run, tr, e_deck, model, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t0 = tr[0]
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    sel = run["t"] >= run["t_rel"] - 1e-9
    ax[0].plot((run["t"][sel] - t0) * 1e9, run["vt"][sel], lw=0.7, label="transistor deck")
    ax[0].plot((model["t"] + TREF) * 1e9, model["vt"], ".", ms=3,
               label="model, end of each period")
    ax[0].set_ylabel("vt (V)")
    ax[0].legend(fontsize=7, loc="best")
    ax[1].plot((tr - t0) * 1e9, e_deck * 1e12, "o", ms=3, mfc="none", label="transistor deck")
    ax[1].plot(model["t"] * 1e9, model["phase_err"] * 1e12, ".-", ms=2, lw=0.6,
               label="model (run_loop)")
    ax[1].axhline(10, color="r", lw=0.5)
    ax[1].axhline(-10, color="r", lw=0.5)
    ax[1].set_ylabel("fb - refck (ps)")
    ax[1].set_xlabel("time from the first comparison (ns)")
    ax[1].legend(fontsize=7, loc="best")
    ax[0].set_title(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def block_decks(L, timed, leakage=False):
    """The block decks of the loop and exit modes (steps 1-4 of the module's text): levels,
    band search, lock point, pump, the restart deck twice (the second run's vt is the
    whole deck's own lock point); with leakage, also the held-node leakage deck
    (benches/lib/blockdecks.py leakage) at the lock-point deck's vt.  Prints the codes and
    the block figures; returns them."""
    with ThreadPoolExecutor(JOBS) as ex:
        lvj = ex.submit(timed, "levels", L.levels)
        bs = timed("band", L.band_search, ex, lvj.result())
        lv = lvj.result()
        lpj = ex.submit(timed, "lock_point", L.lock_point, bs["band"], bs["v0"])
        pmj = ex.submit(timed, "pump", L.pump, bs["code"], bs["v0"], lv)
        lp = lpj.result()
        vt = lp[2]
        rsj = ex.submit(timed, "restart", L.restart, bs["band"], bs["code"], vt)
        lkj = ex.submit(timed, "leakage", L.leakage, lv, vt) if leakage else None
        pm, rs = pmj.result(), rsj.result()
        lk = lkj.result() if leakage else None
        if L.rshunt["restart"] != RSHUNT[0]:
            # the whole deck solved only with the lower shunt, which moves the ring (+0.2 %
            # at ss_0p665v_m40c, doc/notes/loop-restart-op-ss-cold.md): the preset, Kv and
            # the lag again from a lock-point run at that shunt, then the restart deck from
            # that preset
            L.shunt = L.rshunt["restart"]
            lp = timed("lock_point_shunt", L.lock_point, bs["band"], bs["v0"])
            vt = lp[2]
            rs = timed("restart_shunt", L.restart, bs["band"], bs["code"], vt, "restart_shunt",
                       "restart")
    # the preset: the whole deck's own lock point.  With 2 ps steps the whole deck's ring
    # ran 2.6-3.7 MHz under 7.0 GHz at the lock-point deck's vt (runs of fdac86f,
    # doc/notes/loop-lock-corners-ff-tail.md); at 1 ps within 0.05 MHz (runs of 6a98e50,
    # doc/notes/loop-fit-damping-step.md).  The restart deck runs again at vt moved by (7.0 GHz - f0)/Kv, Kv the lock-point
    # deck's; its f0, t_div and latency are the loop's
    vt_lockdeck, rs_lockdeck = vt, rs
    vt = vt_lockdeck + (F_TARGET - rs_lockdeck["f0"]) / lp[3]
    rs = timed("restart_preset", L.restart, bs["band"], bs["code"], vt, "restart_preset",
               "restart_shunt" if "restart_shunt" in L.rshunt else "restart")
    band, code = bs["band"], bs["code"]
    out = [("band", band), ("code", code), ("dcount", bs["dcount"]),
           ("vlo_v", lv["vlo"]), ("vmid_v", lv["vmid"]), ("vhi_v", lv["vhi"]),
           ("f_vlo_ghz", bs["curves"][band][0] / 1e9), ("f_vhi_ghz", bs["curves"][band][2] / 1e9),
           ("vt_lockdeck_v", vt_lockdeck), ("f0_lockdeck_ghz", rs_lockdeck["f0"] / 1e9),
           ("vt_preset_v", vt), ("kv_ghz_per_v", lp[3] / 1e9),
           ("f0_ghz", rs["f0"] / 1e9), ("restart_to_fb_ns", rs["lat"] * 1e9),
           ("t_div_ps", rs["t_div"] * 1e12), ("t_refbuf_ps", rs["t_refbuf"] * 1e12),
           ("icp_up_ua", pm["icp_up"] * 1e6), ("icp_dn_ua", pm["icp_dn"] * 1e6),
           ("t_reset_ps", pm["t_reset"] * 1e12), ("q_pair_fc", pm["q_pair"] * 1e15),
           ("q_kick_fc", pm["q_kick"] * 1e15),
           ("pump_release_excess_pct", pm["release_excess_pct"]),
           ("ring_lag_ps", lp[4] * 1e12),
           ("r1_kohm", L.lf["r1"] / 1e3), ("c1_pf", L.lf["c1"] * 1e12),
           ("c2_ff", L.lf["c2"] * 1e15), ("c_vt_ff", pm["c_vt"] * 1e15)]
    for k, v in out:
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}", flush=True)
    if not 0.05 < vt < L.vdd - 0.05:
        raise BenchError(f"vt preset {vt:.3f} V lies outside the supply's window")
    return {"lv": lv, "bs": bs, "lp": lp, "pm": pm, "rs": rs, "vt": vt, "band": band,
            "code": code, "lk": lk}


def run_bench(a):
    behav = spice.BLOCKS if a.behav == "all" else [b for b in a.behav.split(",") if b]
    corner = os.environ.get("SIGNOFF_CORNER", a.corner)
    wd = os.environ.get("SIGNOFF_DIR") or a.dir or str(
        spice.ROOT / "build" / "loop" / (corner + ("_behav" if behav else "")))
    L = Loop(wd, corner, behav)
    t_start = time.time()
    wall = {}

    def timed(name, fn, *args):
        t0 = time.time()
        r = fn(*args)
        wall[name] = time.time() - t0
        return r

    d = block_decks(L, timed)
    lv, lp, pm, rs, vt, band, code = (d[k] for k in ("lv", "lp", "pm", "rs", "vt", "band",
                                                      "code"))
    bs = d["bs"]
    sign = 1.0 if vt < lv["vmid"] else -1.0
    phase0 = sign * PHASE0
    if a.decks_only:
        print_log(L, t_start, wall)
        return 0

    run = timed("loop", L.lock, band, code, vt, rs, phase0)
    ncmp = run["ncmp"]
    tr, e = deck_errors(run, L.vdd, ncmp)
    e0 = float(e[0])
    print(f"start_error_ps = {e0 * 1e12:.3f}")
    if not (PHASE0_LIMITS[0] <= abs(e0) <= PHASE0_LIMITS[1]) or np.sign(e0) != sign:
        raise BenchError(f"the first comparison saw {e0 * 1e12:.2f} ps, not "
                         f"{sign * PHASE0 * 1e12:+.0f} ps within 60-80 ps")
    last = e[-LAST:]
    t_from, t_to = tr[-LAST] - TREF / 2, tr[-1] + TREF / 2
    sel = (run["t"] >= tr[-LAST]) & (run["t"] <= tr[-1])
    if sel.sum() < 100:
        raise BenchError("loop: the judged window holds too few points")
    # power: the supply's mean current over whole reference periods (trapezoid in time)
    t_w, i_w = run["t"][sel], run["idd"][sel]
    power = -float(np.trapezoid(i_w, t_w) / (t_w[-1] - t_w[0])) * L.vdd
    spur = measure.spur_dbc(run["t"], run["clk"], tr[-LAST], tr[-1], FREF)
    fout = measure.mean_frequency(measure.crossings(run["t"], run["clk"], L.vdd / 2),
                                  t_from, t_to)

    # the model from the deck's own start
    from model.zloop import run_loop
    p = model_params(L, lv, bs, lp, pm, rs)
    p.save(L.dir / "model_params.json")         # the model's inputs, for the record
    mres = run_loop(p, code, band, N, vt, e0, ncmp, mismatch="nominal", kick=True,
                    f0=rs["f0"])
    em = mres["phase_err"]
    if np.any(~np.isfinite(em)):
        raise BenchError("model: a comparison without an edge")
    diff = np.abs(e - em)
    step_error = 100 * float(np.max(diff) / np.max(np.abs(em)))
    icp = 0.5 * (pm["icp_up"] + pm["icp_dn"])
    c2 = L.lf["c2"] + pm["c_vt"]           # the vt node's capacitance: C2 and its own
    fd = fit_loop(e, icp, lp[3], L.lf["r1"], L.lf["c1"], c2, rs["t_div"], lp[4])
    fm = fit_loop(em, icp, lp[3], L.lf["r1"], L.lf["c1"], c2, rs["t_div"], lp[4])
    from model.linear import loop_point, closed_loop_bw_peaking
    bw, pk = closed_loop_bw_peaking(loop_point(p, band, vt, code, N))

    print(f"phase_error_ps = {float(np.max(np.abs(last))) * 1e12:.3f}")
    print(f"static_offset_ps = {float(np.mean(last)) * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"step_error_pct = {step_error:.2f}")
    print(f"step_error_at_cycle = {int(np.argmax(diff))}")
    print(f"fit_gain_err_pct = {100 * (fm['gain_hz'] / fd['gain_hz'] - 1):.2f}")
    print(f"fit_damping_err_pct = {100 * (fm['zeta'] / fd['zeta'] - 1):.2f}")
    print(f"fit_gain_deck_mhz = {fd['gain_hz'] / 1e6:.3f}")
    print(f"fit_gain_model_mhz = {fm['gain_hz'] / 1e6:.3f}")
    print(f"fit_damping_deck = {fd['zeta']:.4f}")
    print(f"fit_damping_model = {fm['zeta']:.4f}")
    print(f"fit_rms_deck_ps = {fd['rms'] * 1e12:.3f}")
    print(f"fit_rms_model_ps = {fm['rms'] * 1e12:.3f}")
    print(f"model_bw_mhz = {bw / 1e6:.3f}")
    print(f"model_peaking_db = {pk:.3f}")
    print(f"model_phase_error_ps = {float(np.max(np.abs(em[-LAST:]))) * 1e12:.3f}")
    print(f"fout_ghz = {fout / 1e9:.5f}")
    print(f"vt_end_v = {float(np.mean(run['vt'][sel])):.4f}")
    print(f"comparisons = {ncmp}")
    print_log(L, t_start, wall)
    print(f"devices_cells = {L.dev_before}")
    print(f"devices_simulated = {L.dev_after}")
    np.savetxt(L.dir / "errors.csv", np.c_[tr - tr[0], e, em, mres["vt"]], delimiter=",",
               header="t_s,deck_s,model_s,model_vt_end_v", comments="")
    if a.plot:
        plot(a.plot, run, tr, e, mres,
             f"benches/loop.py at {commit()}, {corner}: N 14, band {band}, code {code}, "
             f"start {e0 * 1e12:+.1f} ps\nstep error {step_error:.1f} %, fit gain "
             f"{100 * (fm['gain_hz'] / fd['gain_hz'] - 1):+.1f} %, damping "
             f"{100 * (fm['zeta'] / fd['zeta'] - 1):+.1f} %"
             + (f", behavioural {','.join(behav)}" if behav else ""))
    return 0


def exit_bench(a, ncmp=EXIT_CMP):
    """The exit mode (design review D9, P4): the block decks with the leakage deck, the
    exit deck (Loop.exit_deck) and the model's relock from the deck's own first edge after
    the exit.  Prints exit_edge_err_ps, exit_relock_err_pct, the deck's and the model's
    relock times, the first edge's error, the droop applied, and each simulation's steps
    and seconds; a figure that cannot be measured is named and the bench exits 1."""
    corner = os.environ.get("SIGNOFF_CORNER", a.corner)
    wd = os.environ.get("SIGNOFF_DIR") or a.dir or str(spice.ROOT / "build" / "exit" / corner)
    L = Loop(wd, corner, [])
    t_start = time.time()
    wall = {}

    def timed(name, fn, *args):
        t0 = time.time()
        r = fn(*args)
        wall[name] = time.time() - t0
        return r

    d = block_decks(L, timed, leakage=True)
    rs, vt, band, code, pm, lk = (d[k] for k in ("rs", "vt", "band", "code", "pm", "lk"))
    # the droop: the model's own figure from the leakage deck, i_leak over 10 us on the
    # held node's whole capacitance (C1, C2 and the vt node's own, as the model holds it)
    c_tot = L.lf["c1"] + L.lf["c2"] + pm["c_vt"]
    dv = float(lk["i_leak"]) * T_STBY / c_tot
    print(f"i_leak_na = {lk['i_leak'] * 1e9:.5g}")
    print(f"leakage: i_leak is the held-node current of case {lk['i_leak_at']}")
    print(f"leakage_deck_droop_mv = {lk['droop'] * 1e3:.5g}")
    print(f"droop_mv = {-dv * 1e3:.5g}")
    print(f"t_high_ps = {rs['t_high'] * 1e12:.2f}")
    print("exit deck's pins (refck edge, .5 the falling edge after it): " + ", ".join(f"{pin} {lv} at {e:g}"
                                           for e, pin, lv in exit_schedule(
                                               EXIT_LOCKED + 1,
                                               exit_edges(EXIT_LOCKED + 1)[0])), flush=True)

    run = timed("exit", L.exit_deck, band, code, vt, rs, dv, pm["c_vt"], ncmp)
    h = L.vdd / 2
    t_rck = measure.crossings(run["t"], run["refck"], h)
    t_fb = measure.crossings(run["t"], run["fb"], h)
    missing = []
    try:
        _, e_pre = pair_edges(t_rck, t_fb, run["t_rel"], EXIT_LOCKED)
    except ValueError as e:
        raise BenchError(f"exit: the locked cycles: {e}") from e
    e0 = float(e_pre[0])
    print(f"start_error_ps = {e0 * 1e12:.3f}")
    print(f"locked_err_ps = {float(np.max(np.abs(e_pre))) * 1e12:.3f}")
    if abs(e0) > EXIT_START_MAX:
        raise BenchError(f"exit: the first comparison saw {e0 * 1e12:.2f} ps, not within "
                         f"+-{EXIT_START_MAX * 1e12:.0f} ps")

    def vt_at(t):
        return float(np.interp(t, run["t"], run["vt"]))

    def level(t):                   # the held charge over the held node's capacitance
        c2 = L.lf["c2"] + pm["c_vt"]
        return (c2 * vt_at(t) + L.lf["c1"] * float(np.interp(t, run["t"], run["vc1"]))) / c_tot
    t_a = run["t_inj"] - 10e-12
    t_b = run["t_inj"] + 2 * EXIT_INJ_EDGE + EXIT_INJ_FLAT + 10e-12
    vt_exit = vt_at(run["t_relx"] - 10e-12)
    vc1_exit = float(np.interp(run["t_relx"] - 10e-12, run["t"], run["vc1"]))
    print(f"vt_exit_v = {vt_exit:.6f}")
    print(f"vt_exit_minus_vc1_mv = {(vt_exit - vc1_exit) * 1e3:.4f}")
    print(f"droop_deck_mv = {(level(t_a) - level(t_b)) * 1e3:.5g}", flush=True)
    try:
        tr, e = pair_edges(t_rck, t_fb, run["t_relx"], ncmp)
    except ValueError as err:
        raise BenchError(f"exit: after the exit: {err}") from err
    print(f"first_edge_ps = {float(e[0]) * 1e12:.3f}")

    # the model from the deck's own first edge after the exit: its vt there, the band
    # curve scaled as the loop mode scales it (through the restart deck's f0 at the
    # preset), so that the ring's frequency at vt_exit is the curve's
    from model.zloop import run_loop, BandCurves
    p = model_params(L, d["lv"], d["bs"], d["lp"], pm, rs)
    p.save(L.dir / "model_params.json")
    curves = BandCurves(p)
    f0x = rs["f0"] * float(curves(band, vt_exit)) / float(curves(band, vt))
    t0 = time.time()
    mres = run_loop(p, code, band, N, vt_exit, float(e[0]), ncmp, mismatch="nominal",
                    kick=True, f0=f0x)
    wall["model"] = time.time() - t0
    em = mres["phase_err"]
    print(f"model_f0_exit_ghz = {f0x / 1e9:.6f}")
    try:
        x, k = exit_edge_err(e, em, EXIT_FROM)
        print(f"exit_edge_err_ps = {x * 1e12:.3f}")
        print(f"exit_edge_err_at = {k}")
    except ValueError as err:
        missing.append(f"exit_edge_err_ps: {err}")
    try:
        td, tm, pct = relock_times(tr - tr[0], e, mres["t"], em)
        print(f"exit_relock_err_pct = {pct:.3f}")
        print(f"relock_deck_ns = {td * 1e9:.3f}")
        print(f"relock_model_ns = {tm * 1e9:.3f}")
    except ValueError as err:
        missing.append(f"exit_relock_err_pct: {err}")
    diff = np.abs(e - em)
    print(f"exit_edge_err_first9_ps = {float(np.max(diff[:EXIT_FROM - 1])) * 1e12:.3f}")
    print(f"last_error_deck_ps = {float(e[-1]) * 1e12:.3f}")
    print(f"last_error_model_ps = {float(em[-1]) * 1e12:.3f}")
    print(f"comparisons = {ncmp}")
    np.savetxt(L.dir / "exit_errors.csv", np.c_[tr - tr[0], e, em, mres["vt"]], delimiter=",",
               header="t_s,deck_s,model_s,model_vt_end_v", comments="")
    print_log(L, t_start, wall)
    print(f"devices_cells = {L.dev_before}")
    print(f"devices_simulated = {L.dev_after}")
    for m in missing:
        print(f"not measured: {m}")
    return 1 if missing else 0


def replot(run_dir, path, label=None):
    """The lock-transient PNG from a finished run's own files (its folder, as signoff or
    --dir left it): the whole deck's loop/loop.dat, errors.csv (the deck's and the model's
    errors, comparison by comparison), header.spice (vdd) and command.log (its printed
    figures, for the title).
    Nothing is simulated or recomputed; the title names the run (label, or its folder)."""
    d = Path(run_dir)
    vals = {}
    for line in (d / "command.log").read_text().splitlines():
        k, sep, v = line.partition(" = ")
        if sep:
            vals[k.strip()] = v.strip()
    need = ("band", "code", "start_error_ps", "step_error_pct", "fit_gain_err_pct",
            "fit_damping_err_pct", "vlo_v")
    if any(k not in vals for k in need):
        raise BenchError(f"replot: {d / 'command.log'} lacks {[k for k in need if k not in vals]}")
    a = np.loadtxt(d / "loop" / "loop.dat")
    er = np.loadtxt(d / "errors.csv", delimiter=",", skiprows=1)
    import re
    m = re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", (d / "header.spice").read_text())
    if not m:
        raise BenchError(f"replot: no vdd in {d / 'header.spice'}")
    vdd = float(m.group(1))
    tr_all = measure.crossings(a[:, 0], a[:, 1], vdd / 2)
    tf = measure.crossings(a[:, 0], a[:, 2], vdd / 2)
    off = np.array([tf[np.argmin(np.abs(tf - r))] - r for r in tr_all])
    k = int(np.argmin(np.abs(off - er[0, 1])))
    if abs(off[k] - er[0, 1]) > 1e-14:
        raise BenchError("replot: the first compared refck edge not found in loop.dat")
    tr = tr_all[k:k + len(er)]
    run = {"t": a[:, 0], "vt": a[:, 4], "t_rel": tr[0] - TREF + T_PIN}
    model = {"t": er[:, 0], "phase_err": er[:, 2], "vt": er[:, 3]}
    plot(path, run, tr, er[:, 1], model,
         f"benches/loop.py, {label or 'run ' + str(d)}: N 14, band {vals['band']}, code {vals['code']}, "
         f"start {float(vals['start_error_ps']):+.1f} ps\nstep error "
         f"{float(vals['step_error_pct']):.1f} %, fit gain "
         f"{float(vals['fit_gain_err_pct']):+.1f} %, damping "
         f"{float(vals['fit_damping_err_pct']):+.1f} %")
    return 0


def print_log(L, t_start, wall):
    for name, rsh in L.rshunt.items():
        print(f"rshunt_{name}_ohm = {rsh:g}")
    for name, src in L.op_retry.items():
        print(f"op_retry_{name} = {src}")
    for name, pts, sec, w in L.log:
        print(f"steps_{name} = {pts if pts is not None else -1}")
        print(f"seconds_{name} = {sec if sec is not None else w:.1f}")
    for name, w in wall.items():
        print(f"wall_seconds_{name} = {w:.1f}")
    print(f"seconds_total = {time.time() - t_start:.1f}")


def main(argv=None):
    ap = argparse.ArgumentParser(description="the loop bench (benches/loop.py)")
    ap.add_argument("--corner", default="tt_0p70v_25c")
    ap.add_argument("--behav", default="", help="blocks from behav/: a,b,c or all")
    ap.add_argument("--dir", default=None, help="work folder (default build/loop/CORNER)")
    ap.add_argument("--plot", default=None, help="write the lock-transient PNG here")
    ap.add_argument("--decks-only", action="store_true",
                    help="the block decks and the restart deck only (no loop run)")
    ap.add_argument("--replot", default=None, metavar="RUN_DIR",
                    help="no simulation: write --plot from a finished run's folder")
    ap.add_argument("--label", default=None, help="--replot: the run's name for the title")
    ap.add_argument("--exit", action="store_true",
                    help="the exit deck (standby entry, hold, exit) and the model's relock")
    a = ap.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        if a.exit:
            return exit_bench(a)
        if a.replot:
            if not a.plot:
                raise BenchError("--replot needs --plot PNG")
            return replot(a.replot, a.plot, a.label)
        return run_bench(a)
    except (spice.SimError, BenchError, ValueError) as e:
        print(f"loop: FAILED: {e}", file=sys.stderr)
        print(f"FAILED: {e}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
