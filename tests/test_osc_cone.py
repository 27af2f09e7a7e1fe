"""benches/osc.py dc_cone: the DC fan-in of an output inside a subckt."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import osc  # noqa: E402

NET = """
.subckt toy vt en out other vdd vss
Ninv enb en vdd vdd pmos_lvt l=20n nfin=2
Ninv2 enb en vss vss nmos_lvt l=20n nfin=2
Cenb enb vss 1f
Rl vdd tap 1k
Rl2 tap vss 1k
Npair out vt tail vss nmos_lvt l=20n nfin=1
Nref ref tap tail vss nmos_lvt l=20n nfin=1
Ntail tail pb vss vss nmos_lvt l=20n nfin=1
Npb pb pb vdd vdd pmos_lvt l=20n nfin=1
Rpb pb vss 10k
Nload out enb vdd vdd pmos_lvt l=20n nfin=1
Nfar other tap vss vss nmos_lvt l=20n nfin=4
Rfar other x2 1k
Nx x2 other vss vss nmos_lvt l=20n nfin=1
.ends toy
"""


def test_cone_keeps_the_fan_in_and_drops_gate_only_neighbours():
    text, kept, n_all = osc.dc_cone(NET, "toy", ["out"], stops=("vdd", "vss", "vt", "en"))
    names = {ln.split()[0] for ln in text.splitlines()[1:-1]}
    # out's channel devices, what drives their gates (enb, tap, pb) and the pair's tail
    assert {"Npair", "Nload", "Ninv", "Ninv2", "Rl", "Rl2", "Nref", "Ntail", "Npb",
            "Rpb"} <= names
    # on tap by its gate only, and what hangs from it; the capacitor (DC)
    assert not names & {"Nfar", "Rfar", "Nx", "Cenb"}
    assert kept == 10 and n_all == 13
    assert text.splitlines()[0].split()[:2] == [".subckt", "toy_cone"]
    assert text.splitlines()[0].split()[2:] == "vt en out other vdd vss".split()


def test_cone_fails_on_an_element_it_cannot_read():
    with pytest.raises(osc.BenchError):
        osc.dc_cone(NET.replace("Rfar other x2 1k", "Xsub other x2 sub"), "toy", ["out"])
