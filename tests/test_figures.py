"""Datasheet figures table"""

import pytest

from pewbb import figures

LIMITS = """
kind = "models"
[[corner]]
name = "tt"
[[corner]]
name = "ss_hot"
[[spec]]
name = "noise"
figure = "noise.in_nv"
max = 25
unit = "nV/rtHz"
[[spec]]
name = "ctrl_bench"
figure = "ctrl_sim.fails"
max = 0
corners = ["tt"]
"""

CONFIG = """
include = "LIMITS"
[[cell]]
name = "bb_bq1"
extracted = "build/extracted/bb_bq1.merged.spice"
[[bench]]
name = "noise"
command = "true"
cell = ["bb_bias", "bb_bq1"]
"""


@pytest.fixture
def config(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    path = tmp_path / "config.toml"
    path.write_text(CONFIG.replace("LIMITS", str(limits)))
    return figures.read_config(path)


def test_table_places_each_corner(config, tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nnoise,ss_hot,21.5,nV/rtHz,schematic\nnoise,tt,16.5,nV/rtHz,schematic\n"
                      "noise,tt,17.75,nV/rtHz,schematic\nnoise,tt,17.25,nV/rtHz,schematic\nctrl_bench,tt,0,,schematic\n")
    text, missing = figures.table(config, figures.read_values(values))
    rows = text.split("   * - ")
    noise = rows[2].split("\n     - ")
    assert noise[:4] == ["noise", "at most 25 nV/rtHz", "17.75", "21.5"]
    assert noise[4].startswith("extracted bb_bq1")
    control = rows[3].split("\n     - ")
    assert control[:4] == ["ctrl_bench", "at most 0", "0", ""]
    assert control[4].strip() == "RTL and synthesised netlist in Icarus"
    assert missing == []


def test_worst_and_range(config, tmp_path):
    print("picking the worst of a corner's values in both orders")
    for order in ((4.9, 5.2, 5.0), (5.2, 4.9, 5.0)):
        assert figures.shown({"min": 4.6, "max": 5.4}, list(order)) == "4.9 to 5.2"
        assert figures.shown({"min": 35}, list(order)) == "4.9"
        assert figures.shown({"max": 25}, list(order)) == "5.2"
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nnoise,tt sample 1,18,nV/rtHz,schematic\nnoise,tt sample 2,19,nV/rtHz,schematic\n")
    assert figures.read_values(values)[("noise", "tt")][0] == [18, 19]


def test_missing_corner_is_listed(config, tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nnoise,tt,17.75,nV/rtHz,schematic\n")
    text, missing = figures.table(config, figures.read_values(values))
    assert "not run" in text
    assert missing == ["noise at ss_hot", "ctrl_bench at tt"]


def test_garbled_values_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nnoise,tt,seventeen,nV/rtHz,schematic\n")
    with pytest.raises(figures.FiguresError):
        figures.read_values(values)
    values.write_text("name,value\nnoise,1\n")
    with pytest.raises(figures.FiguresError):
        figures.read_values(values)
    with pytest.raises(figures.FiguresError):
        figures.read_values(tmp_path / "absent.csv")
