"""Folding parallel unit instances (benches/lib/spice.py, fold_units) leaves a nominal
circuit's behaviour unchanged: an inverter of 4 + 4 unit fins against the same inverter
folded, same delay and supply current to 0.1 %."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import spice  # noqa: E402

CELL = """.subckt uinv a y vdd vss
Np1 y a vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Np2 y a vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Np3 y a vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Np4 y a vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nn1 y a vss vss nmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nn2 y a vss vss nmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nn3 y a vss vss nmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nn4 y a vss vss nmos_rvt l=20n nfin=2 delvtrand={mc*agauss(0,vt_sigma,1)}  $ unit
Nk1 y y vss vss nmos_rvt l=40n nfin=1 delvtrand={mc*agauss(0,vt_sigma,1)}  $ other length: kept
Cw y vss {cwire}
.ends uinv
"""

BENCH = """* fold check
.param mc=0
{cell}
Vdd vdd 0 {{vdd}}
Vin a 0 pulse(0 {{vdd}} 20p 10p 10p 40p 100p)
X1 a y vdd 0 uinv
Cl y 0 5f
.option method=trap
.tran 0.5p 300p
.meas tran tpd trig v(a) val={{vdd/2}} rise=2 targ v(y) val={{vdd/2}} fall=2
.meas tran iavg avg i(vdd) from=100p to=300p
.end
"""


def run(cell, tmp, name):
    hdr, _, _ = spice.corner_files(tmp / name, "tt_0p70v_25c", cells=[])
    text = f"* {name}\n.include {hdr}\n" + BENCH.format(cell=cell)
    return spice.run(text, tmp / name, name=name)


def test_fold_counts():
    text, before, after = spice.fold_units(CELL)
    assert (before, after) == (9, 3)
    assert "nfin=8" in text and "l=40n nfin=1" in text


def test_fold_keeps_behaviour(tmp_path):
    a = run(CELL, tmp_path, "units")
    b = run(spice.fold_units(CELL)[0], tmp_path, "folded")
    assert b["tpd"] == pytest.approx(a["tpd"], rel=1e-3)
    assert b["iavg"] == pytest.approx(a["iavg"], rel=1e-3)
