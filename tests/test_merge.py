"""Merged extraction tests"""

import pytest

from pewbb import merge

NETLIST = """* two fingers, a dummy, three units and wiring
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=3u l=0.5u pre_layout=0
X2 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X4 a b cap_cmim l=8u w=8u
X5 a b cap_cmim l=8u w=8u
X6 vss vss cap_cmim l=8u w=8u
X7 b a cap_cmim l=8u w=8u
X8 a b vss rppd l=5u w=2u b=0
X9 vss vss vss rppd l=5u w=2u b=0
Cw0 a b 1e-15
Cw1 b a 2.5e-15
Cw2 a g 1f
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line[:1] in "XC" and not line.startswith(".")]


def test_parallel_fingers_merge_in_either_orientation():
    text, counts = merge.merge(NETLIST)
    mos = [words for words in devices(text) if "sg13_lv_nmos" in words]
    assert len(mos) == 2
    merged = next(words for words in mos if "l=0.5u" in words)
    found = merge.parameters(merged[6:])
    assert found["ng"] == "2"
    assert merge.number(found["w"]) == pytest.approx(5e-6)
    assert merge.number(found["ad"]) + merge.number(found["as"]) == pytest.approx(7e-12)
    assert counts["mos in"] == 4 and counts["mos out"] == 2


def test_units_count_by_plates_and_dummies_drop():
    text, counts = merge.merge(NETLIST)
    units = {tuple(words[1:3]): words[-1] for words in devices(text) if "cap_cmim" in words}
    # A unit with swapped plates is a different device (a MIM is not symmetric)
    assert units == {("a", "b"): "m=2", ("b", "a"): "m=1"}
    assert counts["dummies"] == 3
    assert sum("rppd" in words for words in devices(text)) == 1


def test_wiring_sums_over_each_pair_of_nets():
    text, _ = merge.merge(NETLIST)
    wiring = {tuple(words[1:3]): float(words[3]) for words in devices(text) if words[0].startswith("CW")}
    assert wiring[("a", "b")] == pytest.approx(3.5e-15)
    assert wiring[("a", "g")] == pytest.approx(1e-15)


def test_unknown_line_fails():
    with pytest.raises(merge.MergeError):
        merge.merge(NETLIST.replace("Cw2 a g 1f", "L1 a g 1n"))


def test_missing_ends_fails():
    with pytest.raises(merge.MergeError):
        merge.merge(NETLIST.replace(".ends\n", ""))


def test_no_transistor_fails():
    with pytest.raises(merge.MergeError):
        merge.merge(".subckt empty a b\nCw0 a b 1f\n.ends\n")
