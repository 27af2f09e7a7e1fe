#!/usr/bin/env python3
"""Oscillator bench: the 32 tuning bands of vco + bias, loaded by the div2 and outbuf inputs.

    python3 benches/osc.py --corner tt_0p70v_25c        (by hand; works in build/osc/CORNER)
    SIGNOFF_DIR=... SIGNOFF_HEADER=... SIGNOFF_NETLIST=... python3 benches/osc.py

Method, one ngspice process at a time, one thread, method=trap, step 1 ps:
1. bias DC: the bias cell alone at vt = 0.22, 0.35, 0.48 V (vtok trips, vmid) and vt = vdd
   gives vbn and vbp; the surrogate ring sees them through 1 kohm, about the diodes' 1/gm.
2. loads: the real div2 and outbuf inputs on `out` at code 0, vmid, against 0 and 4 fF
   give their equivalent capacitance (`load_ceq_ff`).
3. surrogate sweep: for each code a ring transient driven by those vbn/vbp and loaded by
   that capacitance, one segment per vt, the frequency over NCYC cycles after a settling
   time; code 0 adds a segment at vt = vdd (fmax).  It is ten times faster than the real
   circuit, and it only picks the bands that set the judged figures.
4. the band that holds 7.0 GHz nearest vmid: the surrogate at vt = vmid, vmid +- 20 mV
   (kvt), then with 5 mV in series with vbn, then vbp (their gains), and the ring's power.
5. real runs (issue 6, section 6): the ring with the real bias (vt from an ideal source,
   vbn and vbp from the bias cell, no shortcut) and the real div2 and outbuf inputs (cload
   on outbuf's output) at the points that set cover_lo_ghz, cover_hi_ghz and overlap_pct,
   first the ones the surrogate names, then every point that could take a figure over
   (below), at most MAX_POINTS.  The real bias settles with a time constant of ~0.3 ns
   after the ring starts and after each vt step (doc/notes/osc-real-bias-settling.md), so
   each point settles SETTLE_REAL, and the frequency of NPRE cycles must agree with that
   of the NCYC measured ones within SETTLE_TOL (else the band reruns with twice the
   settling, once).  The 7 GHz band at vmid is run the same way for the bias's power.
   These decks fold parallel unit instances into one device (spice.fold_units, as the
   loop bench does): at mc = 0 it is the same circuit (tests/test_fold.py; band 3 at tt,
   three vt, agreed to 1.3e-5 folded and unfolded) and runs 1.6 times faster.
   Takeover: a point not rerun is predicted as its surrogate value times the real/surrogate
   ratio of the nearest rerun band at the same vt, and bounded by +-delta, delta the
   largest deviation met so far (at least DELTA_MIN); a pair whose overlap could fall
   below the judged least (or to zero), or a band whose edge could pass a judged end of the
   range, is rerun too.  Judged figures are taken only from rerun points; contenders left
   over at MAX_POINTS make the bench fail (undecided).
6. drift (issue 4, case 1; only with --drift, as it doubles the run): at this corner's
   process, rspread and cspread, the band for 7.0 GHz nearest vmid is picked at each of
   -40/125 C x 0.665/0.735 V and held at the other three; `drift_vt_min_v`/`drift_vt_max_v`
   are the vt they need (the loop needs them inside the vtok trips, 0.22-0.48 V).  The drift
   bench skips step 5 and prints the surrogate's range figures under their surrogate names.
Figures follow the brief: cover_lo/hi_ghz are the ends of the continuous union of the
bands' [f(0.22), f(0.48)] that holds 6.0 GHz; overlap_pct the least, over adjacent pairs,
of their overlap over the step between their centres (f at vmid).  The surrogate's own
figures and its deviation from the real runs are printed beside them (`*_surrogate_*`,
`dev_pct_bNN_vtMMM` = (surrogate / real - 1) x 100 for each rerun point,
`surrogate_dev_pct_max`).  osc_curves.csv (band, vt, f_ghz: the surrogate sweep) and
osc_real.csv (the rerun points) are written in the work folder.  Any failed simulation or
missing measure exits non-zero.
"""
import argparse
import csv
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import spice  # noqa: E402

VT = (0.22, 0.35, 0.48)          # vtok trips and vmid
DVT = 0.02                       # vt step for kvt
NCYC = 5                         # cycles measured per segment
SETTLE = 0.35e-9                 # after a step of vbn/vbp: ~6 time constants of 1 k and the ring gates
DV = 5e-3                        # offset on vbn, vbp for their gains
SETTLE_REAL = 2.0e-9             # real bias: ~0.3 ns time constant, 2 ns leave ~0.01 %
NPRE = 3                         # cycles of the settling check before the NCYC measured
SETTLE_TOL = 5e-4                # check: NPRE cycles' frequency within 0.05 % of NCYC's
DELTA_MIN = SETTLE_TOL            # least bound on a point not rerun: what a point resolves
MAX_POINTS = 20                  # most vt points run with the real bias and loads


class BenchError(RuntimeError):
    pass


def has_cell(net_text, name):
    return re.search(rf"(?im)^\s*\.subckt\s+{name}\s", net_text) is not None


def bias_line(net_text, vt="vt", en="en", vdd="vdd"):
    """The bias instance, its ports connected by name: fsel 10 (vf = vhi, unused here),
    vf, iref and vtok on nets of their own.  A port the bench does not know fails."""
    m = re.search(r"(?im)^\s*\.subckt\s+bias\s+(.*(?:\n\+.*)*)", net_text)
    if not m:
        raise BenchError("bias: no .subckt bias in the netlist")
    ports = m.group(1).replace("\n+", " ").split()
    conn = {"vt": vt, "en": en, "fsel0": "0", "fsel1": vdd, "vf": "vf", "iref": "iref",
            "vbn": "vbn", "vbp": "vbp", "vtok": "vtok", "vdd": vdd, "vss": "0"}
    unknown = [q for q in ports if q.lower() not in conn]
    if unknown:
        raise BenchError(f"bias: ports unknown to the osc bench: {' '.join(unknown)}")
    return "xb " + " ".join(conn[q.lower()] for q in ports) + " bias"


def loads(net_text):
    """Load lines on `out`: the real div2 and outbuf inputs where the netlist has them."""
    lines, notes = [], []
    if has_cell(net_text, "div2"):
        lines.append("xld2 out vddl q2 vddl 0 div2")
    else:
        lines.append("cld2 out 0 1.5f")
        notes.append("load: div2 missing, 1.5 fF stand-in on out")
    if has_cell(net_text, "outbuf"):
        # outbuf's ren on the ring's enable: its slicer rests at a defined level while the
        # ring is stopped (doc/notes/outbuf-rest-level.md)
        lines += ["xlob out vddl en ob vddl 0 outbuf", "clob ob 0 {cload}"]
    else:
        lines.append("clob out 0 1.5f")
        notes.append("load: outbuf missing, 1.5 fF stand-in on out")
    return "\n".join(lines), notes


def head(hdr, net):
    return f"* osc bench\n.include {hdr}\n.param mc=0\n.include {net}\n"


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"


def steps(vals, seg, t0=0.0):
    """PWL of values held for `seg` each, 20 ps ramps between."""
    pts, t = [], t0
    for i, v in enumerate(vals):
        if i:
            pts.append((t + 20e-12, v))
        else:
            pts.append((0.0, v))
        t += seg[i]
        pts.append((t, v))
    return pwl(pts)


def code_lines(code, vdd):
    return "\n".join(f"vb{b} b{b} 0 {vdd if (code >> b) & 1 else 0}" for b in range(5))


def bias_dc(hdr, net, wd, vdd):
    """vbn, vbp and supply current of the bias at each vt: VT, vdd, vmid +- DVT."""
    vts = list(VT) + [vdd, 0.35 + DVT, 0.35 - DVT]
    body = head(hdr, net) + f"""vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vvt vt 0 0.35
{bias_line(Path(net).read_text())}
nload iref iref 0 0 nmos_rvt l=20n nfin=2 delvtrand=0
.control
"""
    for i, v in enumerate(vts):
        body += (f"alter vvt dc={v}\nop\nlet dc_vbn_{i} = v(vbn)\nlet dc_vbp_{i} = v(vbp)\n"
                 f"let dc_ib_{i} = -i(vdd)\nprint dc_vbn_{i} dc_vbp_{i} dc_ib_{i}\n")
    body += ".endc\n.end\n"
    # Newton from the all-zero start can meet a NaN in the bias at some corners and not at
    # others (doc/notes/bias-op-nan-ss-cold-high-supply.md): try plain Newton, then gmin
    # stepping first; any converged operating point is the circuit's, none is made up.
    # Last, continuation by hand: for each vt a DC sweep of the supply from 0.3 V up to
    # vdd, each point started from the one before; its last point is the operating point
    # at vdd (it converged at -40 C, 0.735 V where the first op met the NaN).
    # vt is swept as the same share of the supply as it has at vdd (a VCVS on the supply):
    # the vtok trips are ratios of the supply, so vt then never crosses a trip on the way up
    # and no comparator passes its decision point, where its DC solution is ill-posed
    # (doc/notes/drift-bias-dc-at-a-trip.md).
    npts = int(round((vdd - 0.3) / 0.005))
    vtop = 0.3 + npts * 0.005
    sweep = (body.split(".control\n")[0].replace("vvt vt 0 0.35", "evt vt 0 vdd 0 0.5")
             + ".control\n")
    for i, v in enumerate(vts):
        sweep += (f"alter evt gain={v / vtop:.6f}\ndc vdd 0.3 {vtop:.4f} 0.005\n"
                  f"let dc_vbn_{i} = v(vbn)[{npts}]\nlet dc_vbp_{i} = v(vbp)[{npts}]\n"
                  f"let dc_ib_{i} = -i(vdd)[{npts}]\nprint dc_vbn_{i} dc_vbp_{i} dc_ib_{i}\n")
    sweep += ".endc\n.end\n"
    err = None
    for text in (body, body.replace(".control\n", ".option noopiter\n.control\n", 1), sweep):
        try:
            r = spice.run(text, wd, name="bias_dc")
            break
        except spice.SimError as e:
            err = e
    else:
        raise err
    out = []
    for i, v in enumerate(vts):
        try:
            out.append((v, r[f"dc_vbn_{i}"], r[f"dc_vbp_{i}"], r[f"dc_ib_{i}"]))
        except KeyError as e:
            raise BenchError(f"bias DC: missing {e}")
    return out


def seg_meas(name, t_start, vdd):
    """Times of the 1st and (NCYC+1)th rising edge of out after t_start."""
    return (f"meas tran {name}_a when v(out)={vdd / 2} rise=1 td={t_start:.6e}\n"
            f"meas tran {name}_b when v(out)={vdd / 2} rise={NCYC + 1} td={t_start:.6e}\n")


def seg_freq(r, name, t_start, t_end):
    try:
        a, b = r[f"{name}_a"], r[f"{name}_b"]
    except KeyError as e:
        raise BenchError(f"missing measure {e}")
    if not (t_start < a < b <= t_end):
        raise BenchError(f"measure {name} outside its segment ({a:g}, {b:g} in {t_start:g}-{t_end:g})")
    return NCYC / (b - a)


def band_run(hdr, net, wd, vdd, code, pts, f_est, load_lines, dvn=None, dvp=None,
             name=None, power=False):
    """Ring transient on bias DC points pts [(vt, vbn, vbp, ib)], one segment each.

    f_est: one estimate a segment (Hz), or one for all; a segment holds NCYC + 1.5 periods
    at 0.9 f_est after SETTLE.  dvn/dvp: offsets (V) a segment in series with vbn/vbp.
    Returns the frequency a segment (and the ring's supply power in the first, if asked).
    """
    n = len(pts)
    fe = list(f_est) if isinstance(f_est, (list, tuple)) else [f_est] * n
    fe = (fe + [fe[-1]] * n)[:n]
    dvn = dvn or [0.0] * n
    dvp = dvp or [0.0] * n
    segs, starts, t = [], [], 30e-12   # en rises at 20 ps
    for i in range(n):
        first = 0.1e-9 if i == 0 else 0.0      # the start itself
        seg = first + SETTLE + (NCYC + 1.5) / (0.9 * fe[i])
        starts.append(t + first + SETTLE)
        segs.append(seg)
        t += seg
    tstop = t
    body = head(hdr, net) + f"""vdd vdd 0 {{vdd}}
vddl vddl 0 {{vdd}}
ven en 0 pwl(0 0 20p 0 30p {{vdd}})
{code_lines(code, vdd)}
vbn vbns 0 {steps([p[1] + d for p, d in zip(pts, dvn)], segs, 30e-12)}
vbp vbps 0 {steps([p[2] + d for p, d in zip(pts, dvp)], segs, 30e-12)}
rbn vbns vbn 1k
rbp vbps vbp 1k
xv vbn vbp b0 b1 b2 b3 b4 en out vdd 0 vco
{load_lines}
.option method=trap
.control
tran 1p {tstop:.6e}
"""
    for i in range(n):
        body += seg_meas(f"s{i}", starts[i], vdd)
    if power:
        body += "meas tran i_ring avg i(vdd) from=$&s0_a to=$&s0_b\n"
    body += ".endc\n.end\n"
    r = spice.run(body, wd, name=name or f"band{code:02d}")
    ends = [30e-12 + sum(segs[:i + 1]) for i in range(n)]
    f = [seg_freq(r, f"s{i}", starts[i], ends[i]) for i in range(n)]
    if power:
        if "i_ring" not in r:
            raise BenchError("missing measure i_ring")
        return f, -r["i_ring"] * vdd
    return f


def outbuf_guess(net_text, vdd):
    """A first guess (.nodeset) of outbuf's enable path with en high, for the operating
    point with the ring stopped (doc/notes/loop-outbuf-operating-point.md); only the
    nodes that the cell has."""
    cells = spice.subckts(net_text)
    body = cells.get("outbuf", "")
    if re.search(r"(?im)^\s*\.subckt\s+outbuf\s+ck\s+en\s+ren\b", body):
        return ""      # ren holds the enable path at its rest state: no guess is needed
    want = {"q1": vdd, "q2": vdd, "l": vdd, "lb": 0, "lf": vdd}
    nets = {w for line in body.splitlines()[1:] if not line.lstrip().startswith("*")
            for w in line.split("$")[0].split()[1:]}
    have = [k for k in want if k in nets]
    if not have:
        return ""
    return ".nodeset " + " ".join(f"v(xlob.{k})={want[k]}" for k in have) + "\n"


def real_run(hdr, net_f, wd, vdd, code, ks, f_est, load_lines, name, settle=SETTLE_REAL,
             mid=None, ob_guess="", power=False):
    """Ring, real bias and real loads at one band; vt from an ideal source, held at 0.35 V
    for the operating point (at a vtok trip the operating point can fail), then stepped
    through VT[k] for k in ks, one segment each.

    f_est: the surrogate's frequency a segment (Hz).  A segment holds `settle`, then NPRE
    cycles (the settling check) and NCYC measured ones.  Returns [(f, f_pre), ...], the
    steps, and the ring's and the bias's power in the first segment if asked.
    """
    segs, starts, t = [], [], 20e-12
    pts = [(0.0, VT[1]), (t, VT[1])]
    for k, fe in zip(ks, f_est):
        seg = settle + (NPRE + NCYC + 1.5) / (0.9 * fe)
        pts.append((t + 20e-12, VT[k]))
        starts.append(t + settle)
        segs.append((t, t + seg))
        t += seg
        pts.append((t, VT[k]))
    body = head(hdr, net_f) + f"""vdd vdd 0 {{vdd}}
vddb vddb 0 {{vdd}}
vddl vddl 0 {{vdd}}
ven en 0 pwl(0 0 20p 0 30p {{vdd}})
{code_lines(code, vdd)}
vvt vt 0 {pwl(pts)}
{bias_line(Path(net_f).read_text(), en="vddb", vdd="vddb")}
nload iref iref 0 0 nmos_rvt l=20n nfin=2 delvtrand=0
xv vbn vbp b0 b1 b2 b3 b4 en out vdd 0 vco
{load_lines}
.option method=trap
.control
tran 1p {t:.6e}
let osc_steps = length(time)
print osc_steps
"""
    for i, t_start in enumerate(starts):
        body += (f"meas tran s{i}_a when v(out)={vdd / 2} rise=1 td={t_start:.6e}\n"
                 f"meas tran s{i}_m when v(out)={vdd / 2} rise={NPRE + 1} td={t_start:.6e}\n"
                 f"meas tran s{i}_b when v(out)={vdd / 2} rise={NPRE + NCYC + 1} "
                 f"td={t_start:.6e}\n")
    if power:
        body += ("meas tran i_ring avg i(vdd) from=$&s0_m to=$&s0_b\n"
                 "meas tran i_bias avg i(vddb) from=$&s0_m to=$&s0_b\n")
    body += ".endc\n.end\n"
    # operating point: plain Newton, then gmin stepping first, then starts near the bias
    # DC's vbn and vbp (a guess only: the operating point is whatever Newton converges to);
    # each with outbuf's first guess where it has the nodes
    tries = ["", ".option noopiter\n"]
    if mid:
        for dn, dp in ((0, 0), (0, 0.006), (0.006, 0), (0, -0.006), (-0.006, 0)):
            tries.append(f".nodeset v(vbn)={mid[1] + dn:.6f} v(vbp)={mid[2] + dp:.6f}\n")
    err = None
    for opt in tries:
        try:
            r = spice.run(body.replace(".control\n", ob_guess + opt + ".control\n", 1), wd,
                          name=name)
            break
        except spice.SimError as e:
            err = e
    else:
        raise err
    out = []
    for i, ((t0, t1), t_start) in enumerate(zip(segs, starts)):
        try:
            a, m, b = r[f"s{i}_a"], r[f"s{i}_m"], r[f"s{i}_b"]
        except KeyError as e:
            raise BenchError(f"{name}: missing measure {e}")
        if not (t_start < a < m < b <= t1):
            raise BenchError(f"{name}: measure s{i} outside its segment "
                             f"({a:g}, {m:g}, {b:g} in {t_start:g}-{t1:g})")
        out.append((NCYC / (b - m), NPRE / (m - a)))
    if "osc_steps" not in r:
        raise BenchError(f"{name}: missing osc_steps")
    res = {"f": out, "steps": int(r["osc_steps"])}
    if power:
        for k in ("i_ring", "i_bias"):
            if k not in r:
                raise BenchError(f"{name}: missing measure {k}")
        res["p_ring"] = -r["i_ring"] * vdd
        res["p_bias"] = -r["i_bias"] * vdd
    return res


def vt_for(c, f=7.0e9):
    """vt that gives f on a band's curve [f(0.22), f(0.35), f(0.48)], linear beyond the ends."""
    if f <= c[1]:
        return VT[0] + (VT[1] - VT[0]) * (f - c[0]) / (c[1] - c[0])
    return VT[1] + (VT[2] - VT[1]) * (f - c[1]) / (c[2] - c[1])


def drift(hdr, net, wd, b7, load):
    """Issue 4, case 1: at this process, the band for 7.0 GHz picked at each extreme of
    temperature and supply, then held at the other extremes: the vt each then needs."""
    conds = [(-40, 0.665), (-40, 0.735), (125, 0.665), (125, 0.735)]
    text = Path(hdr).read_text()
    heads, dcs, cache = {}, {}, {}
    for temp, v in conds:
        tag = f"drift_{'m40' if temp < 0 else temp}_{int(round(v * 1000))}"
        h = (Path(wd) / f"{tag}.spice").resolve()
        t = re.sub(r"(?im)^\.temp\s+\S+", f".temp {temp}", text)
        t = re.sub(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={v}", t)
        h.write_text(t)
        heads[(temp, v)] = (h, Path(wd) / tag)
        dcs[(temp, v)] = bias_dc(h, net, Path(wd) / tag, v)

    def curve(c, b):
        if (c, b) not in cache:
            h, d = heads[c]
            cache[(c, b)] = band_run(h, net, d, c[1], b, dcs[c][:3], 5.0e9, load)
        return cache[(c, b)]

    pick = {}
    for c in conds:
        b = b7
        while True:   # walk to the band whose vt for 7.0 GHz is nearest vmid
            e = vt_for(curve(c, b)) - 0.35
            nb = b - 1 if e > 0 else b + 1
            if not 0 <= nb <= 31:
                break
            if abs(vt_for(curve(c, nb)) - 0.35) >= abs(e):
                break
            b = nb
        pick[c] = b
    vts = [vt_for(curve(d, b)) for c, b in pick.items() for d in conds if d != c]
    return min(vts), max(vts), pick


def cover(curves, target=6.0e9):
    """Ends of the connected union of [f(0.22), f(0.48)] that holds target."""
    iv = sorted((min(c[0], c[2]), max(c[0], c[2])) for c in curves.values())
    comps = []
    for lo, hi in iv:
        if comps and lo <= comps[-1][1]:
            comps[-1][1] = max(comps[-1][1], hi)
        else:
            comps.append([lo, hi])
    for lo, hi in comps:
        if lo <= target <= hi:
            return lo, hi
    raise BenchError(f"no band covers {target / 1e9:.2f} GHz")


def pair_overlap(c, b):
    """Overlap of bands b and b + 1 over the step between their centres, in %."""
    step = c[b][1] - c[b + 1][1]
    if step <= 0:
        raise BenchError(f"bands {b} and {b + 1} are not in order at vmid")
    return (c[b + 1][2] - c[b][0]) / step * 100


def pair_points(b):
    return {(b, 0), (b, 1), (b + 1, 1), (b + 1, 2)}


def figures(c):
    """cover_lo, cover_hi, the overlaps, the least pair, and the points (band, vt index)
    that set them on curves c."""
    lo, hi = cover(c)
    lo_pt = next((b, k) for b in sorted(c) for k in (0, 2) if c[b][k] == lo)
    hi_pt = next((b, k) for b in sorted(c) for k in (0, 2) if c[b][k] == hi)
    ovl = [pair_overlap(c, b) for b in range(31)]
    w = ovl.index(min(ovl))
    return lo, hi, ovl, w, {lo_pt, hi_pt} | pair_points(w)


class Judge:
    """The real runs at the points that set the range and overlap figures."""

    def __init__(self, hdr, net_f, wd, vdd, curves, load_lines, mid, ob_guess):
        self.args = (hdr, net_f, wd, vdd)
        self.curves, self.load, self.mid, self.ob = curves, load_lines, mid, ob_guess
        self.real, self.pre = {}, {}        # (band, k) -> f, and its settling check
        self.steps, self.seconds, self.runs = 0, 0.0, 0

    def run(self, b, ks, power=False):
        hdr, net_f, wd, vdd = self.args
        settle = SETTLE_REAL
        for attempt in (1, 2):
            t0 = time.time()
            name = f"real{b:02d}_" + "".join(str(k) for k in ks) + ("_p" if power else "")
            res = real_run(hdr, net_f, wd, vdd, b, ks, [self.curves[b][k] for k in ks],
                           self.load, name, settle=settle, mid=self.mid, ob_guess=self.ob,
                           power=power)
            dt = time.time() - t0
            self.steps += res["steps"]
            self.seconds += dt
            self.runs += 1
            chk = [abs(fp / f - 1) for f, fp in res["f"]]
            print(f"real run band {b}, vt {', '.join(str(VT[k]) for k in ks)}: "
                  f"{res['steps']} steps, {dt:.0f} s, settling {settle * 1e9:.1f} ns, "
                  f"check {max(chk) * 100:.4f} %", flush=True)
            if max(chk) <= SETTLE_TOL:
                break
            settle *= 2
        else:
            raise BenchError(f"band {b}: not settled after {settle / 2e-9:.1f} ns "
                             f"(check {max(chk) * 100:.3f} % > {SETTLE_TOL * 100} %)")
        for k, (f, fp), c in zip(ks, res["f"], chk):
            self.real[(b, k)] = f
            self.pre[(b, k)] = c
        return res

    def run_points(self, pts):
        for b in sorted({p[0] for p in pts}):
            self.run(b, [k for k in (1, 0, 2) if (b, k) in pts])

    def bounds(self, b, k, delta):
        """A point's value: real where run, else predicted; and its bounds."""
        if (b, k) in self.real:
            f = self.real[(b, k)]
            return f, f, f
        ratio = {p: f / self.curves[p[0]][p[1]] for p, f in self.real.items()}
        same = [p for p in ratio if p[1] == k] or list(ratio)
        dmin = min(abs(p[0] - b) for p in same)
        qs = [ratio[p] for p in same if abs(p[0] - b) == dmin]
        f = self.curves[b][k] * sum(qs) / len(qs)
        return f, f * (1 - delta), f * (1 + delta)

    def judge(self):
        """Rerun the surrogate's setting points, then every point that could take a figure
        over, until none is left; return the judged figures."""
        _, _, _, _, need = figures(self.curves)
        self.run_points(need - set(self.real))
        while True:
            delta = max([DELTA_MIN] + [abs(f / self.curves[b][k] - 1)
                                       for (b, k), f in self.real.items()])
            m = {b: [self.bounds(b, k, delta)[0] for k in range(3)] for b in self.curves}
            lo, hi, ovl, w, need = figures(m)
            todo = need - set(self.real)
            full = [b for b in range(31) if pair_points(b) <= set(self.real)]
            jmin = min(ovl[b] for b in full) if full else None
            for b in range(31):
                if b in full:
                    continue
                a_lo = self.bounds(b + 1, 2, delta)[1]
                b_hi = self.bounds(b, 0, delta)[2]
                c_hi = self.bounds(b, 1, delta)[2]
                d_lo = self.bounds(b + 1, 1, delta)[1]
                least = (a_lo - b_hi) / (c_hi - d_lo) * 100 if c_hi > d_lo else -1.0
                if least <= 0 or jmin is None or least < jmin:
                    todo |= pair_points(b) - set(self.real)
            for b in self.curves:
                for k in (0, 2):
                    if (b, k) not in self.real:
                        _, f_lo, f_hi = self.bounds(b, k, delta)
                        if f_lo < lo or f_hi > hi:
                            todo.add((b, k))
            if not todo:
                return {"lo": lo, "hi": hi, "ovl": ovl[w], "w": w, "delta": delta}
            if len(self.real) + len(todo) > MAX_POINTS:
                raise BenchError(
                    f"undecided: {len(todo)} more points could set a figure "
                    f"({', '.join(f'b{b} vt {VT[k]}' for b, k in sorted(todo))}) beyond "
                    f"{MAX_POINTS} real points; bound delta {delta * 100:.3f} %")
            print(f"takeover check: {len(todo)} more points (bound delta "
                  f"{delta * 100:.3f} %)", flush=True)
            self.run_points(todo)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt_0p70v_25c")
    ap.add_argument("--drift", action="store_true",
                    help="the drift case instead of the real runs (~2 more minutes)")
    a = ap.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", a.corner)
    wd = Path(os.environ.get("SIGNOFF_DIR", "build/osc/" + corner))
    cells = None
    if not os.environ.get("SIGNOFF_HEADER"):
        cells = ["vco", "bias"] + [c for c in ("div2", "outbuf")
                                   if (spice.ROOT / "cells" / f"{c}.sp").exists()]
    hdr, net, par = spice.corner_files(wd, corner, cells)
    hdr, net = Path(hdr).resolve(), Path(net).resolve()
    vdd = par["vdd"]
    net_text = net.read_text()
    load_lines, notes = loads(net_text)
    for n in notes:
        print(n)
    t0 = time.time()
    try:
        dc = bias_dc(hdr, net, wd, vdd)
        # the loads' equivalent capacitance at code 0, vmid, where they weigh the most
        ceq = None
        if not notes:
            f_real = band_run(hdr, net, wd, vdd, 0, dc[1:2], 8e9, load_lines, name="load_real")[0]
            f_c0 = band_run(hdr, net, wd, vdd, 0, dc[1:2], 8e9, "", name="load_c0")[0]
            f_c4 = band_run(hdr, net, wd, vdd, 0, dc[1:2], 8e9, "cl out 0 4f",
                            name="load_c4")[0]
            ceq = 4.0 * (1 / f_real - 1 / f_c0) / (1 / f_c4 - 1 / f_c0)
            if not 0 <= ceq < 40:
                raise BenchError(f"load calibration out of range: {ceq:g} fF")
            sweep_load = f"cl out 0 {ceq:.4f}f"
        else:
            sweep_load = load_lines
        curves = {}
        # code 0 first with a slow guess; then each band from the one before (<= 10 % step)
        curves[0] = band_run(hdr, net, wd, vdd, 0, dc[:4], [6e9, 6e9, 6e9, 9e9], sweep_load)
        fmax = curves[0][3]
        curves[0] = curves[0][:3]
        for code in range(1, 32):
            curves[code] = band_run(hdr, net, wd, vdd, code, dc[:3], curves[code - 1],
                                    sweep_load)
        lo_s, hi_s, ovl_s, w_s, _ = figures(curves)
        t_sweep = time.time() - t0
        # band holding 7.0 GHz nearest vmid: vt for 7.0 GHz by interpolation on its curve
        best = None
        for b, c in curves.items():
            if not (c[0] <= 7.0e9 <= c[2]):
                continue
            vt7 = vt_for(c)
            if best is None or abs(vt7 - 0.35) < abs(best[1] - 0.35):
                best = (b, vt7)
        if best is None:
            raise BenchError("no band holds 7.0 GHz between the vtok trips")
        b7 = best[0]
        # gains at that band: vt +- DVT through the bias DC; 5 mV in series with vbn, vbp
        mid = dc[1]
        g, p_ring = band_run(hdr, net, wd, vdd, b7, [mid, dc[4], dc[5], mid, mid],
                             curves[b7][1], sweep_load, dvn=[0, 0, 0, DV, 0],
                             dvp=[0, 0, 0, 0, DV], name="gains", power=True)
        judged = None
        if not a.drift:
            if notes:
                raise BenchError("the real runs need the div2 and outbuf cells")
            folded, n_dev, n_fold = spice.fold_units(net_text)
            net_f = (wd / "cells_folded.spice").resolve()
            net_f.write_text(folded)
            print(f"real runs: cells folded for mc = 0, {n_dev} devices as {n_fold}")
            jd = Judge(hdr, net_f, wd, vdd, curves, load_lines, mid, outbuf_guess(net_text, vdd))
            full = jd.run(b7, [1], power=True)
            judged = jd.judge()
    except (spice.SimError, BenchError) as e:
        print(f"FAILED: {e}")
        return 1
    with open(wd / "osc_curves.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["band", "vt", "f_ghz"])
        for b in sorted(curves):
            for v, fb in zip(VT, curves[b]):
                w.writerow([b, v, f"{fb / 1e9:.5f}"])
    f_lo = min(c[0] for c in curves.values())
    f_hi = max(c[2] for c in curves.values())
    if ceq is not None:
        print(f"load_ceq_ff = {ceq:.3f}")
    if judged:
        print(f"cover_lo_ghz = {judged['lo'] / 1e9:.4f}")
        print(f"cover_hi_ghz = {judged['hi'] / 1e9:.4f}")
        print(f"overlap_pct = {judged['ovl']:.2f}")
        print(f"overlap_worst_band = {judged['w']}")
    print(f"cover_lo_surrogate_ghz = {lo_s / 1e9:.4f}")
    print(f"cover_hi_surrogate_ghz = {hi_s / 1e9:.4f}")
    print(f"overlap_surrogate_pct = {ovl_s[w_s]:.2f}")
    print(f"overlap_surrogate_worst_band = {w_s}")
    if judged:
        print(f"cover_lo_dev_pct = {(lo_s / judged['lo'] - 1) * 100:.3f}")
        print(f"cover_hi_dev_pct = {(hi_s / judged['hi'] - 1) * 100:.3f}")
        print(f"overlap_dev_pct = {(ovl_s[w_s] / judged['ovl'] - 1) * 100:.3f}")
        devs = {p: (curves[p[0]][p[1]] / f - 1) * 100 for p, f in jd.real.items()}
        with open(wd / "osc_real.csv", "w", newline="") as fh:
            w = csv.writer(fh)
            w.writerow(["band", "vt", "f_real_ghz", "f_surrogate_ghz", "dev_pct",
                        "settling_check_pct"])
            for (b, k) in sorted(jd.real):
                w.writerow([b, VT[k], f"{jd.real[(b, k)] / 1e9:.5f}",
                            f"{curves[b][k] / 1e9:.5f}", f"{devs[(b, k)]:.4f}",
                            f"{jd.pre[(b, k)] * 100:.4f}"])
        for (b, k) in sorted(jd.real):
            print(f"dev_pct_b{b:02d}_vt{round(VT[k] * 1000):03d} = {devs[(b, k)]:.3f}")
        print(f"surrogate_dev_pct_max = {max(abs(d) for d in devs.values()):.3f}")
        print(f"takeover_bound_pct = {judged['delta'] * 100:.3f}")
        print(f"real_points = {len(jd.real)}")
        print(f"real_runs = {jd.runs}")
        print(f"real_steps = {jd.steps}")
        print(f"real_seconds = {jd.seconds:.0f}")
    print(f"fmax_ghz = {fmax / 1e9:.4f}")
    print(f"band0_vmid_ghz = {curves[0][1] / 1e9:.4f}")
    print(f"band31_vmid_ghz = {curves[31][1] / 1e9:.4f}")
    print(f"span_lo_ghz = {f_lo / 1e9:.4f}")
    print(f"span_hi_ghz = {f_hi / 1e9:.4f}")
    print(f"band_7g = {b7}")
    print(f"vt_7g_v = {best[1]:.4f}")
    print(f"f_7g_vmid_ghz = {g[0] / 1e9:.4f}")
    print(f"kvt_ghz_per_v = {(g[1] - g[2]) / (2 * DVT) / 1e9:.4f}")
    print(f"kvt_per_f_per_v = {(g[1] - g[2]) / (2 * DVT) / g[0]:.4f}")
    print(f"kvbn_ghz_per_v = {(g[3] - g[0]) / DV / 1e9:.3f}")
    print(f"kvbp_ghz_per_v = {(g[4] - g[0]) / DV / 1e9:.3f}")
    print(f"power_ring_mw = {p_ring * 1e3:.4f}")
    if judged:
        print(f"fullbias_dev_pct = {(full['f'][0][0] / g[0] - 1) * 100:.3f}")
        print(f"power_ring_fullbias_mw = {full['p_ring'] * 1e3:.4f}")
        print(f"power_bias_mw = {full['p_bias'] * 1e3:.4f}")
    print(f"sweep_seconds = {t_sweep:.0f}")
    print(f"bench_seconds = {time.time() - t0:.0f}", flush=True)
    if a.drift:
        try:
            dmin, dmax, dpick = drift(hdr, net, wd, b7, sweep_load)
        except (spice.SimError, BenchError) as e:
            print(f"FAILED (drift): {e}")
            return 1
        print(f"drift_vt_min_v = {dmin:.4f}")
        print(f"drift_vt_max_v = {dmax:.4f}")
        print("drift bands picked (temp C, vdd V): "
              + ", ".join(f"{c[0]}/{c[1]}: {b}" for c, b in dpick.items()))
        print(f"bench_seconds_with_drift = {time.time() - t0:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
