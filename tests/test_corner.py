"""Corner, attenuation and phase tests on exact filter responses"""

import math

import numpy
import pytest

from pewbb import corner

F0 = 5e6
FREQUENCY = 10 ** numpy.arange(5, 8 + 1e-9, 0.05)


def butterworth4(frequency=FREQUENCY, f0=F0):
    s = 2j * numpy.pi * frequency / (2 * numpy.pi * f0)
    denominator = numpy.ones_like(s)
    for k in (1, 2):
        denominator *= s ** 2 + 2 * math.sin((2 * k - 1) * math.pi / 8) * s + 1
    return 1 / denominator


def lowpass2(q, frequency=FREQUENCY, f0=F0):
    s = 1j * frequency / f0
    return 1 / (1 + s / q + s ** 2)


def test_grid():
    assert len(FREQUENCY) == 61
    assert FREQUENCY[0] == pytest.approx(1e5) and FREQUENCY[-1] == pytest.approx(1e8)


@pytest.mark.parametrize("gain", [1, 2, -2])
def test_butterworth_corner(gain):
    found = corner.f3db(FREQUENCY, gain * butterworth4())
    print(f"gain {gain}: f3db = {found / 1e6:.5f} MHz")
    assert found == pytest.approx(F0, rel=1e-3)


def highpass1(frequency, f0):
    s = 1j * frequency / f0
    return s / (1 + s)


def exact_corner(function, reference):
    target = abs(function(numpy.array([reference]))[0]) / math.sqrt(2)
    low, high = reference, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(function(numpy.array([middle]))[0]) > target:
            low = middle
        else:
            high = middle
    return low


@pytest.mark.parametrize("reference", [1e6, 1.3e6, 300e3])
def test_corner_of_a_band_pass(reference):
    def bandpass(frequency):
        return highpass1(frequency, 200e3) * butterworth4(frequency)

    # Linear interpolation between points 12% apart is good to about 0.5%
    expected = exact_corner(bandpass, reference)
    found = corner.f3db(FREQUENCY, bandpass(FREQUENCY), reference=reference)
    print(f"band-pass, reference {reference / 1e6:g} MHz: {found / 1e6:.4f} MHz, "
          f"exact {expected / 1e6:.4f} MHz")
    assert found == pytest.approx(expected, rel=5e-3)

    # Check a dense grid closely
    dense = 10 ** numpy.arange(5, 8 + 1e-9, 0.002)
    assert corner.f3db(dense, bandpass(dense), reference=reference) == \
        pytest.approx(expected, rel=1e-4)


def test_half_power_level():
    assert corner.HALF_POWER_DB == pytest.approx(-3.0103, abs=1e-4)


def test_attenuation():
    expected = 20 * math.log10(math.sqrt(1 + (20 / 5) ** 8))
    found = corner.attenuation(FREQUENCY, 2 * butterworth4())
    print(f"attenuation at 20 MHz {found:.3f} dB, expected {expected:.3f} dB")
    assert found == pytest.approx(expected, abs=0.05)
    assert corner.attenuation(FREQUENCY, butterworth4(), at=1e6, reference=20e6) == \
        pytest.approx(-expected, abs=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_phase_cross(sign):
    found = corner.phase_cross(FREQUENCY, sign * lowpass2(0.541))
    print(f"Q 0.541 low-pass, sign {sign}: -90 degrees at {found / 1e6:.4f} MHz")
    assert found == pytest.approx(F0, rel=5e-3)

    # A fourth-order Butterworth lags 180 degrees at f0
    assert corner.phase_cross(FREQUENCY, sign * butterworth4(), -180) == \
        pytest.approx(F0, rel=5e-3)


def test_phase_cross_on_a_high_pass():
    highpass = highpass1(FREQUENCY, F0)
    assert corner.phase_cross(FREQUENCY, highpass, 45) == pytest.approx(F0, rel=5e-3)
    with pytest.raises(ValueError):
        corner.phase_cross(FREQUENCY, highpass, -45)


def test_flat_and_bad_responses():
    flat = numpy.full(len(FREQUENCY), 0.5 + 0j)
    with pytest.raises(ValueError, match="never falls"):
        corner.f3db(FREQUENCY, flat)
    with pytest.raises(ValueError, match="never crosses"):
        corner.phase_cross(FREQUENCY, flat)

    # Reference or point outside the data
    with pytest.raises(ValueError, match="outside"):
        corner.f3db(FREQUENCY, butterworth4(), reference=50e3)
    with pytest.raises(ValueError, match="outside"):
        corner.attenuation(FREQUENCY, butterworth4(), at=200e6)

    # Garbled input
    with pytest.raises(ValueError):
        corner.f3db(FREQUENCY[:-1], butterworth4())
    with pytest.raises(ValueError):
        corner.f3db(FREQUENCY[::-1], butterworth4())
    response = butterworth4()
    response[10] = numpy.nan
    with pytest.raises(ValueError):
        corner.f3db(FREQUENCY, response)


def test_passband_peak():
    print("passband peak of a Butterworth and of a biquad with Q = 1")
    flat = corner.passband_peak(FREQUENCY, butterworth4())
    peaked = corner.passband_peak(FREQUENCY, lowpass2(1.0))
    # A second-order section with Q = 1 peaks at f0 sqrt(1 - 1/(2 Q^2)) by 20 log10(Q / sqrt(1 - 1/(4 Q^2))) = 1.25 dB
    exact = 20 * math.log10(1.0 / math.sqrt(1 - 1 / 4)) - 20 * math.log10(abs(lowpass2(1.0, numpy.array([1e6]))[0]))
    print(f"Butterworth {flat:.4f} dB, Q = 1 {peaked:.4f} dB, exact {exact:.4f} dB")
    assert flat == 0.0
    assert peaked == pytest.approx(exact, abs=0.02)
    with pytest.raises(ValueError):
        corner.passband_peak(FREQUENCY, butterworth4(), low=2e8, high=3e8)


@pytest.mark.parametrize("q", [0.541, 1.307])
@pytest.mark.parametrize("gain", [2, -0.5])
def test_second_order_fit(q, gain):
    f0, found = corner.second_order(FREQUENCY, gain * lowpass2(q, f0=4.7e6))
    print(f"Q {q}, gain {gain}: f0 {f0 / 1e6:.4f} MHz, Q {found:.4f}")
    assert f0 == pytest.approx(4.7e6, rel=1e-6)
    assert found == pytest.approx(q, rel=1e-6)


def test_second_order_fit_reads_a_doubled_q():
    low = corner.second_order(FREQUENCY, lowpass2(0.541))[1]
    high = corner.second_order(FREQUENCY, lowpass2(2 * 0.541))[1]
    print(f"Q read as {low:.4f} and {high:.4f}")
    assert high / low == pytest.approx(2, rel=1e-6)


def test_second_order_fit_against_a_butterworth_stage():
    # One stage of the fourth-order Butterworth, with a pole far above it as an op-amp leaves
    q = 1 / (2 * math.cos(math.radians(22.5)))
    response = lowpass2(q) / (1 + 1j * FREQUENCY / 400e6)
    f0, found = corner.second_order(FREQUENCY, response)
    print(f"f0 {f0 / 1e6:.4f} MHz, Q {found:.4f} against {q:.4f}")
    assert found == pytest.approx(q, rel=0.02)
    assert f0 == pytest.approx(F0, rel=0.02)


def test_second_order_fit_refuses_bad_responses():
    print("refusing short, garbled and non-low-pass responses")
    with pytest.raises(ValueError):
        corner.second_order(FREQUENCY[:3], lowpass2(0.541)[:3])
    with pytest.raises(ValueError):
        corner.second_order(FREQUENCY, numpy.where(FREQUENCY > 1e6, numpy.nan, lowpass2(0.541)))
    with pytest.raises(ValueError):
        corner.second_order(FREQUENCY, lowpass2(0.541)[:-1])
    with pytest.raises(ValueError):
        corner.second_order(FREQUENCY, highpass1(FREQUENCY, F0))
    with pytest.raises(ValueError):
        corner.second_order(FREQUENCY[FREQUENCY > 1e7], lowpass2(0.541)[FREQUENCY > 1e7])


def test_high_pass_edge_of_a_first_order_loop():
    print("a first-order high-pass at 50 kHz, read 3 dB below its 1 MHz level")
    frequency = numpy.geomspace(100, 2e6, 400)
    response = 1j * frequency / (1j * frequency + 50e3)
    # The 1 MHz level already sits 0.011 dB low, which moves the edge by about a quarter of a percent
    assert corner.f3db_below(frequency, response) == pytest.approx(50e3, rel=0.005)
    assert corner.low_peak(frequency, response) == 0.0
    with pytest.raises(ValueError, match="never falls"):
        corner.f3db_below(frequency[frequency > 2e5], response[frequency > 2e5])


def test_low_peak_reads_a_hump_below_1_mhz():
    print("a 0.3 dB hump at 300 kHz below the 1 MHz level")
    frequency = numpy.geomspace(100, 2e6, 400)
    hump = 10 ** (0.3 / 20 * numpy.exp(-numpy.log(frequency / 3e5) ** 2))
    response = hump * 1j * frequency / (1j * frequency + 1e3)
    assert corner.low_peak(frequency, response) == pytest.approx(0.3 - 20 * numpy.log10(float(numpy.interp(1e6, frequency, hump))), abs=0.02)
