"""Sweep summary tests"""

import math
import sys
import tomllib

import pytest

from pewbb import sweeps


def test_figures_of_a_summary():
    print("reading run summaries")
    line = "trim1_code=14, f3db_mhz=4.7767..4.989, offset_mv=-1.25..-0.03(sigma 0.4), gain_db=-3e-05"
    assert sweeps.figures(line) == {
        "trim1_code": (14.0, 14.0),
        "f3db_mhz": (4.7767, 4.989),
        "offset_mv": (-1.25, -0.03),
        "gain_db": (-3e-05, -3e-05),
    }
    least, greatest = sweeps.figures("f0_mhz=none")["f0_mhz"]
    assert math.isnan(least) and math.isnan(greatest)


def test_failed_run_has_no_figures():
    print("reading failed run summaries")
    assert sweeps.figures("the command of bench ac exited with 1: ac failed: phase never crosses -90 degrees") is None
    assert sweeps.figures("no line 'name = number' was printed") is None
    assert sweeps.figures("f3db_mhz=4.7, and 31 more") is None
    assert sweeps.figures("") is None


def test_summary_statistics():
    print("checking mean, sigma and worst")
    mean, sigma, worst = sweeps.summary([1.0, -3.0, 2.0], "magnitude")
    assert mean == 0.0
    assert sigma == pytest.approx(math.sqrt(7))
    assert worst == -3.0
    assert sweeps.summary([-3.0, 2.9], "magnitude")[2] == -3.0
    assert sweeps.summary([3.0, -2.9], "magnitude")[2] == 3.0
    assert sweeps.summary([72.3, 70.1], "smaller")[2] == 70.1
    assert sweeps.summary([70.1, 72.3], "smaller")[2] == 70.1


def test_summary_refuses_bad_values():
    print("checking bad sample values")
    for values in ([], [1.0], [1.0, math.nan], [math.inf, 2.0]):
        with pytest.raises(ValueError):
            sweeps.summary(values, "magnitude")


def test_generated_tables_read_back():
    print("reading generated tables back")
    corners = tomllib.loads(sweeps.corner_tables(sweeps.CROSSINGS))["corner"]
    assert [corner["name"] for corner in corners] == [corner["name"] for corner in sweeps.CROSSINGS]
    assert corners[1] == {"name": "x_ff_hot_low", "process": "ff", "vdd": 1.08, "temp": 85}
    assert corners[2]["res"] == "bcs" and corners[3]["cap"] == "wcs"
    rows = tomllib.loads(sweeps.mismatch_tables(7))["spec"]
    assert [row["figure"] for row in rows] == ["offset.open_offset_0db_mv", "offset.open_offset_24db_mv", "offset.residual_0db_mv",
                                               "offset.residual_24db_mv", "offset.out_cm_mv"]
    assert all(row["samples"] == 7 and row["stretch"] for row in rows)


def test_grid_needs_name_what_is_missing(monkeypatch, tmp_path):
    print("checking the IM3 grid's packages and tools with matplotlib and a tool taken away")
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    with pytest.raises(sweeps.MissingError) as caught:
        sweeps.grid_needs(tools=("sh", "pewbb-absent-tool"), packages=("json",), folder=tmp_path)
    message = str(caught.value)
    assert "matplotlib" in message and "pewbb-absent-tool is not on the PATH" in message
    assert "json" not in message and "sh is" not in message
    with pytest.raises(sweeps.MissingError, match="not a writable folder"):
        sweeps.grid_needs(tools=(), packages=(), folder=tmp_path / "absent")


def test_im3_grid_stops_before_any_run(monkeypatch, tmp_path, capsys):
    print("running make im3-grid's sweep without matplotlib")
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    monkeypatch.setattr(sweeps, "BUILD", tmp_path)

    def refused(*args, **kwargs):
        raise AssertionError("the sweep started a run")

    monkeypatch.setattr(sweeps, "simulate", refused)
    assert sweeps.main(["im3-grid"]) == 1
    assert "matplotlib" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_mismatch_refuses_other_benches():
    print("asking the mismatch sweep for a bench that it does not run")
    with pytest.raises(ValueError, match="not ac"):
        sweeps.mismatch(2, benches=("ac",))
    with pytest.raises(ValueError, match="not nothing"):
        sweeps.mismatch(2, benches=())
