"""The cells keep the project's netlist rules (doc/interfaces.md, 'Rules every cell keeps'):
every transistor has its mismatch term and a comment giving the reason for its size, every
designed R and C its spread, every local net its {cwire}."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = sorted(p for p in (ROOT / "cells").glob("*.sp") if p.stem != "elaqon_pll")


def subckts(path):
    """(name, ports, body lines) of each .subckt in a file, continuation lines joined."""
    lines, out = [], []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    cur = None
    for l in lines:
        s = l.strip()
        if s.lower().startswith(".subckt"):
            f = s.split()
            cur = (f[1], [p for p in f[2:] if "=" not in p], [])
        elif s.lower().startswith(".ends"):
            out.append(cur)
            cur = None
        elif cur is not None and s and not s.startswith("*"):
            cur[2].append(s)
    return out


@pytest.mark.parametrize("path", CELLS, ids=lambda p: p.stem)
def test_devices_carry_mismatch_and_reason(path):
    for name, _, body in subckts(path):
        for l in body:
            if l[0] in "Nn":
                assert "delvtrand={mc*agauss(0,vt_sigma,1)}" in l.replace(" ", ""), l
                assert "$" in l, f"{name}: no reason beside {l}"


@pytest.mark.parametrize("path", CELLS, ids=lambda p: p.stem)
def test_r_and_c_carry_spread(path):
    for name, _, body in subckts(path):
        for l in body:
            code = l.split("$")[0]
            if l[0] in "Rr":
                assert "rspread" in code, f"{name}: {l}"
            if l[0] in "Cc":
                assert "cspread" in code or "{cwire}" in code, f"{name}: {l}"


def wired_ports(path):
    """For each subcircuit of a file, the ports that carry {cwire} inside it (the block
    that drives such a net puts its wire load there)."""
    out = {}
    for name, ports, body in subckts(path):
        w = {l.split()[1] for l in body if l[0] in "Cc" and "{cwire}" in l}
        out[name.lower()] = (ports, w & set(ports))
    return out


@pytest.mark.parametrize("path", CELLS, ids=lambda p: p.stem)
def test_local_nets_carry_cwire(path):
    inner = wired_ports(path)
    for name, ports, body in subckts(path):
        nets, wired = set(), set()
        for l in body:
            f = l.split("$")[0].split()
            if l[0] in "Nn":
                nets.update(f[1:5])
            elif l[0] in "RrCc":
                nets.update(f[1:3])
                if "{cwire}" in l:
                    wired.add(f[1])
            elif l[0] in "Xx":
                pins = [x for x in f[1:-1] if "=" not in x]
                nets.update(pins)
                sub_ports, sub_wired = inner.get(f[-1].lower(), ([], set()))
                wired.update(p for p, q in zip(pins, sub_ports) if q in sub_wired)
        local = nets - set(ports) - {"vdd", "vss", "0"}
        missing = sorted(local - wired)
        assert not missing, f"{name}: local nets without {{cwire}}: {missing}"


def _ports(path, name):
    for n, ports, body in subckts(path):
        if n == name:
            return ports, body
    raise AssertionError(f"{path.name}: no subcircuit {name}")


def test_bias_takes_cal_after_ring_en_and_shorts_on_it():
    """The coarse filters' short is timed by the logic's cal (after ring_en in the port
    list): the switches' gates come from cal through logic, and the removed one-shot's
    timing nodes are gone."""
    ports, body = _ports(ROOT / "cells" / "bias.sp", "bias")
    assert ports[:4] == ["vt", "en", "ring_en", "cal"]
    dev = {l.split()[0]: l.split("$")[0].split() for l in body}
    for sw, gate in (("Nsh1", "sh"), ("Nsh2", "shb"), ("Nsh3", "sh"), ("Nsh4", "shb")):
        assert dev[sw][2] == gate, dev[sw]
    drivers = {d[1] for d in dev.values() if d[0][0] in "Nn" and d[2] == "cal"}
    assert drivers == {"shb"}, drivers
    assert {d[1] for d in dev.values() if d[0][0] in "Nn" and d[2] == "shb"} >= {"sh"}
    nets = {x for d in dev.values() for x in d[1:5]}
    assert not nets & {"edl", "shek", "sheb"}, nets & {"edl", "shek", "sheb"}


def test_bias_power_down_holds_on_the_diode_side():
    """en low holds vbr and vbpr (the diode nodes), not the filtered gates vbn and vbp."""
    _, body = _ports(ROOT / "cells" / "bias.sp", "bias")
    holds = [l.split()[:5] for l in body if l[0] in "Nn" and l.split()[2] in ("en", "enb")]
    held = {h[1] for h in holds if {h[3]} <= {"vdd", "vss"} and h[3] == h[4]}
    assert {"vbr", "vbpr"} <= held
    assert not held & {"vbn", "vbp"}, held & {"vbn", "vbp"}


def test_top_pin_cal_beside_ring_en_feeds_the_bias():
    ports, body = _ports(ROOT / "cells" / "elaqon_pll.sp", "elaqon_pll")
    assert ports[ports.index("ring_en") + 1] == "cal"
    xb = [l.split() for l in body if l.split()[-1] == "bias"]
    assert len(xb) == 1 and xb[0][1:5] == ["vt", "en", "ring_en", "cal"], xb


def test_behavioural_bias_has_the_cell_ports():
    cell, _ = _ports(ROOT / "cells" / "bias.sp", "bias")
    beh, _ = _ports(ROOT / "behav" / "bias.sp", "bias")
    assert beh == cell


def test_osc_bench_wires_cal_low_by_name():
    """The osc bench connects the bias by port name: cal low (the short open, as locked)."""
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    sys.path.insert(0, str(ROOT / "benches" / "lib"))
    import osc
    line = osc.bias_line((ROOT / "cells" / "bias.sp").read_text()).split()
    ports, _ = _ports(ROOT / "cells" / "bias.sp", "bias")
    assert dict(zip(ports, line[1:-1]))["cal"] == "0"


def test_cp_gain_is_six_binary_bits_of_0p5_ua():
    """The pump's gain code has six bits (g0..g5, design review P1): bit k is 2 x 2^k units
    of 0.25 uA a side (0.5 uA an LSB, 126 units, code 63 31.5 uA), each group on its own
    source resistor of 400 kohm (sinks) or 200 kohm (sources) over its unit count."""
    ports, body = _ports(ROOT / "cells" / "cp.sp", "cp")
    assert ports == ("up upb dn dnb g0 g1 g2 g3 g4 g5 en iref out vdd vss").split()
    dev = [l.split("$")[0].split() for l in body]
    ohms = {"k": 1e3}
    for k in range(6):
        for side, gate, node, r_unit in (("sk", f"gn{k}", f"snk{k}", 400e3),
                                         ("so", f"gp{k}", f"spk{k}", 200e3)):
            units = [d for d in dev if d[0].startswith(f"N{side}{k}_")]
            assert len(units) == 2 * 2 ** k, (side, k, len(units))
            assert all(d[2] == gate and d[3] == node and "nfin=1" in d and "l=160n" in d
                       for d in units), (side, k)
            r = [d for d in dev if d[0] == f"R{side}{k}"]
            assert len(r) == 1 and node in r[0][1:3], (side, k, r)
            val = re.match(r"\{([\d.]+)(k)\*rspread\}", r[0][3])
            assert val, r[0]
            assert float(val.group(1)) * ohms[val.group(2)] == pytest.approx(
                r_unit / len(units), rel=1e-12), (side, k, r[0])
    assert not [d for d in dev if re.match(r"N(sk|so)[6-9]", d[0])]


def test_cp_ports_agree_across_cell_behav_top_and_decks():
    """cells/cp.sp, behav/cp.sp, the top's cp instance (gain0..gain5) and the ports that the
    block decks and the noise decks wire."""
    import sys
    sys.path.insert(0, str(ROOT / "benches" / "lib"))
    import blockdecks
    cell, _ = _ports(ROOT / "cells" / "cp.sp", "cp")
    beh, _ = _ports(ROOT / "behav" / "cp.sp", "cp")
    assert beh == cell
    assert blockdecks.PORTS["cp"].split() == cell
    top, body = _ports(ROOT / "cells" / "elaqon_pll.sp", "elaqon_pll")
    gains = [f"gain{k}" for k in range(6)]
    assert [p for p in top if p.startswith("gain")] == gains
    xcp = [l.split() for l in body if l.split()[-1] == "cp"]
    assert len(xcp) == 1 and xcp[0][5:11] == gains, xcp
    assert blockdecks.bits(32, blockdecks.GAIN_BITS) == [0, 0, 0, 0, 0, 1]
    with pytest.raises(blockdecks.DeckError):
        blockdecks.bits(32)                      # 5 band bits cannot hold a gain code of 32


def test_every_bench_cp_instance_wires_the_cell_ports():
    """Every cp instance that a bench or deck writes (SPICE decks and the Python that builds
    them) has as many pins as the cell has ports: a 5-bit gain instance fails to parse
    ("too few parameters") only when its deck runs."""
    cell, _ = _ports(ROOT / "cells" / "cp.sp", "cp")
    files = [p for p in (ROOT / "benches").rglob("*") if p.suffix in (".py", ".sp")]
    seen = 0
    for p in files:
        for l in p.read_text().splitlines():
            m = re.search(r"(?:^|[\s\"}])[Xx]cp\S*\s+(.*?)\s+cp(?:\\n)?\"?\)?\s*$", l)
            if m:
                seen += 1
                assert len(m.group(1).split()) == len(cell), f"{p.relative_to(ROOT)}: {l.strip()}"
    assert seen >= 18, seen
