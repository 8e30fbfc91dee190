"""ngspice runner tests on an ideal RC deck"""

import math

import numpy
import pytest

from pewbb import corner, ngspice, raw

HEADER = """* test header
.param vdd=1.2
.temp 27
"""

NETLIST = """* test cells
.subckt rcfilter in out
r1 in out 1k
c1 out 0 1n
.ends
"""

BODY = """v1 a 0 dc {vdd} ac 1
x1 a b rcfilter
.control
set num_threads=1
op
write {name}.raw v(a) v(b)
set appendwrite
ac dec 20 1k 100meg
write {name}.raw v(b)
.endc
"""


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    header = tmp_path / "header.spi"
    netlist = tmp_path / "netlist.spi"
    header.write_text(HEADER)
    netlist.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    return tmp_path


def test_rc_run(signoff):
    folder = signoff / "run"
    path = ngspice.run(BODY.replace("{name}", "rc"), folder, "rc")
    assert path == folder / "rc.raw"

    # Check the deck
    deck = (folder / "rc.sp").read_text().splitlines()
    assert deck[0] == "rc bench"
    assert deck[1] == f".include {signoff / 'header.spi'}"
    assert deck[2] == f".include {signoff / 'netlist.spi'}"
    assert deck[-1] == ".end"

    # Check the operating point and the corner
    data = raw.read(path)
    operating = data.plot("Operating Point")
    print(f"v(b) = {operating.vector('b')[0]:.4f} V")
    assert operating.vector("b")[0] == pytest.approx(1.2, rel=1e-9)
    ac = data.plot("AC")
    found = corner.f3db(ac.vector("frequency"), ac.vector("v(b)"), reference=1e3)
    expected = 1 / (2 * math.pi * 1e3 * 1e-9)
    print(f"RC corner {found:.1f} Hz, expected {expected:.1f} Hz")
    assert found == pytest.approx(expected, rel=1e-3)


def test_stale_raw_is_removed(signoff):
    folder = signoff / "run"
    folder.mkdir()
    (folder / "stale.raw").write_text("old")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(BODY.replace("{name}", "other"), folder, "stale")
    assert not (folder / "stale.raw").exists()


@pytest.mark.parametrize("edit", [
    ("write {name}.raw v(a) v(b)", "write {name}.raw v(nothere)"),
    ("write {name}.raw v(a) v(b)", "write {name}.raw v(b) v(nothere)"),
    ("dc {vdd}", "dc {vddx}"),
    ("x1 a b rcfilter", "x1 a b rcfilter extra"),
    ("x1 a b rcfilter", "x1 a b nosuchcell"),
    ("ac dec 20 1k 100meg", "ac dec 20 1k 100meg\nlet gain = v(nothere) / 2"),
])
def test_failing_decks(signoff, edit):
    body = BODY.replace(*edit).replace("{name}", "bad")
    with pytest.raises(ngspice.SimulationError) as failure:
        ngspice.run(body, signoff / "run", "bad")
    print(f"{edit[1]!r}: {failure.value}")


def test_bad_include(signoff, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(signoff / "missing.spi"))
    with pytest.raises(ngspice.SimulationError, match="include"):
        ngspice.run(BODY.replace("{name}", "rc"), signoff / "run", "rc")


def test_missing_environment(signoff, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(ngspice.SimulationError, match="SIGNOFF_HEADER"):
        ngspice.run(BODY.replace("{name}", "rc"), signoff / "run", "rc")


def test_time_out(signoff):
    body = BODY.replace("ac dec 20 1k 100meg", "tran 1p 10m").replace("{name}", "slow")
    with pytest.raises(ngspice.SimulationError, match="longer than"):
        ngspice.run(body, signoff / "run", "slow", minutes=0.02)


def test_kit_spiceinit_is_copied(signoff, monkeypatch):
    kit = signoff / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("PDK_ROOT", str(signoff / "pdk"))
    ngspice.run(BODY.replace("{name}", "rc"), signoff / "run", "rc")
    assert (signoff / "run" / ".spiceinit").read_text() == "set num_threads=1\n"


def test_corner(monkeypatch):
    values = {"SIGNOFF_CORNER": "ss_hot", "SIGNOFF_VDD": "1.08",
              "SIGNOFF_TEMP": "85", "SIGNOFF_PROCESS": "ss"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    assert ngspice.corner() == {"corner": "ss_hot", "process": "ss", "vdd": 1.08, "temp": 85.0}

    # Remove or garble each variable in turn
    for name in values:
        monkeypatch.delenv(name)
        with pytest.raises(ngspice.SimulationError, match=name):
            ngspice.corner()
        monkeypatch.setenv(name, values[name])
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    with pytest.raises(ngspice.SimulationError):
        ngspice.corner()


def test_printed(capsys):
    ngspice.printed("ac.f3db_mhz", 5.012345)
    ngspice.printed("im3.im3_dbc", -0.5)
    ngspice.printed("power.power_mw", numpy.float64(12))
    assert capsys.readouterr().out == ("ac.f3db_mhz = 5.0123e+00\n"
                                       "im3.im3_dbc = -5.0000e-01\n"
                                       "power.power_mw = 1.2000e+01\n")
    for bad in (float("nan"), float("inf")):
        with pytest.raises(ValueError):
            ngspice.printed("ac.f3db_mhz", bad)
    with pytest.raises(ValueError):
        ngspice.printed("ac f3db", 1.0)
