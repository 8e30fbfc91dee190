"""Raw-file reader tests"""

import functools
import os
import pathlib
import shutil
import subprocess
import tempfile

import numpy
import pytest

from pewbb import raw

DECK = pathlib.Path(__file__).resolve().parent / "cases" / "rc_raw.sp"


@functools.lru_cache(maxsize=None)
def made():
    """A folder holding the raw files that ngspice writes from the RC deck."""
    folder = pathlib.Path(tempfile.mkdtemp(prefix="pewbb_raw_"))
    shutil.copyfile(DECK, folder / DECK.name)
    print(f"writing raw files with ngspice in {folder}")
    done = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True, timeout=60,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert done.returncode == 0, done.stdout + done.stderr
    return folder
FILES = ["rc_binary.raw", "rc_ascii.raw"]
TAU = 1e3 * 1e-9


@pytest.mark.parametrize("filename", FILES)
def test_plots_and_names(filename):
    data = raw.read(made() / filename)
    names = [plot.name for plot in data.plots]
    print(filename, names)
    assert names == ["Transient Analysis", "AC Analysis"]
    assert data.name == "AC Analysis"
    assert data.variables == ["frequency", "v(a)", "v(b)", "i(v1)"]
    assert data.plot("tran").variables == ["time", "v(a)", "v(b)", "i(v1)"]
    assert data.plot("tran").points == 77
    assert data.plot("ac").points == 10


@pytest.mark.parametrize("filename", FILES)
def test_ac_matches_the_rc(filename):
    ac = raw.read(made() / filename).plot("AC Analysis")
    frequency = ac.vector("frequency")
    assert frequency.dtype == float
    assert frequency[0] == pytest.approx(10e3)
    assert frequency[-1] == pytest.approx(10e6)

    # Compare with the RC transfer function
    output = ac.vector("v(b)")
    expected = 1 / (1 + 2j * numpy.pi * frequency * TAU)
    print(f"{filename}: v(b) at {frequency[4]:.4g} Hz = {output[4]:.6f}")
    assert numpy.iscomplexobj(output)
    assert numpy.allclose(output, expected, rtol=1e-9, atol=0)
    assert numpy.all(output.imag < 0)

    # Check the source current sign
    current = ac.vector("I(V1)")
    assert numpy.allclose(current, -(ac.vector("a") - output) / 1e3, rtol=1e-9, atol=1e-15)


@pytest.mark.parametrize("filename", FILES)
def test_transient_values(filename):
    tran = raw.read(made() / filename).plot("Transient")
    time = tran.vector("time")
    output = tran.vector("b")
    assert not numpy.iscomplexobj(output)
    assert numpy.all(numpy.diff(time) > 0)
    assert time[-1] == pytest.approx(10e-6)

    # Check Ohm's law on the resistor
    current = tran.vector("i(v1)")
    assert numpy.allclose(current, -(tran.vector("V(A)") - output) / 1e3, atol=1e-12)

    # Check the 5 us charge, 1 - exp(-5)
    print(f"{filename}: peak v(b) = {output.max():.5f}")
    assert output.max() == pytest.approx(1 - numpy.exp(-5.05), abs=2e-3)


def test_binary_and_ascii_agree():
    binary = raw.read(made() / "rc_binary.raw")
    ascii_data = raw.read(made() / "rc_ascii.raw")
    for name in ("tran", "ac"):
        for variable in binary.plot(name).variables:
            assert numpy.allclose(binary.plot(name).vector(variable),
                                  ascii_data.plot(name).vector(variable), rtol=1e-14, atol=1e-300)


def test_unknown_vector_and_plot():
    data = raw.read(made() / "rc_binary.raw")
    with pytest.raises(raw.RawError):
        data.vector("v(c)")
    with pytest.raises(raw.RawError):
        data.plot("noise")
    with pytest.raises(raw.RawError):
        data.plot("analysis")


def test_missing_file(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "empty.raw")


@pytest.mark.parametrize("filename", FILES)
@pytest.mark.parametrize("keep", [0.3, 0.7, 0.98])
def test_truncated(tmp_path, filename, keep):
    data = (made() / filename).read_bytes()
    cut = tmp_path / filename
    cut.write_bytes(data[:int(len(data) * keep)])
    print(f"{filename} cut to {int(len(data) * keep)} of {len(data)} bytes")
    with pytest.raises(raw.RawError):
        raw.read(cut)


def _edited(tmp_path, filename, old, new, count=1):
    data = (made() / filename).read_bytes()
    assert old in data
    path = tmp_path / f"edited_{filename}"
    path.write_bytes(data.replace(old, new, count))
    return path


@pytest.mark.parametrize("filename", FILES)
@pytest.mark.parametrize("old, new", [
    (b"No. Points: 77", b"No. Points: seventy"),
    (b"No. Points: 77", b"No. Points: 78"),
    (b"No. Points: 10", b"No. Points: 11"),
    (b"No. Points: 77", b"No. Points: 76"),
    (b"No. Variables: 4", b"No. Variables: 5"),
    (b"Flags: real", b"Flags: sideways"),
    (b"Plotname: Transient Analysis", b"Plotname Transient Analysis"),
    (b"\t2\tv(b)\tvoltage", b"\tv(b)\tvoltage"),
])
def test_bad_header(tmp_path, filename, old, new):
    with pytest.raises(raw.RawError):
        raw.read(_edited(tmp_path, filename, old, new))


@pytest.mark.parametrize("old, new", [
    (b"\t9.455398504686947e-01\n", b"\tgarbage\n"),
    (b" 5\t", b" 6\t"),
    (b"9.960676824071726e-01,-6.258477827057170e-02", b"9.960676824071726e-01"),
])
def test_unparsed_ascii_line(tmp_path, old, new):
    with pytest.raises(raw.RawError):
        raw.read(_edited(tmp_path, "rc_ascii.raw", old, new))


@pytest.mark.parametrize("filename", FILES)
def test_trailing_garbage(tmp_path, filename):
    path = tmp_path / filename
    shutil.copyfile(made() / filename, path)
    with open(path, "ab") as handle:
        handle.write(b"leftover text\n")
    with pytest.raises(raw.RawError):
        raw.read(path)
