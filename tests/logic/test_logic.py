"""The control logic's quick tests: lint, synthesis, the Icarus reset test and two known
answers (N5's PLACE target and the trim's code), run through the cosimulation harness on
directed fb sources (tests/logic/cases.py). The logic bench (benches/logic.py) runs these
and the model cases; these stay under a minute."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT))
RTL = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
CASES = ROOT / "tests" / "logic" / "cases.py"


def tool(name):
    exe = shutil.which(name)
    assert exe, f"{name} is not on this machine: the test cannot run"
    return exe


def test_verilator_lint_wall_clean():
    r = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module",
                        "elaqon_ctrl", *RTL], capture_output=True, text=True)
    msgs = [ln for ln in (r.stdout + r.stderr).splitlines() if ln.startswith("%")]
    assert r.returncode == 0 and not msgs, "\n".join(msgs)


def test_yosys_synthesises_without_latches(tmp_path):
    # yosys fails (non-zero) when a select -assert finds what it must not
    script = (f"read_slang {' '.join(RTL)} --top elaqon_ctrl; synth -top elaqon_ctrl; "
              "select -assert-none t:$_DLATCH* t:$_SR_* t:$dlatch t:$sr t:$_DLATCHSR*; "
              "select -assert-min 100 t:$_DFF*; stat")
    r = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True,
                       cwd=tmp_path)
    assert r.returncode == 0, (r.stdout + r.stderr)[-2000:]


@pytest.fixture(scope="module")
def directed(tmp_path_factory):
    """The directed cases, one simulation, on the model's synthetic parameter set (only
    fref and the force levels matter to them)."""
    tool("iverilog")
    from cosim import run_scenarios
    from model.params import synthetic
    wd = tmp_path_factory.mktemp("logic")
    pj = wd / "synthetic.json"
    synthetic().save(pj)
    return run_scenarios(pj, ["case_reset_x", "case_place_n5", "case_trim_ka"], wd / "sim",
                         cases=CASES)


def _case(res, scen, name):
    c = res[scen]["cases"][name]
    assert c["pass"], f"{name}: {c['why']} {c}"
    return c


def test_reset_no_unknown_outputs(directed):
    _case(directed, "case_reset_x", "reset_no_unknown_outputs")


def test_place_known_answer_n5(directed):
    c = _case(directed, "case_place_n5", "place_target_n5")
    # 0.25 + 0.2 x 17/43 = 0.32907 V; the logic's 8-bit place gives 101/256
    assert c["frac"] == 101 and abs(c["vt_target"] - 0.3289) < 5e-4


def test_trim_known_answers(directed):
    c = _case(directed, "case_trim_ka", "trim_code_known_answers")
    got = c["gain_pin_want_sat_want"]
    assert c["G0"] == 2695                              # 1540 x 448/256
    assert got["75"][0] == 36 and got["75"][2] == 0     # 2695/75 = 35.9
    assert got["105"][0] == 26 and got["105"][2] == 0   # 2695/105 = 25.7
    assert got["228"][0] == 12 and got["228"][2] == 0   # 2695/228 = 11.8
    assert got["30"][0] == 63 and got["30"][2] == 1     # 2695/30 = 89.8: clamped, flagged
