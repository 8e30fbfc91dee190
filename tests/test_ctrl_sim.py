"""Gain register bench output tests"""

import importlib.util
import pathlib

import pytest

PATH = pathlib.Path(__file__).resolve().parent.parent / "benches" / "ctrl_sim.py"
SPEC = importlib.util.spec_from_file_location("ctrl_sim", PATH)
ctrl_sim = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ctrl_sim)

CLEAN = """step reset from unknown inputs
step load in ascending order
loads = 33
fails = 0
x_after_reset = 0
"""

FAILING = """step reset from unknown inputs
error: reset asserted: outputs 00010 111 11, expected 00001 111 11
step load in ascending order
error: code 2 after its strobe: outputs 00100 001 11, expected 00100 100 11
loads = 33
fails = 2
x_after_reset = 4
"""


def test_parse_clean_run():
    print("reading a clean run")
    figures, errors = ctrl_sim.parse(CLEAN)
    assert figures == {"loads": 33, "fails": 0, "x_after_reset": 0}
    assert errors == []


def test_parse_failing_run():
    print("reading a run with two errors and unknown outputs")
    figures, errors = ctrl_sim.parse(FAILING)
    assert figures["fails"] == 2 and figures["x_after_reset"] == 4
    assert len(errors) == 2 and "code 2" in errors[1]


@pytest.mark.parametrize("text, message", [
    (CLEAN.replace("step load in ascending order", "VCD info: dumpfile opened"), "not understood"),
    (CLEAN.replace("fails = 0", "fails = none"), "not understood"),
    (CLEAN.replace("x_after_reset = 0\n", ""), "did not finish"),
    ("", "did not finish"),
    (CLEAN.replace("fails = 0", "fails = 1"), "counted 1 fails"),
    (FAILING.replace("fails = 2", "fails = 0"), "counted 0 fails"),
    (CLEAN + "fails = 0\n", "twice"),
    (CLEAN.replace("loads = 33", "loads = 8"), "fewer than"),
])
def test_parse_refuses_garbled_output(text, message):
    print(f"refusing output that is {message}")
    with pytest.raises(ctrl_sim.BenchError, match=message):
        ctrl_sim.parse(text)


def test_missing_simulator_fails(monkeypatch, tmp_path):
    print("running without iverilog")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(ctrl_sim.shutil, "which", lambda tool: None)
    with pytest.raises(ctrl_sim.BenchError, match="not on the PATH"):
        ctrl_sim.main()


def test_compile_error_fails(monkeypatch, tmp_path):
    print("compiling a broken source")
    if ctrl_sim.shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on the PATH")
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (input logic a;\nendmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(ctrl_sim, "designs", lambda: {"rtl": [broken]})
    with pytest.raises(ctrl_sim.BenchError, match="iverilog .rtl. exited"):
        ctrl_sim.main()


def test_missing_netlist_fails(monkeypatch, tmp_path):
    print("running without the synthesised netlist")
    monkeypatch.setattr(ctrl_sim, "NETLIST", tmp_path / "absent.v")
    with pytest.raises(ctrl_sim.BenchError, match="missing"):
        ctrl_sim.designs()
