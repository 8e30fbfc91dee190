"""Decoder levels and chain rewrite tests"""

import pytest

from pewbb import testbench

DECODER = """module bb_ctrl (input logic [2:0] gain, input logic load, input logic reset_n,
                output logic [4:0] sel, output logic [2:0] cc, output logic [1:0] lead);
    logic [4:0] next_sel;
    logic [2:0] next_cc;
    logic [1:0] next_lead;
    always_comb begin
        case (gain)
            3'd0:    begin next_sel = 5'b00001; next_cc = 3'b111; next_lead = 2'b11; end
            3'd1:    begin next_sel = 5'b00010; next_cc = 3'b110; next_lead = 2'b10; end
            default: begin next_sel = 5'b10000; next_cc = 3'b001; next_lead = 2'b01; end
        endcase
    end
    always_ff @(posedge load or negedge reset_n)
        if (!reset_n) {sel, cc, lead} <= 10'b00001_111_11;
        else {sel, cc, lead} <= {next_sel, next_cc, next_lead};
endmodule
"""

CHAIN = """* test chain
.subckt bb_chain vdd vss inp inn outp outn iref gain2 gain1 gain0 load reset_n
+ trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 dcoc_en
xpga vdd vss bq1p bq1n pgap pgan vcm1 ib3 sel4 sel3 sel2 sel1 sel0 cc2 cc1 cc0 lead1 lead0 bb_pga
* offset loop
xdcoc vdd vss outp outn dcp dcn vcm1 vcm2 ib6 dcoc_en bb_dcoc
* gain register
xctrl vdd vss gain2 gain1 gain0 load reset_n sel4 sel3 sel2 sel1 sel0 cc2 cc1 cc0 lead1 lead0 bb_ctrl
.ends bb_chain
"""


def test_decoded_levels():
    print("checking decoder cases")
    assert testbench.decoded(0, DECODER) == [0, 0, 0, 0, 1, 1, 1, 1, 1, 1]
    assert testbench.decoded(1, DECODER) == [0, 0, 0, 1, 0, 1, 1, 0, 1, 0]
    for gain in (2, 4, 7):
        assert testbench.decoded(gain, DECODER) == [1, 0, 0, 0, 0, 0, 0, 1, 0, 1]


def test_decoded_refuses_bad_input():
    print("checking bad decoder input")
    for gain in (8, -1, 2.0, True):
        with pytest.raises(ValueError):
            testbench.decoded(gain, DECODER)
    with pytest.raises(ValueError, match="no case"):
        testbench.decoded(4, DECODER.replace("default", "3'd2"))
    with pytest.raises(ValueError, match="twice"):
        testbench.decoded(1, DECODER.replace("3'd0", "3'd1"))
    with pytest.raises(ValueError, match="no case"):
        testbench.decoded(0, "module bb_ctrl; endmodule")


def test_decoded_refuses_items_it_cannot_read():
    print("checking decoder items in other forms")
    swapped = DECODER.replace("begin next_sel = 5'b00010; next_cc = 3'b110;", "begin next_cc = 3'b110; next_sel = 5'b00010;")
    sized = DECODER.replace("3'd1:", "3'b001:")
    spaced = DECODER.replace("5'b00010", "5'b0_0010")
    for text in (swapped, sized, spaced):
        with pytest.raises(ValueError, match="items"):
            testbench.decoded(1, text)


def test_without_decoder(tmp_path):
    print("rewriting a chain without its decoder")
    path, pins = testbench.without_decoder(tmp_path, text=CHAIN)
    assert pins == list(testbench.CONTROL_PINS) + [f"trim{block}_{bit}" for block in (1, 2) for bit in (4, 3, 2, 1, 0)] + ["dcoc_en"]
    text = path.read_text()
    assert ".subckt bb_chain_direct vdd vss inp inn outp outn iref sel4 sel3" in text
    assert "bb_ctrl" not in text and "gain" not in text and "load" not in text and "reset_n" not in text
    assert "xpga" in text and text.rstrip().endswith(".ends bb_chain_direct")


def test_without_decoder_refuses_other_chains(tmp_path):
    print("checking chains that can't be rewritten")
    with pytest.raises(ValueError, match="instances of bb_ctrl"):
        testbench.without_decoder(tmp_path, text=CHAIN.replace(" bb_ctrl", " bb_other"))
    with pytest.raises(ValueError, match="drives"):
        testbench.without_decoder(tmp_path, text=CHAIN.replace("lead1 lead0 bb_ctrl", "lead0 lead1 bb_ctrl"))
    with pytest.raises(ValueError, match="no .subckt"):
        testbench.without_decoder(tmp_path, text="* empty\n")


def test_pins_follow_the_chain():
    print("checking pin lists against chain/bb_chain.spice")
    ports = testbench.subcircuit(testbench.CHAIN.read_text(), "bb_chain").split("\n")[0].split()[2:]
    assert ports[7:] == testbench.pin_names()
    assert testbench.pin_names()[:5] == ["gain2", "gain1", "gain0", "load", "reset_n"]
    assert testbench.direct_text(text=CHAIN)[1] == testbench.static_names()


def test_static_pins_drive_the_decode(monkeypatch, tmp_path):
    print("checking static pins against the decode table")
    (tmp_path / "bb_ctrl.sv").write_text(DECODER)
    monkeypatch.setattr(testbench, "DECODER", tmp_path / "bb_ctrl.sv")
    lines = testbench.static_pins(1, 13, 31).split("\n")
    levels = {line.split()[0][1:]: line.split()[3] for line in lines if line.startswith("v")}
    assert list(levels) == testbench.static_names()
    assert [levels[name] for name in testbench.CONTROL_PINS] == [f"{{{bit}*vdd}}" for bit in (0, 0, 0, 1, 0, 1, 1, 0, 1, 0)]
    assert [levels[f"trim1_{bit}"] for bit in (4, 3, 2, 1, 0)] == [f"{{{bit}*vdd}}" for bit in (0, 1, 1, 0, 1)]
    assert all(levels[f"trim2_{bit}"] == "{1*vdd}" for bit in range(5))
    assert levels["dcoc_en"] == "{1*vdd}"
    opened = testbench.static_pins(1, 13, 31, loop=0)
    assert "vdcoc_en ddcoc_en 0 {0*vdd}" in opened
    with pytest.raises(ValueError):
        testbench.static_pins(1, 13, 31, loop=2)


def test_switched_pins_move_only_what_changes(monkeypatch, tmp_path):
    print("checking pins that close the loop at one time")
    (tmp_path / "bb_ctrl.sv").write_text(DECODER)
    monkeypatch.setattr(testbench, "DECODER", tmp_path / "bb_ctrl.sv")
    before = testbench.static_levels(1, 13, 13, loop=0)
    after = testbench.static_levels(1, 13, 13, loop=1)
    text = testbench.switched_pins(before, after, 1e-6)
    moving = [line for line in text.split("\n") if "pwl(" in line]
    assert len(moving) == 1 and moving[0].startswith("vdcoc_en ")
    assert pwl(text, "dcoc_en") == [(0, 0), (1e-6, 0), (pytest.approx(1.001e-6), 1)]
    with pytest.raises(ValueError):
        testbench.switched_pins(before[:-1], after, 1e-6)


def test_without_loop_drops_the_integrator():
    print("taking the integrator out of the chain")
    text = testbench.without_loop(CHAIN)
    assert "bb_dcoc" not in text and "offset loop" not in text
    assert text.count("\n") == CHAIN.count("\n") - 2
    with pytest.raises(ValueError, match="bb_dcoc"):
        testbench.without_loop(text)


def pwl(text, name):
    line = next(line for line in text.split("\n") if line.startswith(f"v{name} "))
    numbers = line[line.index("pwl(") + 4:line.rindex(")")].replace("{vdd}", "1").replace("{1*vdd}", "1").replace("{0*vdd}", "0")
    values = [float(word) for word in numbers.split()]
    return list(zip(values[0::2], values[1::2]))


def test_stepped_gain_strobes_each_code():
    print("checking reset and load strobes of the stepped gain")
    text = testbench.stepped_gain(13, 13, (0, 4, 1), 4e-6)
    reset = pwl(text, "reset_n")
    assert reset[0] == (0, 0) and reset[-1][1] == 1
    assert reset[-1][0] == pytest.approx(testbench.RELEASE_SECONDS + 1e-9)
    load = pwl(text, "load")
    rises = [time for (time, level), (_, before) in zip(load[1:], load) if level == 1 and before == 0]
    assert rises == pytest.approx([step * 4e-6 + testbench.LOAD_DELAY + 1e-9 for step in range(3)])
    # each strobe rises while its code is held on the gain pins
    gain2 = pwl(text, "gain2")
    assert gain2[1][1] == 0 and gain2[2] == pytest.approx((4e-6 + 1e-9, 1))
    assert "rload dload load 1000" in text and "rreset_n dreset_n reset_n 1000" in text


def test_register_pins_refuse_bad_strobes():
    print("checking strobes that overlap or overrun")
    with pytest.raises(ValueError, match="overlaps"):
        testbench.register_pins([10e-9], 1e-6)
    with pytest.raises(ValueError, match="overlaps"):
        testbench.register_pins([100e-9, 120e-9], 1e-6)
    with pytest.raises(ValueError, match="after the run"):
        testbench.register_pins([990e-9], 1e-6)


def xschem_netlist(top, ports, child):
    return f"""** sch_path: /cells/{top}.sch
**.subckt {top} {ports}
*.ipin a
x1 a b {child[0]}
**.ends

* expanding   symbol:  {child[0]}.sym # of pins=2
.subckt {child[0]} a b
{child[1]}
.ends

.end
"""


def test_schematic_subcircuits(tmp_path):
    print("xschem netlists of two blocks that share a child, read as one file of subcircuits")
    (tmp_path / "bb_one.spice").write_text(xschem_netlist("bb_one", "a b", ("bb_leaf", "r1 a b 1k")))
    (tmp_path / "bb_two.spice").write_text(xschem_netlist("bb_two", "a", ("bb_leaf", "r1 a b 1k")))
    (tmp_path / "out").mkdir()
    text = testbench.schematic_subcircuits(("bb_one", "bb_two"), tmp_path / "out", tmp_path).read_text()
    assert text.count(".subckt bb_leaf a b") == 1
    assert ".subckt bb_one a b\nx1 a b bb_leaf\n.ends" in text
    assert ".subckt bb_two a\n" in text
    assert "*" not in text.split("\n", 1)[1] and "\n.end\n" not in text


def test_schematic_subcircuits_refuse_other_netlists(tmp_path):
    print("netlists whose child differs, whose top cell is missing, or that don't exist")
    (tmp_path / "bb_one.spice").write_text(xschem_netlist("bb_one", "a b", ("bb_leaf", "r1 a b 1k")))
    (tmp_path / "bb_two.spice").write_text(xschem_netlist("bb_two", "a", ("bb_leaf", "r1 a b 2k")))
    (tmp_path / "bb_three.spice").write_text(xschem_netlist("bb_other", "a", ("bb_leaf", "r1 a b 1k")))
    with pytest.raises(ValueError, match="defines bb_leaf"):
        testbench.schematic_subcircuits(("bb_one", "bb_two"), tmp_path, tmp_path)
    with pytest.raises(ValueError, match="no top cell bb_three"):
        testbench.schematic_subcircuits(("bb_three",), tmp_path, tmp_path)
    with pytest.raises(ValueError, match="missing"):
        testbench.schematic_subcircuits(("bb_four",), tmp_path, tmp_path)
