"""Tone and IM3 tests on synthetic records"""

import math

import numpy
import pytest

from pewbb import spectrum

TONE = 0.16
PRODUCT = TONE * 10 ** (-50 / 20)
START, STOP = 1e-6, 3e-6


def jittered_time(step=0.5e-9, stop=4e-6, seed=7):
    generator = numpy.random.default_rng(seed)
    steps = step * (1 + 0.6 * (generator.random(int(1.2 * stop / step)) - 0.5))
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return time[time <= stop]


def two_tone(time, product=PRODUCT):
    return (TONE * numpy.cos(2 * math.pi * 10e6 * time + 0.3)
            + TONE * numpy.cos(2 * math.pi * 17e6 * time - 1.1)
            + product * numpy.cos(2 * math.pi * 3e6 * time + 2.0))


def reference(time):
    return TONE * numpy.cos(2 * math.pi * 3e6 * time - 0.4)


def test_tone_amplitude_and_phase():
    time = jittered_time()
    value = 0.3 * numpy.cos(2 * math.pi * 5e6 * time + 0.7) + 0.05
    found = spectrum.tone(time, value, 5e6, START, STOP)
    print(f"5 MHz tone: |A| = {abs(found):.5f} V, phase {numpy.angle(found):.4f} rad")
    assert abs(found) == pytest.approx(0.3, rel=1e-3)
    assert numpy.angle(found) == pytest.approx(0.7, abs=2e-3)

    # A sine lags a cosine by 90 degrees
    found = spectrum.tone(time, numpy.sin(2 * math.pi * 5e6 * time), 5e6, START, STOP)
    assert numpy.angle(found, deg=True) == pytest.approx(-90, abs=0.2)

    # A neighbour tone leaves no trace in a coherent window
    found = spectrum.tone(time, numpy.cos(2 * math.pi * 6e6 * time), 5e6, START, STOP)
    assert abs(found) < 1e-3


@pytest.mark.parametrize("f1, f2", [(10e6, 17e6), (17e6, 10e6)])
def test_im3_at_50_dbc(f1, f2):
    time = jittered_time()
    reference_time = jittered_time(seed=11)
    found = spectrum.im3_dbc(time, two_tone(time), reference_time, reference(reference_time),
                             f1, f2, START, STOP)
    print(f"tones {f1 / 1e6:g}, {f2 / 1e6:g} MHz: IM3 {found:.3f} dBc")
    assert found == pytest.approx(50, abs=0.1)


def test_im3_product_twice_as_large():
    time = jittered_time()
    found = spectrum.im3_dbc(time, two_tone(time, 2 * PRODUCT), time, reference(time),
                             10e6, 17e6, START, STOP)
    print(f"product 6 dB up: IM3 {found:.3f} dBc")
    assert found == pytest.approx(50 - 20 * math.log10(2), abs=0.1)


def test_im3_reference_twice_as_large():
    time = jittered_time()
    found = spectrum.im3_dbc(time, two_tone(time), time, 2 * reference(time),
                             17e6, 10e6, START, STOP)
    assert found == pytest.approx(50 + 20 * math.log10(2), abs=0.1)


@pytest.mark.parametrize("start, stop", [
    (1e-6, 3.05e-6),
    (1e-6, 1e-6 + 1 / 3e6 * 1.5),
    (1e-6, 1.1e-6),
])
def test_non_coherent_window(start, stop):
    time = jittered_time()
    with pytest.raises(ValueError, match="whole number"):
        spectrum.im3_dbc(time, two_tone(time), time, reference(time), 10e6, 17e6, start, stop)


def test_window_outside_record():
    time = jittered_time(stop=2.5e-6)
    with pytest.raises(ValueError, match="outside"):
        spectrum.tone(time, reference(time), 3e6, START, STOP)
    with pytest.raises(ValueError, match="outside"):
        spectrum.tone(time + 1.5e-6, reference(time), 3e6, START, STOP)


def test_bad_records():
    time = jittered_time()
    with pytest.raises(ValueError):
        spectrum.tone(time, reference(time)[:-1], 3e6, START, STOP)
    with pytest.raises(ValueError):
        spectrum.tone(time[::-1], reference(time), 3e6, START, STOP)
    value = reference(time)
    value[100] = numpy.nan
    with pytest.raises(ValueError):
        spectrum.tone(time, value, 3e6, START, STOP)
    with pytest.raises(ValueError):
        spectrum.im3_dbc(time, two_tone(time), time, reference(time), 10e6, 25e6, START, STOP)


def test_uniform_record_used_as_it_is():
    """An evenly spaced record that spans the window is read without resampling."""
    step = 0.25e-9
    time = numpy.arange(0, 2e-6 + step / 2, step)
    product = 0.16 * 10 ** (-50 / 20)
    pair = 0.16 * numpy.sin(2 * numpy.pi * 10e6 * time) + 0.16 * numpy.sin(2 * numpy.pi * 17e6 * time) + product * numpy.sin(2 * numpy.pi * 3e6 * time)
    reference = 0.16 * numpy.sin(2 * numpy.pi * 3e6 * time)
    print("uniform record, -50 dBc product")
    assert abs(spectrum.im3_dbc(time, pair, time, reference, 10e6, 17e6, 1e-6, 2e-6) - 50) < 1e-6
    assert abs(spectrum.im3_dbc(time, pair, time, reference, 17e6, 10e6, 1e-6, 2e-6) - 50) < 1e-6
