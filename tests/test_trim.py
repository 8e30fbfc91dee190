"""Trim search tests on synthetic f0 curves"""

import pytest

from pewbb import trim


def curve(skew):
    def f0(code):
        return 5e6 / (0.75 + 0.0194 * code) * skew
    return f0


class Counted:
    def __init__(self, function):
        self.function = function
        self.codes = []

    def __call__(self, *codes):
        self.codes.append(codes)
        return self.function(*codes)


def nearest(function, target, codes=range(32)):
    return min(codes, key=lambda code: abs(function(code) - target))


SKEWS = [0.70, 0.76, 0.78, 0.85, 0.93, 1.0, 1.07, 1.15, 1.25, 1.33, 1.345, 1.40]


@pytest.mark.parametrize("skew", SKEWS)
def test_search_finds_nearest(skew):
    measure = Counted(curve(skew))
    code, value = trim.search(measure, 5e6)
    expected = nearest(curve(skew), 5e6)
    print(f"skew {skew}: code {code}, f0 {value / 1e6:.4f} MHz in {len(measure.codes)} calls")
    assert code == expected
    assert value == curve(skew)(code)
    assert len(measure.codes) <= 8
    assert len(set(measure.codes)) == len(measure.codes)


def test_known_codes():
    assert trim.search(curve(1.0), 5e6)[0] == 13
    assert trim.search(curve(0.70), 5e6)[0] == 0
    assert trim.search(curve(1.40), 5e6)[0] == 31


def test_every_target():
    function = curve(1.0)
    for code in range(32):
        for shift in (0.999, 1.001):
            target = function(code) * shift
            assert trim.search(function, target)[0] == nearest(function, target)


def test_sub_range():
    function = curve(1.0)
    code, _ = trim.search(function, 5e6, low=16, high=31)
    assert code == 16
    code, _ = trim.search(function, 5e6, low=4, high=20)
    assert code == 13


def test_rising_or_flat_curve_raises():
    with pytest.raises(trim.TrimError, match="not trimming"):
        trim.search(lambda code: 3.7e6 + 0.1e6 * code, 5e6)
    with pytest.raises(trim.TrimError, match="not trimming"):
        trim.search(lambda code: 5e6, 5e6)


def test_non_monotonic_curve_raises():
    def bent(code):
        return 9e6 if code == 15 else curve(1.0)(code)
    with pytest.raises(trim.TrimError, match="monotonic"):
        trim.search(bent, 5e6)


def test_bad_measurement_raises():
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: float("nan"), 5e6)
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: None, 5e6)
    with pytest.raises(trim.TrimError):
        trim.search(curve(1.0), 5e6, low=20, high=10)


def chain_corner(skew1, skew2, factor):
    def measure(code1, code2):
        assert 0 <= code1 <= 31 and 0 <= code2 <= 31
        return factor * (curve(skew1)(code1) * curve(skew2)(code2)) ** 0.5
    return measure


@pytest.mark.parametrize("skew1, skew2, factor", [
    (1.0, 1.1, 0.93),
    (1.1, 1.0, 1.05),
    (0.9, 1.2, 1.0),
    (0.77, 1.0, 0.8),
    (1.33, 1.0, 1.2),
])
def test_chain(skew1, skew2, factor):
    bq1, bq2 = Counted(curve(skew1)), Counted(curve(skew2))
    whole = Counted(chain_corner(skew1, skew2, factor))
    result = trim.chain(bq1, bq2, whole, target=5e6)
    print(f"skews {skew1}, {skew2}, factor {factor}: {result}, "
          f"{len(bq1.codes)} + {len(bq2.codes)} + {len(whole.codes)} calls")

    # Compare with a full sweep of the offset
    code1, code2 = nearest(curve(skew1), 5e6), nearest(curve(skew2), 5e6)
    offsets = [d for d in range(-4, 5) if 0 <= code1 + d <= 31 and 0 <= code2 + d <= 31]
    measure = chain_corner(skew1, skew2, factor)
    best = min(offsets, key=lambda d: abs(measure(code1 + d, code2 + d) - 5e6))
    assert result["trim1"] == code1 + best
    assert result["trim2"] == code2 + best
    assert result["offset"] == best
    assert result["f3db"] == measure(code1 + best, code2 + best)
    assert result["f0_bq1"] == curve(skew1)(result["trim1"])
    assert result["f0_bq2"] == curve(skew2)(result["trim2"])
    assert len(bq1.codes) <= 8 and len(bq2.codes) <= 8 and len(whole.codes) <= 5
    for calls in (bq1.codes, bq2.codes, whole.codes):
        assert len(set(calls)) == len(calls)


def test_chain_clamps_codes():
    result = trim.chain(curve(0.77), curve(1.0), chain_corner(0.77, 1.0, 0.8))
    assert result["trim1"] == 0 and result["offset"] == -1
    result = trim.chain(curve(1.4), curve(1.0), chain_corner(1.4, 1.0, 1.3))
    assert result["trim1"] == 31 and result["offset"] == 0


def test_chain_rising_corner_raises():
    def rising(code1, code2):
        return 3e6 + 0.05e6 * (code1 + code2)
    with pytest.raises(trim.TrimError, match="not trimming"):
        trim.chain(curve(1.0), curve(1.0), rising)
    with pytest.raises(trim.TrimError):
        trim.chain(lambda code: 3.7e6 + 0.1e6 * code, curve(1.0), chain_corner(1.0, 1.0, 1.0))
