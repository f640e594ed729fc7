# ---------------------------------------------------------------------------
# test_reduce_netlist.py : merged fingers and dropped dummies
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import reduce_netlist  # noqa: E402
from reduce_netlist import NetlistError  # noqa: E402

HEAD = ".subckt core vdd vss a b y"
TAIL = ".ends core"


def netlist(*lines):
    return "\n".join(["* core", HEAD, *lines, TAIL]) + "\n"


def devices(text):
    return [line.split() for line in text.splitlines() if "sg13_lv" in line]


def test_fingers_merge_with_mean_junctions():
    text = netlist("X1 y a vss vss sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=0.13u pre_layout=0",
                   "X2 vss a y vss sg13_lv_nmos ad=5p pd=12u as=2p ps=6u w=2u l=0.13u pre_layout=0")
    [merged] = devices(reduce_netlist.reduce(text))
    values = dict(field.split("=") for field in merged[6:])
    # X2 is X1 turned round, so its source junction (5p) joins X1's drain side
    assert merged[1:5] == ["vss", "a", "y", "vss"]
    assert values["m"] == "2" and values["w"] == "2u" and values["ng"] == "1"
    assert reduce_netlist.si(values["ad"]) == pytest.approx(4e-12)
    assert reduce_netlist.si(values["as"]) == pytest.approx(1.5e-12)
    assert values["pre_layout"] == "0"


def test_dummies_drop_and_widths_stay_apart():
    text = netlist("X1 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u",
                   "X2 y a vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u",
                   "X3 y a vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=8u l=1u")
    reduced = devices(reduce_netlist.reduce(text))
    assert len(reduced) == 2
    assert sorted(line[6] for line in reduced) == ["w=4u", "w=8u"]


def test_capacitors_merge_and_keep_their_sum():
    text = netlist("X1 y a vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u",
                   "C1 a y 1e-15", "C2 y a 2e-15", "C3 b b 5e-15")
    caps = [line.split() for line in reduce_netlist.reduce(text).splitlines() if line.startswith("Cw")]
    assert len(caps) == 1 and float(caps[0][3]) == pytest.approx(3e-15)


def test_garbled_or_missing_input_fails():
    with pytest.raises(NetlistError):
        reduce_netlist.reduce(netlist("X1 y a vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=four l=1u"))
    with pytest.raises(NetlistError):
        reduce_netlist.reduce(netlist("X1 y a vss vss sg13_lv_nmos ad=1p pd=4u ps=4u w=4u l=1u"))
    with pytest.raises(NetlistError):
        reduce_netlist.reduce("* core\n" + HEAD + "\nX1 y a vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u\n")
    with pytest.raises(NetlistError):
        reduce_netlist.reduce(netlist("R1 a b 1k"))
