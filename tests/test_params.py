"""The parameter contract (model/params.py): a missing, unknown or garbled field fails."""
import json

import pytest

from model.params import CornerParams, ParamError, synthetic


def test_round_trip(tmp_path):
    p = synthetic()
    p.save(tmp_path / "p.json")
    q = CornerParams.load(tmp_path / "p.json")
    assert q == p


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParamError):
        CornerParams.load(tmp_path / "none.json")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "p.json").write_text('{"corner": "tt", "vdd": 0.7,')
    with pytest.raises(ParamError):
        CornerParams.load(tmp_path / "p.json")


@pytest.mark.parametrize("edit", [
    lambda d: d.pop("r1"),                                   # missing
    lambda d: d.update(extra_field=1.0),                     # unknown
    lambda d: d.update(c1="8p"),                             # not a number
    lambda d: d.update(c2=float("nan")),                     # not finite
    lambda d: d.update(icp_up=d["icp_up"][:32]),             # 32 codes: the 5-bit gain's
    lambda d: d.update(icp_dn=d["icp_dn"][:63]),             # one code short of 64
    lambda d: d.update(vt_grid=d["vt_grid"][::-1]),          # not ascending
    lambda d: d["f_band"][3].reverse(),                      # a band falling with vt
    lambda d: d.update(vtok_hi=0.40),                        # trips inside the levels
    lambda d: d.pop("tau_ring"),                             # the ring's lag missing
    lambda d: d.update(tau_ring=-250e-12),                   # a negative lag
    lambda d: d.update(tau_ring="250p"),                     # a lag not a number
])
def test_a_bad_field_fails(tmp_path, edit):
    d = json.loads(json.dumps(synthetic().__dict__))
    edit(d)
    (tmp_path / "p.json").write_text(json.dumps(d))
    with pytest.raises(ParamError):
        CornerParams.load(tmp_path / "p.json")
