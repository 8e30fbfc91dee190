"""Block area estimate"""

import pytest

from pewbb import area

NETLIST = """** sch_path: top.sch
**.subckt top a b
XM1 a b 0 0 sg13_lv_nmos w=10u l=1u ng=2 m=1
XR1 a b 0 rppd w=2u l=5u m=1 b=0
XC1 a b cap_cmim w=10u l=10u m=2
XCW a 0 cparasitic C=15f
x1 a b leaf
x2 a b leaf
**.ends
.subckt leaf p n
XC2 p n cap_cmim w=5u
+ l=4u m=1
.ends
"""


def test_sums_devices_through_the_hierarchy():
    blocks = area.subcircuits(NETLIST)
    assert area.block_um2("leaf", blocks) == pytest.approx(20)
    assert area.block_um2("top", blocks) == pytest.approx(10 * (1 + area.DIFFUSION_UM) + 10 + 200 + 2 * 20)


def test_unknown_parts_fail():
    with pytest.raises(area.AreaError):
        area.block_um2("top", area.subcircuits(NETLIST.replace(".subckt leaf", ".subckt other")))
    with pytest.raises(area.AreaError):
        area.block_um2("top", area.subcircuits(NETLIST.replace("cap_cmim w=10u", "cap_mystery w=10u")))
    with pytest.raises(area.AreaError):
        area.subcircuits("* nothing here\n")
