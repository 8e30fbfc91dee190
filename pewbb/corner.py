"""Corner, attenuation and phase of an AC response"""

import math

import numpy

# Half power, 20 log10(1/sqrt(2)) = -3.0103 dB
HALF_POWER_DB = 20 * math.log10(1 / math.sqrt(2))


def _response(frequency, response):
    frequency = numpy.asarray(frequency)
    if numpy.iscomplexobj(frequency):
        frequency = frequency.real
    frequency = frequency.astype(float)
    response = numpy.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 2:
        raise ValueError(f"frequency and response must be equal 1-D arrays "
                         f"({frequency.shape} and {response.shape})")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(response))):
        raise ValueError("response holds non-finite values")
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and increasing")
    magnitude = numpy.abs(response)
    if numpy.any(magnitude == 0):
        raise ValueError("response is zero at some frequency")
    return frequency, response, 20 * numpy.log10(magnitude)


def _level(frequency, level, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside the data "
                         f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return float(numpy.interp(math.log(at), numpy.log(frequency), level))


def _crossing(frequency, curve, value):
    """First frequency where curve crosses value, interpolated on log frequency."""
    for i in range(1, len(curve)):
        before, after = curve[i - 1] - value, curve[i] - value
        if before == 0:
            return float(frequency[i - 1])
        if before * after <= 0:
            fraction = before / (before - after)
            low, high = math.log(frequency[i - 1]), math.log(frequency[i])
            return math.exp(low + fraction * (high - low))
    return None


def f3db(frequency, response, reference=1e6):
    """First frequency above reference where |response| is 3.0103 dB below its level there."""
    frequency, _, level = _response(frequency, response)
    target = _level(frequency, level, reference) + HALF_POWER_DB

    # Start the search at the reference itself
    above = int(numpy.searchsorted(frequency, reference, side="right"))
    curve_frequency = numpy.concatenate(([reference], frequency[above:]))
    curve = numpy.concatenate(([target - HALF_POWER_DB], level[above:]))

    corner = _crossing(curve_frequency, curve, target)
    if corner is None:
        raise ValueError(f"response never falls 3 dB below its {reference:g} Hz level "
                         f"up to {frequency[-1]:g} Hz")
    return corner


def attenuation(frequency, response, at=20e6, reference=1e6):
    """Loss at at relative to reference in dB, positive for a loss."""
    frequency, _, level = _response(frequency, response)
    return _level(frequency, level, reference) - _level(frequency, level, at)


def phase_cross(frequency, response, degrees=-90):
    """First frequency where the unwrapped phase crosses degrees.

    The phase is unwrapped from the lowest frequency, and the multiple of
    180 degrees nearest the lowest frequency's phase is removed, so an
    inverting response reads as a non-inverting one. The small lag already
    present at the lowest frequency is kept.
    """
    frequency, response, _ = _response(frequency, response)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(response)))
    phase -= 180 * round(phase[0] / 180)

    crossing = _crossing(frequency, phase, degrees)
    if crossing is None:
        raise ValueError(f"phase never crosses {degrees:g} degrees "
                         f"(runs {phase[0]:.1f} to {phase[-1]:.1f})")
    return crossing


def passband_peak(frequency, response, low=1e6, high=5e6):
    """Largest level between low and high above the level at low, in dB; 0 for a response that only falls.

    A maximally flat response reads 0; a chain whose Qs sit high rises above its level at low
    before its corner."""
    frequency, _, level = _response(frequency, response)
    reference = _level(frequency, level, low)
    _level(frequency, level, high)
    inside = (frequency > low) & (frequency <= high)
    return max(0.0, float(numpy.max(level[inside])) - reference)


def second_order(frequency, response, low=0.2e6, high=6e6):
    """f0 and Q of the second-order low-pass that fits a response best between low and high.

    1/H = (1 - (f/f0)^2 + j f/(f0 Q))/K is linear in its three coefficients, so a least-squares
    solve weighted by |H| fits H's relative error with no start guess. An inverting response is
    fitted as it is, with a negative K."""
    frequency, response, _ = _response(frequency, response)
    inside = (frequency >= low) & (frequency <= high)
    if numpy.count_nonzero(inside) < 6:
        raise ValueError(f"fewer than 6 points between {low:g} and {high:g} Hz")
    frequency, response = frequency[inside], response[inside]

    # Solve Re(1/H) = a - c x^2 and Im(1/H) = b x together, in x = f/high to keep the columns alike
    omega = frequency / high
    inverse = 1 / response
    weight = numpy.abs(response)
    zeros = numpy.zeros_like(omega)
    rows = numpy.concatenate([numpy.stack([weight, zeros, -weight * omega ** 2], axis=1),
                              numpy.stack([zeros, weight * omega, zeros], axis=1)])
    values = numpy.concatenate([weight * inverse.real, weight * inverse.imag])
    (a, b, c), *_ = numpy.linalg.lstsq(rows, values, rcond=None)
    if not a * c > 0 or not a * b > 0:
        raise ValueError(f"the response does not fit a stable second-order low-pass (coefficients {a:.3g}, {b:.3g}, {c:.3g})")
    return high * math.sqrt(a / c), math.sqrt(a * c) / abs(b)


def f3db_below(frequency, response, reference=1e6):
    """Highest frequency below reference where |response| is 3.0103 dB below its level there, for a high-pass edge."""
    frequency, _, level = _response(frequency, response)
    target = _level(frequency, level, reference) + HALF_POWER_DB

    # Search downward from the reference
    below = int(numpy.searchsorted(frequency, reference, side="left"))
    curve_frequency = numpy.concatenate(([reference], frequency[:below][::-1]))
    curve = numpy.concatenate(([target - HALF_POWER_DB], level[:below][::-1]))
    corner = _crossing(curve_frequency, curve, target)
    if corner is None:
        raise ValueError(f"response never falls 3 dB below its {reference:g} Hz level "
                         f"down to {frequency[0]:g} Hz")
    return corner


def low_peak(frequency, response, reference=1e6):
    """Largest level below reference above the level there, in dB; 0 for a response that only falls toward DC."""
    frequency, _, level = _response(frequency, response)
    at = _level(frequency, level, reference)
    inside = frequency < reference
    if not numpy.any(inside):
        raise ValueError(f"no point below {reference:g} Hz")
    return max(0.0, float(numpy.max(level[inside])) - at)
