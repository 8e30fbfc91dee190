"""SPICE numbers"""

import pytest

from pewbb import units


def test_scales():
    print("reading SPICE numbers")
    assert units.spice_number("5.795u") == pytest.approx(5.795e-6)
    assert units.spice_number("2meg") == pytest.approx(2e6)
    assert units.spice_number("2M") == pytest.approx(2e-3)
    assert units.spice_number("15f") == pytest.approx(15e-15)
    assert units.spice_number("10uF") == pytest.approx(1e-5)
    assert units.spice_number("-1e-3") == pytest.approx(-1e-3)
    assert units.spice_number(".5k") == pytest.approx(500)


def test_garbled_numbers_fail():
    print("reading garbled numbers")
    for word in ("", "u5", "1.2.3", "five", "e5"):
        with pytest.raises(ValueError):
            units.spice_number(word)


def test_caller_error():
    print("raising the caller's own error")

    class OwnError(Exception):
        pass

    with pytest.raises(OwnError, match="not a SPICE number"):
        units.spice_number("five", OwnError)
