"""Coherent tone measurement"""

import math

import numpy

POINTS_PER_PERIOD = 16
COHERENCE = 1e-6


def _record(t, v):
    t = numpy.asarray(t, dtype=float).real
    v = numpy.asarray(v).real.astype(float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError(f"time and value records must be equal 1-D arrays "
                         f"({t.shape} and {v.shape})")
    if not (numpy.all(numpy.isfinite(t)) and numpy.all(numpy.isfinite(v))):
        raise ValueError("record holds non-finite values")
    if numpy.any(numpy.diff(t) < 0):
        raise ValueError("time record is not increasing")
    return t, v


def periods(frequency, start, stop):
    """Whole periods of frequency in [start, stop]; raise if not coherent."""
    if not (frequency > 0 and stop > start):
        raise ValueError(f"need frequency > 0 and stop > start "
                         f"({frequency}, {start}, {stop})")
    cycles = (stop - start) * frequency
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > COHERENCE * cycles:
        raise ValueError(f"window {start:g} to {stop:g} s holds {cycles:.9g} periods "
                         f"of {frequency:g} Hz, not a whole number")
    return whole


def _uniform(t, start, stop):
    """Indices of a record that is already evenly spaced over exactly [start, stop), or None."""
    steps = numpy.diff(t)
    if len(steps) == 0 or steps.min() <= 0:
        return None
    step = float(numpy.median(steps))
    tolerance = 1e-3 * step
    inside = numpy.flatnonzero((t >= start - tolerance) & (t < stop - tolerance))
    if len(inside) < 2:
        return None
    spacing = numpy.diff(t[inside])
    if numpy.max(numpy.abs(spacing - step)) > 1e-6 * step:
        return None
    if abs(len(inside) * step - (stop - start)) > 1e-6 * (stop - start) or abs(t[inside[0]] - start) > tolerance:
        return None
    return inside


def tone(t, v, frequency, start, stop, highest=None):
    """Complex peak amplitude of one tone, phase referred to t = 0.

    A record that is evenly spaced over the window is used as it is. Any
    other record is resampled linearly onto a uniform grid with at least 16
    points per period of highest (frequency unless given).
    """
    t, v = _record(t, v)
    periods(frequency, start, stop)
    highest = frequency if highest is None else max(highest, frequency)

    # Check the window lies in the record
    slack = 1e-9 * (stop - start)
    if start < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the record "
                         f"({t[0]:g} to {t[-1]:g} s)")

    # Take a uniform record as it is, since resampling it adds error
    grid = _uniform(t, start, stop)
    if grid is not None:
        samples = v[grid]
        grid, count = t[grid], len(samples)
    else:
        # Resample onto a uniform grid
        inside = numpy.count_nonzero((t >= start) & (t < stop))
        count = max(math.ceil(POINTS_PER_PERIOD * highest * (stop - start)), inside)
        grid = start + (stop - start) * numpy.arange(count) / count
        samples = numpy.interp(grid, t, v)
    if count < POINTS_PER_PERIOD * highest * (stop - start):
        raise ValueError(f"{count} points are too few for {highest:g} Hz over {stop - start:g} s")

    # Take the single-bin DFT
    return 2.0 / count * numpy.sum(samples * numpy.exp(-2j * numpy.pi * frequency * grid))


def im3_dbc(t2, v2, tref, vref, f1, f2, start, stop):
    """Low-side IM3 product of a two-tone record below a reference tone, in dBc."""
    low, high = min(f1, f2), max(f1, f2)
    product = 2 * low - high
    if not (low > 0 and product > 0):
        raise ValueError(f"tones {f1:g} and {f2:g} Hz give no positive low-side product")

    # Check coherence for every tone
    for frequency in (low, high, product):
        periods(frequency, start, stop)

    reference = abs(tone(tref, vref, product, start, stop))
    distortion = abs(tone(t2, v2, product, start, stop, highest=high))
    if reference == 0 or distortion == 0:
        raise ValueError(f"zero tone at {product:g} Hz (reference {reference:g} V, "
                         f"product {distortion:g} V)")
    return 20 * math.log10(reference / distortion)
