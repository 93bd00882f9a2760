import sys

import pytest

from vband_model.spice import ROOT

sys.path.insert(0, str(ROOT / "layout"))
from merge_fingers import merge  # noqa: E402

NETLIST = """.subckt bank node gate gnd
X0 float gate gnd gnd sg13_lv_nmos ad=0.4p pd=2u as=0.3p ps=1u w=2u l=0.13u pre_layout=0
X1 gnd gate float gnd sg13_lv_nmos ad=0.5p pd=3u as=0.6p ps=4u w=2u l=0.13u pre_layout=0
X2 node float cap_cmim l=1.8u w=1.8u
C0 float gnd 1e-15
.ends bank"""


def test_fingers_in_both_orientations_merge():
    lines = merge(NETLIST.splitlines())
    merged = [line for line in lines if "sg13_lv_nmos" in line]
    assert len(merged) == 1
    words = merged[0].split()
    assert words[1:5] == ["float", "gate", "gnd", "gnd"]
    params = dict(word.split("=") for word in words[6:])
    assert float(params["w"]) == pytest.approx(4e-6)
    assert params["ng"] == "2"
    # X1 has its drain on gnd, so its source area counts on the float side
    assert float(params["ad"]) == pytest.approx(1.0e-12)
    assert float(params["as"]) == pytest.approx(0.8e-12)
    assert "X2 node float cap_cmim l=1.8u w=1.8u" in lines and "C0 float gnd 1e-15" in lines
    assert lines[-1] == ".ends bank"


def test_unequal_fingers_stay_apart():
    text = NETLIST.replace("X1 gnd gate float gnd sg13_lv_nmos ad=0.5p pd=3u as=0.6p ps=4u w=2u l=0.13u",
                           "X1 gnd gate float gnd sg13_lv_nmos ad=0.5p pd=3u as=0.6p ps=4u w=2u l=0.26u")
    assert sum("sg13_lv_nmos" in line for line in merge(text.splitlines())) == 2


FIRST = "X0 float gate gnd gnd sg13_lv_nmos ad=0.4p pd=2u as=0.3p ps=1u w=2u l=0.13u pre_layout=0"


@pytest.mark.parametrize("garbled", [FIRST.replace(" w=2u", ""), FIRST + "\n+ nf=1"])
def test_garbled_device_fails(garbled):
    with pytest.raises((KeyError, ValueError)):
        merge(NETLIST.replace(FIRST, garbled).splitlines())
