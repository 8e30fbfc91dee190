"""Trim search tests on synthetic f0 curves"""

import math

import pytest

from pewbb import trim


def curve(skew):
    """The 1/(units + code) curve that meets 5 MHz at code 13 at skew 1, 51.7 codes further on for each unit of skew."""
    crossing = skew * (0.75 / 0.0194 + 13) - 0.75 / 0.0194
    return model(crossing)


def model(crossing, units=trim.FIXED_UNITS):
    """The 1/(units + code) curve that meets 5 MHz at the fractional code crossing."""
    def f0(code):
        return 5e6 * (units + crossing) / (units + code)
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
    assert len(measure.codes) <= 3
    assert len(set(measure.codes)) == len(measure.codes)


def test_prediction_then_neighbour():
    # Above the target at the predicted code, so the next code up is checked
    measure = Counted(model(20.3))
    assert trim.search(measure, 5e6)[0] == 20
    assert measure.codes == [(13,), (20,), (21,)]

    # Below the target at the predicted code, so the next code down is checked
    measure = Counted(model(20.7))
    assert trim.search(measure, 5e6)[0] == 21
    assert measure.codes == [(13,), (21,), (20,)]

    # Below the start code
    measure = Counted(model(6.4))
    assert trim.search(measure, 5e6)[0] == 6
    assert measure.codes == [(13,), (6,), (7,)]


def test_known_codes():
    assert trim.search(curve(1.0), 5e6)[0] == 13
    assert trim.search(curve(0.70), 5e6)[0] == 0
    assert trim.search(curve(1.40), 5e6)[0] == 31


def test_ends_of_the_range():
    measure = Counted(curve(0.70))
    assert trim.search(measure, 5e6) == (0, curve(0.70)(0))
    assert measure.codes == [(13,), (0,)]

    measure = Counted(curve(1.40))
    assert trim.search(measure, 5e6) == (31, curve(1.40)(31))
    assert measure.codes == [(13,), (31,)]

    # A start at an end still measures a second code
    measure = Counted(curve(1.40))
    assert trim.search(measure, 5e6, start=31)[0] == 31
    assert measure.codes == [(31,), (30,)]
    measure = Counted(curve(0.70))
    assert trim.search(measure, 5e6, start=0)[0] == 0
    assert measure.codes == [(0,), (1,)]


@pytest.mark.parametrize("start", [0, 5, 13, 24, 31])
def test_any_start(start):
    for crossing in (2.2, 13.6, 27.9):
        measure = Counted(model(crossing))
        assert trim.search(measure, 5e6, start=start)[0] == nearest(model(crossing), 5e6)
        assert len(measure.codes) <= 3


def test_every_target():
    function = curve(1.0)
    for code in range(32):
        for shift in (0.999, 1.001):
            target = function(code) * shift
            assert trim.search(function, target)[0] == nearest(function, target)


def test_nearer_end_of_the_bracket():
    def line(code):
        return 10e6 - 0.2e6 * code

    # 7.2 MHz at code 14 and 7.0 MHz at code 15
    assert trim.search(line, 7.11e6)[0] == 14
    assert trim.search(line, 7.09e6)[0] == 15
    assert trim.search(line, 7.1e6)[0] == 14


def test_curve_off_the_model():
    # A steeper curve than 1/(units + code), and one with a lag that grows with the code
    for function in (model(17.4, units=8), lambda code: model(9.6)(code) * (1 - 0.006 * code)):
        measure = Counted(function)
        code, _ = trim.search(measure, 5e6)
        assert code == nearest(function, 5e6)
        assert len(measure.codes) <= 6
        assert len(set(measure.codes)) == len(measure.codes)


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
        return 9e6 if code == 21 else model(20.3)(code)
    with pytest.raises(trim.TrimError, match="monotonic"):
        trim.search(bent, 5e6)


def test_bad_input_raises():
    for garbled in (float("nan"), float("inf"), None, "5 MHz", [5e6]):
        with pytest.raises(trim.TrimError):
            trim.search(lambda code: garbled, 5e6)
    with pytest.raises(trim.TrimError):
        trim.search(curve(1.0), 5e6, low=20, high=10)
    with pytest.raises(trim.TrimError):
        trim.search(curve(1.0), 5e6, start=32)
    with pytest.raises(trim.TrimError):
        trim.search(curve(1.0), 5e6, start=13.0)
    with pytest.raises(trim.TrimError):
        trim.search(curve(1.0), float("nan"))
    with pytest.raises(trim.TrimError):
        trim.search(curve(1.0), -5e6)


def test_unfinished_search_has_no_result():
    finder = trim.Search(5e6)
    finder.add(13, 5.2e6)
    with pytest.raises(trim.TrimError, match="not finished"):
        finder.result()


def chain_measure(skew1, skew2, factor):
    def measure(code1, code2):
        assert 0 <= code1 <= 31 and 0 <= code2 <= 31
        first, second = curve(skew1)(code1), curve(skew2)(code2)
        return {"bq1": first, "bq2": second, "chain": factor * math.sqrt(first * second)}
    return measure


@pytest.mark.parametrize("skew1, skew2, factor", [
    (1.0, 1.1, 0.93),
    (1.1, 1.0, 1.05),
    (0.9, 1.2, 1.0),
    (1.2, 0.9, 1.0),
    (0.77, 1.0, 0.8),
    (1.33, 1.0, 1.2),
    (1.0, 1.0, 1.07),
])
def test_chain(skew1, skew2, factor):
    measure = Counted(chain_measure(skew1, skew2, factor))
    result = trim.chain(measure, target=5e6)
    print(f"skews {skew1}, {skew2}, factor {factor}: {result}, {len(measure.codes)} runs")

    # Compare with a full sweep of BQ2's code, BQ1 held at its own
    code1, code2 = nearest(curve(skew1), 5e6), nearest(curve(skew2), 5e6)
    codes = [code for code in range(code2 - trim.OFFSETS, code2 + trim.OFFSETS + 1) if 0 <= code <= 31]
    corner = lambda code: chain_measure(skew1, skew2, factor)(code1, code)["chain"]
    best = min(codes, key=lambda code: abs(corner(code) - 5e6))
    assert (result["own1"], result["own2"]) == (code1, code2)
    assert result["trim1"] == code1
    assert result["trim2"] == best
    assert result["offset"] == best - code2
    assert result["f3db"] == corner(best)
    assert result["f0_bq1"] == result["f0_bq1_own"] == curve(skew1)(code1)
    assert result["f0_bq2"] == curve(skew2)(best)
    assert result["runs"] == len(measure.codes) <= 7
    assert len(set(measure.codes)) == len(measure.codes)


def test_chain_aim_moves_bq2_alone():
    # A 24 dB corner 6% under the 0 dB one asks for a 0 dB corner 3% over target
    measure = Counted(chain_measure(1.0, 1.0, 1.0))
    seen = []

    def aim(code1, code2, corner):
        seen.append((code1, code2, corner, len(measure.codes)))
        return 5e6 * 2 / (1 + 0.94)

    result = trim.chain(measure, target=5e6, aim=aim)
    code = nearest(curve(1.0), 5e6)
    assert seen == [(code, code, chain_measure(1.0, 1.0, 1.0)(code, code)["chain"], seen[0][3])]
    assert result["aim"] == pytest.approx(5.155e6, rel=1e-3)
    assert result["trim1"] == code and result["trim2"] < code
    assert all(codes[0] == code for codes in measure.codes[seen[0][3]:])
    corner = lambda code2: chain_measure(1.0, 1.0, 1.0)(code, code2)["chain"]
    assert abs(result["f3db"] - result["aim"]) <= min(abs(corner(other) - result["aim"]) for other in range(code - trim.OFFSETS, code + trim.OFFSETS + 1))


def test_chain_runs_serve_both_biquads():
    # Both predictions land, so the start, the predicted pair and one neighbour pair settle both codes
    def measure(code1, code2):
        first, second = model(20.3)(code1), model(8.8)(code2)
        return {"bq1": first, "bq2": second, "chain": math.sqrt(first * second)}

    counted = Counted(measure)
    result = trim.chain(counted)
    assert counted.codes[:3] == [(13, 13), (20, 9), (21, 8)]
    assert (result["own1"], result["own2"], result["trim1"]) == (20, 9, 20)
    assert result["runs"] == len(counted.codes) <= 5


def test_chain_clamps_codes():
    result = trim.chain(chain_measure(1.0, 1.34, 1.2))
    assert result["trim2"] == 31
    result = trim.chain(chain_measure(1.0, 0.78, 0.8))
    assert result["trim2"] == 0


def test_chain_rising_corner_raises():
    def rising(code1, code2):
        values = chain_measure(1.0, 1.0, 1.0)(code1, code2)
        return values | {"chain": 3e6 + 0.05e6 * (code1 + code2)}
    with pytest.raises(trim.TrimError, match="not trimming"):
        trim.chain(rising)

    def flat_bq1(code1, code2):
        return chain_measure(1.0, 1.0, 1.0)(code1, code2) | {"bq1": 3.7e6 + 0.1e6 * code1}
    with pytest.raises(trim.TrimError, match="BQ1 f0"):
        trim.chain(flat_bq1)


def test_chain_garbled_run_raises():
    for garbled in ((5e6, 5e6, 5e6), {"bq1": 5e6, "bq2": 5e6}, {"bq1": 5e6, "bq2": float("nan"), "chain": 5e6}, None):
        with pytest.raises(trim.TrimError):
            trim.chain(lambda code1, code2: garbled)
    with pytest.raises(trim.TrimError, match="aim"):
        trim.chain(chain_measure(1.0, 1.0, 1.0), aim=lambda code1, code2, corner: float("nan"))


CAPDAC = """* test array
.subckt bb_capdac a b t4 t3 t2 t1 t0 vdd vss
XCF a b cap_cmim w=8.34u l=8.34u m=39
XC4 m4 b cap_cmim w=8.34u l=8.34u m=16
XC0 m0 b cap_cmim w=8.34u l=8.34u m=1
XC1 m1 b cap_cmim w=8.34u
+ l=8.34u m=2
XMN0 a t0 m0 vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
.ends
"""


def test_fixed_units_of_a_netlist():
    print("reading the array's fixed units")
    assert trim.fixed_units(CAPDAC) == pytest.approx(39)
    assert trim.fixed_units(CAPDAC.replace("m=39", "m=30")) == pytest.approx(30)
    # Fixed part in two devices, listed after a bit
    split = CAPDAC.replace("XCF a b cap_cmim w=8.34u l=8.34u m=39\n", "").replace(
        ".ends", "XCF1 b a cap_cmim w=8.34u l=8.34u m=20\nXCF2 a b cap_cmim w=8.34u l=8.34u m=19\n.ends")
    assert trim.fixed_units(split) == pytest.approx(39)
    # Larger fixed units count by area
    assert trim.fixed_units(CAPDAC.replace("XCF a b cap_cmim w=8.34u l=8.34u m=39", "XCF a b cap_cmim w=16.68u l=8.34u m=20")) == pytest.approx(40)
    assert trim.fixed_units("* no array\n.subckt other a b\n.ends\n") is None


def test_fixed_units_refuses_garbled_arrays():
    print("checking garbled arrays")
    with pytest.raises(trim.TrimError):
        trim.fixed_units(CAPDAC.replace("XCF a b", "XCF a mf"))
    with pytest.raises(trim.TrimError):
        trim.fixed_units(CAPDAC.replace("w=8.34u l=8.34u m=16", "w=wide l=8.34u m=16"))
