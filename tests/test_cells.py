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
