"""Decoder levels and chain rewrite tests"""

import pytest

from pewbb import testbench

DECODER = """module bb_ctrl (input logic [2:0] gain, output logic [4:0] sel, output logic [2:0] cc, output logic [1:0] lead);
    always_comb begin
        case (gain)
            3'd0:    begin sel = 5'b00001; cc = 3'b111; lead = 2'b11; end
            3'd1:    begin sel = 5'b00010; cc = 3'b110; lead = 2'b10; end
            default: begin sel = 5'b10000; cc = 3'b001; lead = 2'b01; end
        endcase
    end
endmodule
"""

CHAIN = """* test chain
.subckt bb_chain vdd vss inp inn outp outn iref gain2 gain1 gain0
+ trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0
xpga vdd vss bq1p bq1n pgap pgan vcm1 ib3 sel4 sel3 sel2 sel1 sel0 cc2 cc1 cc0 lead1 lead0 bb_pga
* gain decoder
xctrl vdd vss gain2 gain1 gain0 sel4 sel3 sel2 sel1 sel0 cc2 cc1 cc0 lead1 lead0 bb_ctrl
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


def test_without_decoder(tmp_path):
    print("rewriting a chain without its decoder")
    path, pins = testbench.without_decoder(tmp_path, text=CHAIN)
    assert pins == list(testbench.CONTROL_PINS) + [f"trim{block}_{bit}" for block in (1, 2) for bit in (4, 3, 2, 1, 0)]
    text = path.read_text()
    assert ".subckt bb_chain_direct vdd vss inp inn outp outn iref sel4 sel3" in text
    assert "bb_ctrl" not in text and "gain" not in text
    assert "xpga" in text and text.rstrip().endswith(".ends bb_chain_direct")


def test_without_decoder_refuses_other_chains(tmp_path):
    print("checking chains that can't be rewritten")
    with pytest.raises(ValueError, match="instances of bb_ctrl"):
        testbench.without_decoder(tmp_path, text=CHAIN.replace(" bb_ctrl", " bb_other"))
    with pytest.raises(ValueError, match="drives"):
        testbench.without_decoder(tmp_path, text=CHAIN.replace("lead1 lead0 bb_ctrl", "lead0 lead1 bb_ctrl"))
    with pytest.raises(ValueError, match="no .subckt"):
        testbench.without_decoder(tmp_path, text="* empty\n")
