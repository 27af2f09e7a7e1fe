#!/usr/bin/env python3
"""loop: the whole Elaqon deck at N 14, locked at 7.0 GHz, at the corner signoff gives.

Signoff runs `python3 benches/loop.py` with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_CORNER set; by hand: `python3 benches/loop.py --corner tt_0p70v_25c`, with
`--behav vco,pfd` (or `all`) to take blocks from behav/ instead of cells/.

Every figure comes from this run's own simulations at its corner:

1. band: a short search of the same corner (vco + bias, loaded by div2 and outbuf, vt held
   at vmid) for the band whose frequency at vmid lies nearest 7.0 GHz; five halvings, as
   the logic's band search makes them, and a look at the neighbour;
2. vt preset: that band at vlo and vhi, interpolated for 7.0 GHz;
3. restart: the deck's reference, refbuf, bias, ring and dividers, ring started with the
   divider armed; it gives the time from the ring's start to the first feedback edge;
4. loop: the whole transistor deck started phase-aligned (R14): vt preset, divider armed
   and preset, ring started so that its first feedback edge meets a reference edge, and
   pfd_rst, pump_en and hold released together before that comparison (R5).

Every deck starts the same way (doc/notes/outbuf-rest-level.md): a start run ramps the
supply from zero in a transient with every reset held (ring stopped, divider disarmed, pfd
in reset, pump off, filter held, vt on its preset), in steps of at most 2 ps, until every
latch has resolved; the deck itself then solves its operating point by Newton from that
state (.nodeset on every node), which also settles the bias's slow filter, and runs its
transient.

It prints phase_error_ps (largest |refck - fb| rising-edge offset over the last 64
reference cycles), power_mw (supply power over those cycles), spur_dbc (the larger
500 MHz sideband of clk_out over those cycles), the band, the preset and final vt, and the
steps and seconds of each simulation.  It exits non-zero when a simulation fails or a
figure cannot be measured.
"""
import argparse
import os
import sys
import time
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
GAIN = 16                # pump gain code of the first cut (40 uA)
VLO, VMID, VHI = 0.25, 0.35, 0.45
LAST = 64                # reference cycles judged at the end
SETTLE = 32              # reference cycles run before them (the start is phase-aligned)
STEP = "1p"
MAXSTEP = "2p"           # 70 steps a 7 GHz cycle; 3 ps stalls the solver (doc/notes/loop-step-size.md)
# (the short oscillator runs step at 1 ps: their 10 ps enable edge makes 2 ps slower)
T_RAMP = 1e-9            # the start run's supply ramp
T_START = 3e-9           # the start run's length: the ramp, then 2 ns for the latches
START_STEP = "2p"        # its largest step (doc/notes/outbuf-rest-level.md)


def bits(code, n=5):
    return [(code >> i) & 1 for i in range(n)]


def pin_levels(d, band, gain):
    """The static code pins (band, gain, ratio) on a Drive."""
    for i, b in enumerate(bits(band)):
        d.level(f"band{i}", f"band{i}", b)
    for i, b in enumerate(bits(gain)):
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

    def text(self):
        return "\n".join(self.lines) + "\n"


class Loop:
    def __init__(self, workdir, corner, behav):
        self.dir = Path(workdir).resolve()
        self.hdr, net, self.p = spice.corner_files(self.dir, corner)
        self.vdd = self.p["vdd"]
        # nominal run (mc = 0): parallel unit instances fold into one device each (R14)
        self.blocks, self.dev_before, self.dev_after = spice.fold_units(
            spice.block_netlist(net, behav))
        self.log = []

    def deck(self, title, body, method="trap"):
        return (f"* {title}\n.include {self.hdr}\n.param mc=0\n{self.blocks}\n"
                f".include {spice.ROOT / 'cells' / 'elaqon_pll.sp'}\n"
                f".option method={method} rshunt=1e9\n{body}\n.end\n")

    def sim(self, name, body, method="trap"):
        t0 = time.time()
        vals = spice.run(self.deck(name, body, method), self.dir / name, name=name)
        pts, sec = spice.rusage((self.dir / name / f"{name}.log").read_text())
        self.log.append((name, pts, sec, time.time() - t0))
        return vals

    def started(self, name, circuit, drive, analysis):
        """Run a deck from its start (doc/notes/outbuf-rest-level.md).

        circuit: the deck's instances and fixed elements; drive(start) returns its
        sources (a Drive's text) for the start run or for the deck's own run; analysis: the
        .tran line and .control block.  The start run `NAME_start` ramps the supply from
        zero with the resets held (uic: no operating point is solved, every node begins at
        zero with the supply) and runs T_START in steps of at most START_STEP (larger
        steps lose Newton where the latches resolve, part way up the ramp); its last point
        becomes the deck's .nodeset, from which the deck's own operating point is solved by
        Newton (the bias's coarse filter, ~100 ns, is settled there, not in the start run).
        Rshunt (1 Gohm a node) gives the stacks' near-floating nodes a DC path, as in every
        loop deck (doc/notes/loop-step-size.md)."""
        self.sim(f"{name}_start", circuit + drive(True) + f"""
.tran 1p {T_START:.4e} {T_START - 10e-12:.4e} {START_STEP} uic
.control
run
set filetype=ascii
write start.raw
rusage time tranpoints
.endc
""", method="gear")
        names, vals = spice.read_raw_last(self.dir / f"{name}_start" / "start.raw")
        ns = [f"v({k})={v:.6f}" for k, v in zip(names, vals)
              if "#" not in k and k.lower() not in ("0", "time")]
        nodeset = "".join(".nodeset " + " ".join(ns[i:i + 8]) + "\n"
                          for i in range(0, len(ns), 8))
        return self.sim(name, circuit + drive(False) + nodeset + analysis)

    # -- 1 and 2: the band and the vt preset, from short oscillator runs ---------------
    def freq(self, band, vt, tag):
        v = self.vdd
        circuit = f"""
xbias vt en fsel0 fsel1 vf iref vbn vbp vtok vdd 0 bias
Rir iref 0 20k
xvco vbn vbp band0 band1 band2 band3 band4 ring_en ck vdd 0 vco
{ring_loads()}"""

        def drive(start):
            d = Drive(v, start)
            d.supply()
            d.level("vt", "vt", vt / v)
            d.level("en", "en", 1)
            d.level("f0", "fsel0", 0)
            d.level("f1", "fsel1", 0)
            pin_levels(d, band, GAIN)
            d.step("ren", "ring_en", 20e-12, 0, 1)
            return d.text()

        res = self.started(f"osc_{tag}", circuit, drive, f"""
.tran 1p 5n 0 1p
.control
run
meas tran t1 when v(ck)={v / 2} rise=5
meas tran t2 when v(ck)={v / 2} rise=15
let f_ghz = 10/(t2-t1)/1e9
print f_ghz
rusage time tranpoints
.endc
""")
        if "f_ghz" not in res:
            raise spice.SimError(f"osc_{tag}: no frequency measured")
        return res["f_ghz"] * 1e9

    def pick_band(self):
        """Binary search, code 0 the fastest: the largest code still at or above 7.0 GHz
        at vmid, then whichever of it and the next code lies nearer."""
        lo, hi = 0, 31
        seen = {}
        while lo < hi:
            mid = (lo + hi + 1) // 2
            seen[mid] = self.freq(mid, VMID, f"b{mid}")
            if seen[mid] >= F_TARGET:
                lo = mid
            else:
                hi = mid - 1
        for c in (lo, lo + 1):
            if c <= 31 and c not in seen:
                seen[c] = self.freq(c, VMID, f"b{c}")
        cands = [c for c in (lo, lo + 1) if c <= 31]
        return min(cands, key=lambda c: abs(seen[c] - F_TARGET)), seen

    def preset(self, band, fmid):
        """vt for 7.0 GHz on the band's curve: piecewise-linear through vlo, vmid and vhi,
        then one secant step from a run at that estimate.  The curve bends, and a preset
        off by 1 % of frequency leaves a phase tail of R1 C1 (~110 ns) that outlasts the
        settling cycles (doc/notes/loop-vt-preset.md)."""
        flo = self.freq(band, VLO, f"b{band}_vlo")
        fhi = self.freq(band, VHI, f"b{band}_vhi")
        kv = (fhi - flo) / (VHI - VLO)
        if F_TARGET <= fmid:
            v0 = VLO + (VMID - VLO) * (F_TARGET - flo) / (fmid - flo)
        else:
            v0 = VMID + (VHI - VMID) * (F_TARGET - fmid) / (fhi - fmid)
        f1 = self.freq(band, v0, f"b{band}_vest")
        pts = sorted([(VLO, flo), (VMID, fmid), (VHI, fhi)], key=lambda p: abs(p[0] - v0))
        va, fa = pts[0] if abs(pts[0][0] - v0) > 1e-4 else pts[1]
        vt = v0 + (F_TARGET - f1) * (va - v0) / (fa - f1)
        return vt, kv, flo, fhi

    # -- 3 and 4: the restart run and the locked loop --------------------------------
    def circuit(self):
        return """
xpll ref_in en band0 band1 band2 band3 band4 gain0 gain1 gain2 gain3 gain4 ratio0 ratio1
+ div_arm ring_en pump_en pfd_rst hold force fsel0 fsel1 out_en clk_out refck fb near vtok
+ vdd 0 elaqon_pll
Cload clk_out 0 {cload}
Rsrc rsrc ref_in {ref_rs}
Cref ref_in 0 {ref_cwire}
* vt preset: an ideal switch from the preset value to the held filter, opened just before
* the release (an .ic on the floating held node leaves the first operating point unsolved)
Spre vpre xpll.vt spc 0 sw_pre
.model sw_pre sw(vt=0.5 vh=0.01 ron=1 roff=1e16)
"""

    def drive(self, band, t_ref0, t_en, t_rel, vt):
        """The sources of the whole deck (see Drive): the reference, the logic pins, the vt
        preset.  Held at t = 0 (and through the start run): ring stopped, divider disarmed,
        pfd in reset, pump off, filter held and tied to the preset."""
        v = self.vdd
        # the reference: edges of ref_edge (10-90 %) from a smooth source, vdd/2 (1 + tanh(k
        # sin(2 pi fref (t - t_ref0)))), rising through vdd/2 at t_ref0 + n Tref; a pulse
        # source's corners stall ngspice's step control (doc/notes/loop-reference-source.md).
        # In the start run it stands at its t = 0 level.
        k = 2 * np.arctanh(0.8) / (2 * np.pi * FREF * spice.si(self.p["ref_edge"]))
        w = 2 * np.pi * FREF

        def make(start):
            d = Drive(v, start)
            d.supply()
            if start:
                d.level("src", "rsrc", 0.5 * (1 + np.tanh(k * np.sin(w * (0 - t_ref0)))))
            else:
                d.lines.append(f"Bsrc rsrc 0 V={{v(vdd)/2*(1+tanh({k:.5f}*sin({w:.8e}"
                               f"*(time-{t_ref0:.6e}))))}}")
            d.level("en", "en", 1)
            d.step("div", "div_arm", 0.5e-9, 0, 1)
            d.step("ring", "ring_en", t_en, 0, 1)
            d.step("pump", "pump_en", t_rel, 0, 1)
            d.step("prst", "pfd_rst", t_rel, 1, 0)
            d.step("hold", "hold", t_rel, 1, 0)
            d.level("force", "force", 0)
            d.level("f0", "fsel0", 1)
            d.level("f1", "fsel1", 0)
            d.level("out", "out_en", 1)
            pin_levels(d, band, GAIN)
            d.level("pre", "vpre", vt / v)
            # the preset switch's control (it trips at 0.5 V), closed through the start run
            d.lines.append("Vspc spc 0 1" if start else
                           f"Vspc spc 0 pwl(0 1 {t_rel - 60e-12:.5e} 1 {t_rel - 50e-12:.5e} 0)")
            return d.text()
        return make

    def restart(self, band, vt):
        """Ring started at t_en with the loop held: time of the first fb edge after it,
        and of the reference edges at refck."""
        t_en, t_ref0 = 1.0e-9, 0.5e-9
        v = self.started("restart", self.circuit(), self.drive(band, t_ref0, t_en, 20e-9, vt),
                         f"""
.tran {STEP} 8n 0 {MAXSTEP}
.control
run
meas tran tfb when v(fb)={self.vdd / 2} rise=1 td={t_en:.4e}
meas tran tr1 when v(refck)={self.vdd / 2} rise=1 td=0.3n
meas tran tr2 when v(refck)={self.vdd / 2} rise=2 td=0.3n
print tfb tr1 tr2
rusage time tranpoints
.endc
""")
        for k in ("tfb", "tr1", "tr2"):
            if k not in v:
                raise spice.SimError(f"restart: {k} not measured")
        return t_en, t_ref0, v["tfb"], v["tr1"], v["tr2"] - v["tr1"]

    def lock(self, band, vt, t_en, t_ref0, tfb, tr1):
        """The locked loop, started so that the first fb edge meets a refck edge."""
        lat = tfb - t_en                     # ring start to first fb edge
        dly = tr1 - t_ref0                   # source to refck
        k = int(np.ceil((t_en + lat - dly) / TREF)) + 1   # the refck edge fb will meet
        t_ref0_new = t_en + lat - dly - (k - 1) * TREF
        while t_ref0_new < 0.2e-9:
            k -= 1
            t_ref0_new += TREF
        t_fb1 = t_en + lat
        t_rel = t_fb1 - 0.6e-9               # release between the previous edge and fb1
        tstop = t_fb1 + (SETTLE + LAST) * TREF + 0.3e-9
        t_from = tstop - LAST * TREF - 0.2e-9
        v = self.started("loop", self.circuit(), self.drive(band, t_ref0_new, t_en, t_rel, vt),
                         f"""
.tran {STEP} {tstop:.5e} 0 {MAXSTEP}
.control
run
meas tran iavg avg i(vdd) from={t_from:.5e} to={tstop - 0.2e-9:.5e}
meas tran vt_end avg v(xpll.vt) from={t_from:.5e} to={tstop - 0.2e-9:.5e}
print iavg vt_end
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(refck) v(fb) v(clk_out) v(xpll.vt)
rusage time tranpoints
.endc
""")
        for k_ in ("iavg", "vt_end"):
            if k_ not in v:
                raise spice.SimError(f"loop: {k_} not measured")
        data = np.loadtxt(self.dir / "loop" / "loop.dat", skiprows=1)
        return v, data, t_from, tstop, t_rel


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0p70v_25c"))
    ap.add_argument("--behav", default="", help="blocks from behav/: a,b,c or all")
    ap.add_argument("--dir", default=None)
    ap.add_argument("--plot", default=None, help="write the lock-transient PNG here")
    a = ap.parse_args()
    behav = spice.BLOCKS if a.behav == "all" else [b for b in a.behav.split(",") if b]
    wd = os.environ.get("SIGNOFF_DIR") or a.dir or str(
        spice.ROOT / "build" / "loop" / (a.corner + ("_behav" if behav else "")))
    L = Loop(wd, a.corner, behav)
    t_start = time.time()
    band, seen = L.pick_band()
    vt0, kv, flo, fhi = L.preset(band, seen[band])
    print(f"band = {band}")
    print(f"band_f_vmid_ghz = {seen[band] / 1e9:.4f}")
    print(f"kvt_ghz_per_v = {kv / 1e9:.4f}")
    print(f"vt_preset_v = {vt0:.4f}")
    if not 0.15 < vt0 < 0.55:
        raise spice.SimError(f"vt preset {vt0:.3f} V lies outside the fine window")
    t_en, t_ref0, tfb, tr1, tref_meas = L.restart(band, vt0)
    print(f"restart_to_fb_ns = {(tfb - t_en) * 1e9:.4f}")
    v, data, t_from, tstop, t_rel = L.lock(band, vt0, t_en, t_ref0, tfb, tr1)
    t = data[:, 0]
    refck, fb, clk, vt = data[:, 1], data[:, 2], data[:, 3], data[:, 4]
    half = L.vdd / 2
    tr = measure.crossings(t, refck, half)
    tf = measure.crossings(t, fb, half)
    err = measure.edge_offsets(tr, tf, t_from, tstop)
    if len(err) < LAST - 1:
        raise spice.SimError(f"loop: only {len(err)} edge pairs in the last {LAST} cycles")
    phase_error_ps = float(np.max(np.abs(err))) * 1e12
    power_mw = -v["iavg"] * L.vdd * 1e3
    spur = measure.spur_dbc(t, clk, t_from, t_from + LAST * TREF, FREF)
    fout = measure.mean_frequency(measure.crossings(t, clk, half), t_from, tstop)
    print(f"phase_error_ps = {phase_error_ps:.3f}")
    print(f"static_offset_ps = {float(np.mean(err)) * 1e12:.3f}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"fout_ghz = {fout / 1e9:.5f}")
    print(f"vt_locked_v = {v['vt_end']:.4f}")
    for name, pts, sec, wall in L.log:
        print(f"steps_{name} = {pts if pts is not None else -1}")
        print(f"seconds_{name} = {sec if sec is not None else wall:.1f}")
    print(f"seconds_total = {time.time() - t_start:.1f}")
    print(f"devices_cells = {L.dev_before}")
    print(f"devices_simulated = {L.dev_after}")
    if a.plot:
        measure.plot_lock(t, vt, tr, tf, t_rel, a.plot,
                          f"benches/loop.py (make run), {a.corner}, N 14, band {band}"
                          + (f", behavioural {','.join(behav)}" if behav else ""))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimError as e:
        print(f"loop: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
