"""Chain model"""

import math
from dataclasses import dataclass, replace

import numpy

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15


class ModelError(Exception):
    pass


def _positive(value, label):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ModelError(f"{label} is {value}, not a positive number")
    return value


@dataclass(frozen=True)
class OpAmp:
    """A0, GBW and the second pole (Hz) of an op-amp, and its differential input noise (V/rtHz)."""

    a0: float
    gbw: float
    pole2: float = math.inf
    noise: float = 0.0

    def inverse(self, frequency):
        """1/A(jf): 1/A0 + jf/GBW - f^2/(GBW f2)."""
        s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
        inverse = 1 / self.a0 + s / (2 * math.pi * self.gbw)
        if math.isfinite(self.pole2):
            inverse = inverse + s * s / (4 * math.pi ** 2 * self.gbw * self.pole2)
        return inverse


IDEAL = OpAmp(a0=math.inf, gbw=math.inf)


def fitted(frequency, gain, low=None, at=5e6, noise=0.0):
    """An OpAmp from its measured gain A(jf) in place: A0 at the lowest frequency, GBW and f2 from 1/A at f0.

    Im(1/A) at f0 gives GBW, and what Re(1/A) falls short of 1/A0 there gives the second
    pole; a phase lead leaves f2 infinite."""
    frequency = numpy.asarray(frequency, dtype=float)
    gain = numpy.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or len(frequency) < 3 or gain.shape != frequency.shape:
        raise ModelError("an op-amp's gain needs three or more frequencies")
    if not numpy.all(numpy.isfinite(gain)) or numpy.any(gain == 0):
        raise ModelError("an op-amp's gain holds a zero or non-finite point")
    if not frequency[0] <= at <= frequency[-1]:
        raise ModelError(f"an op-amp's gain does not reach {at:g} Hz")
    inverse = 1 / gain
    low = frequency[0] if low is None else low
    a0 = _positive(1 / numpy.interp(low, frequency, inverse.real), "DC gain")
    at_f0 = numpy.interp(at, frequency, inverse.real) + 1j * numpy.interp(at, frequency, inverse.imag)
    gbw = _positive(at / at_f0.imag, "GBW")
    shortfall = 1 / a0 - at_f0.real
    pole2 = at * at / (gbw * shortfall) if shortfall > 0 else math.inf
    return OpAmp(a0, gbw, pole2, noise)


def _solve(matrix, sources):
    try:
        return numpy.linalg.solve(matrix, sources)
    except numpy.linalg.LinAlgError as error:
        raise ModelError(f"the stage's equations are singular: {error}") from None


@dataclass(frozen=True)
class Biquad:
    """Tow-Thomas resistors and capacitors on each side, R1 from the input, RQ and C1 around the first op-amp."""

    r1: float
    rq: float
    r2: float
    r3: float
    c1: float
    c2: float
    first: OpAmp = IDEAL
    second: OpAmp = IDEAL
    source: float = 0.0
    rc: float = math.inf

    @property
    def gain(self):
        return self.r3 / (self.r1 + self.source)

    @property
    def f0(self):
        return 1 / (2 * math.pi * math.sqrt(self.r2 * self.r3 * self.c1 * self.c2))

    @property
    def q(self):
        return self.rq * math.sqrt(self.c1 / (self.r2 * self.r3 * self.c2))

    def with_gain(self, gain):
        """The same f0 and Q at another passband gain, by R1 alone."""
        return replace(self, r1=self.r3 / gain - self.source)

    def solve(self, frequency):
        """Node voltages (s1, v1, s2, v2) for each unit source (vin, e1, e2, i at s1, i at s2, correction), differential.

        The third resistor comes from the crossed output, so it carries -v2. The correction is
        the offset loop's voltage, which drives s1 through Rc (none where rc is infinite)."""
        frequency = numpy.atleast_1d(numpy.asarray(frequency, dtype=float))
        s = 2j * math.pi * frequency
        count = len(frequency)
        y1, yq, y2, y3, yc = (1 / (self.r1 + self.source), 1 / self.rq, 1 / self.r2, 1 / self.r3, 1 / self.rc)
        inverse1, inverse2 = self.first.inverse(frequency), self.second.inverse(frequency)

        # Sum currents at each summing node and write each op-amp as v = A (e - s)
        matrix = numpy.zeros((count, 4, 4), dtype=complex)
        matrix[:, 0, 0] = -(y1 + yq + s * self.c1 + y3 + yc)
        matrix[:, 0, 1] = yq + s * self.c1
        matrix[:, 0, 3] = -y3
        matrix[:, 1, 0] = 1
        matrix[:, 1, 1] = inverse1
        matrix[:, 2, 1] = y2
        matrix[:, 2, 2] = -(y2 + s * self.c2)
        matrix[:, 2, 3] = s * self.c2
        matrix[:, 3, 2] = 1
        matrix[:, 3, 3] = inverse2
        sources = numpy.zeros((count, 4, 6), dtype=complex)
        sources[:, 0, 0] = -y1
        sources[:, 1, 1] = 1
        sources[:, 3, 2] = 1
        sources[:, 0, 3] = -1
        sources[:, 2, 4] = -1
        sources[:, 0, 5] = -yc
        return _solve(matrix, sources)

    def response(self, frequency):
        return self.solve(frequency)[:, 3, 0]

    def correction(self, frequency):
        """The output over the offset loop's correction voltage."""
        return self.solve(frequency)[:, 3, 5]

    def band(self, frequency):
        """The first op-amp's output over the input."""
        return self.solve(frequency)[:, 1, 0]

    def output_noise(self, frequency, kelvin):
        """Differential output noise density (V/rtHz) and each source's share of its power."""
        nodes = self.solve(frequency)
        four_kt = 4 * BOLTZMANN * kelvin
        at_s1, at_s2 = nodes[:, 3, 3], nodes[:, 3, 4]

        # Each side's resistor makes 4kTR, so a differential pair makes twice that
        shares = {
            "first op-amp": numpy.abs(nodes[:, 3, 1] * self.first.noise) ** 2,
            "second op-amp": numpy.abs(nodes[:, 3, 2] * self.second.noise) ** 2,
            "R1": 2 * four_kt * self.r1 * numpy.abs(at_s1 / (self.r1 + self.source)) ** 2,
            "RQ": 2 * four_kt * self.rq * numpy.abs(at_s1 / self.rq) ** 2,
            "R3": 2 * four_kt * self.r3 * numpy.abs(at_s1 / self.r3) ** 2,
            "R2": 2 * four_kt * self.r2 * numpy.abs(at_s2 / self.r2) ** 2,
        }
        return numpy.sqrt(sum(shares.values())), shares

    def amplifiers(self, frequency):
        """Each op-amp's output and its input error (differential) over the stage input, and from its input to the stage output."""
        nodes = self.solve(frequency)
        return [
            {"output": nodes[:, 1, 0], "error": nodes[:, 1, 0] * self.first.inverse(frequency), "to_output": nodes[:, 3, 1],
             "inverse": self.first.inverse(frequency)},
            {"output": nodes[:, 3, 0], "error": nodes[:, 3, 0] * self.second.inverse(frequency), "to_output": nodes[:, 3, 2],
             "inverse": self.second.inverse(frequency)},
        ]


@dataclass(frozen=True)
class Amplifier:
    """The PGA at one tap: input and feedback parts of its tap string, and the lead capacitor across the feedback part."""

    r_in: float
    r_feedback: float
    amplifier: OpAmp = IDEAL
    lead: float = 0.0

    @property
    def gain(self):
        return self.r_feedback / self.r_in

    def solve(self, frequency):
        """Node voltages (s, v) for each unit source (vin, e, i at s), differential."""
        frequency = numpy.atleast_1d(numpy.asarray(frequency, dtype=float))
        s = 2j * math.pi * frequency
        count = len(frequency)
        y_in, y_feedback = 1 / self.r_in, 1 / self.r_feedback + s * self.lead
        matrix = numpy.zeros((count, 2, 2), dtype=complex)
        matrix[:, 0, 0] = -(y_in + y_feedback)
        matrix[:, 0, 1] = y_feedback
        matrix[:, 1, 0] = 1
        matrix[:, 1, 1] = self.amplifier.inverse(frequency)
        sources = numpy.zeros((count, 2, 3), dtype=complex)
        sources[:, 0, 0] = -y_in
        sources[:, 1, 1] = 1
        sources[:, 0, 2] = -1
        return _solve(matrix, sources)

    def response(self, frequency):
        return self.solve(frequency)[:, 1, 0]

    def step_error_db(self, frequency=1e6):
        """The gain at frequency against the tap string's ratio, in dB."""
        return 20 * math.log10(abs(self.response(frequency)[0]) / self.gain)

    def output_noise(self, frequency, kelvin):
        nodes = self.solve(frequency)
        four_kt = 4 * BOLTZMANN * kelvin
        at_s = nodes[:, 1, 2]
        shares = {
            "op-amp": numpy.abs(nodes[:, 1, 1] * self.amplifier.noise) ** 2,
            "input resistor": 2 * four_kt * self.r_in * numpy.abs(at_s / self.r_in) ** 2,
            "feedback resistor": 2 * four_kt * self.r_feedback * numpy.abs(at_s / self.r_feedback) ** 2,
        }
        return numpy.sqrt(sum(shares.values())), shares

    def amplifiers(self, frequency):
        nodes = self.solve(frequency)
        inverse = self.amplifier.inverse(frequency)
        return [{"output": nodes[:, 1, 0], "error": nodes[:, 1, 0] * inverse, "to_output": nodes[:, 1, 1], "inverse": inverse}]


@dataclass(frozen=True)
class OffsetLoop:
    """The offset loop's integrator: its input resistor and capacitor on each side, and its op-amp.

    It senses the chain's output and drives BQ1's first summing nodes through BQ1's Rc."""

    resistance: float
    capacitance: float
    amplifier: OpAmp = IDEAL

    def response(self, frequency):
        """Correction over the chain's output, -(Zc/R) A / (A + 1 + Zc/R) for an inverting integrator."""
        s = 2j * math.pi * numpy.atleast_1d(numpy.asarray(frequency, dtype=float))
        ratio = 1 / (s * self.resistance * self.capacitance)
        return -ratio / (1 + (1 + ratio) * self.amplifier.inverse(frequency))

    def correction_noise(self, frequency, kelvin):
        """Each source's share of the correction's noise power (V^2/Hz, differential): the input resistors and the op-amp."""
        s = 2j * math.pi * numpy.atleast_1d(numpy.asarray(frequency, dtype=float))
        ratio = 1 / (s * self.resistance * self.capacitance)
        four_kt = 4 * BOLTZMANN * kelvin
        return {
            "input resistors": 2 * four_kt * self.resistance * numpy.abs(ratio) ** 2,
            "op-amp": numpy.abs((1 + ratio) * self.amplifier.noise) ** 2,
        }


@dataclass(frozen=True)
class Chain:
    """BQ1, the PGA at one gain and BQ2, each driven by the one before it.

    intercepts holds each op-amp's third-order intercept (V, differential at its own input),
    stage by stage, as fitted by fit_intercepts, and output_intercepts the intercept of the
    distortion that it makes at its output, where one is fitted."""

    first: Biquad
    middle: Amplifier
    last: Biquad
    kelvin: float = 300.0
    intercepts: tuple = ()
    output_intercepts: tuple = ()
    loop: OffsetLoop = None

    @property
    def stages(self):
        return (self.first, self.middle, self.last)

    def open_response(self, frequency):
        result = 1
        for stage in self.stages:
            result = result * stage.response(frequency)
        return result

    def correction_path(self, frequency):
        """The output over the offset loop's correction voltage at BQ1."""
        return self.first.correction(frequency) * self.middle.response(frequency) * self.last.response(frequency)

    def loop_gain(self, frequency):
        """The offset loop's gain, zero without a loop.

        The stages here keep their own signs, where the chain crosses BQ2's input and the
        integrator's outputs so that the loop is negative feedback. The sign of the correction
        path at DC stands in for that wiring."""
        if self.loop is None:
            return numpy.zeros(len(numpy.atleast_1d(frequency)), dtype=complex)
        wiring = -math.copysign(1.0, self.correction_path(numpy.array([1.0]))[0].real)
        return wiring * self.correction_path(frequency) * self.loop.response(frequency)

    def response(self, frequency):
        return self.open_response(frequency) / (1 + self.loop_gain(frequency))

    def ahead(self, frequency):
        """The response from the chain's input to each stage's input."""
        result, responses = numpy.ones(len(numpy.atleast_1d(frequency)), dtype=complex), []
        for stage in self.stages:
            responses.append(result)
            result = result * stage.response(frequency)
        return responses

    def input_noise(self, frequency):
        """Input-referred density (V/rtHz) and each stage's share of its power."""
        frequency = numpy.atleast_1d(numpy.asarray(frequency, dtype=float))
        shares = {}
        for name, stage, before in zip(("BQ1", "PGA", "BQ2"), self.stages, self.ahead(frequency)):
            _, parts = stage.output_noise(frequency, self.kelvin)
            for part, power in parts.items():
                shares[f"{name} {part}"] = power / numpy.abs(before * stage.response(frequency)) ** 2

        # The loop carries its noise and the signal alike, so the correction's noise is referred by the open paths
        if self.loop is not None:
            referred = numpy.abs(self.correction_path(frequency) / self.open_response(frequency)) ** 2
            parts = self.loop.correction_noise(frequency, self.kelvin)
            parts["Rc"] = numpy.full(len(frequency), 2 * 4 * BOLTZMANN * self.kelvin * self.first.rc)
            for part, power in parts.items():
                shares[f"loop {part}"] = power * referred
        return numpy.sqrt(sum(shares.values())), shares

    def highpass(self, reference=1e6, low=10.0, points=2000):
        """The offset loop's high-pass corner, 3 dB below the gain at reference."""
        frequency = numpy.geomspace(low, reference, points)
        level = 20 * numpy.log10(numpy.abs(self.response(frequency)) / abs(self.response(reference)[0]))
        above = numpy.nonzero(level > -3.0103)[0]
        if not len(above) or above[0] == 0:
            raise ModelError(f"the model's response does not cross -3 dB between {low:g} Hz and {reference:g} Hz")
        index = above[0]
        position = (-3.0103 - level[index - 1]) / (level[index] - level[index - 1])
        return float(numpy.exp(numpy.log(frequency[index - 1]) + position * numpy.log(frequency[index] / frequency[index - 1])))

    def f3db(self, reference=1e6, low=1e6, high=40e6, points=4000):
        frequency = numpy.geomspace(low, high, points)
        level = numpy.abs(self.response(frequency)) / abs(self.response(reference)[0])
        below = numpy.nonzero(level < 10 ** (-3 / 20))[0]
        if not len(below) or below[0] == 0:
            raise ModelError("the model's response does not cross -3 dB between 1 and 40 MHz")
        index = below[0]
        # Interpolate the crossing in dB over log frequency
        db = 20 * numpy.log10(level[index - 1:index + 1])
        position = (-3 - db[0]) / (db[1] - db[0])
        return float(numpy.exp(numpy.log(frequency[index - 1]) + position * numpy.log(frequency[index] / frequency[index - 1])))

    def products(self, first, second, amplitude):
        """IM3 at 2 f1 - f2 referred to the chain's input (V) from each stage, for tones of amplitude at the input.

        Each op-amp makes e1^2 e2 / V^2 at its own input from the error voltages of the two
        tones there, as its intercept V was fitted, and o1^2 o2 / Vo^2 at its output from its
        output tones, which its loop refers to its input through 1/A; the stage carries both to
        its output, and the stages ahead carry the tones in after their own rejection."""
        if len(self.intercepts) != 3:
            raise ModelError("the chain has no fitted intercepts")
        outputs = self.output_intercepts or tuple((math.inf,) * len(stage) for stage in self.intercepts)
        product = 2 * first - second
        if product <= 0:
            raise ModelError(f"2 f1 - f2 is {product:g} Hz for tones at {first:g} and {second:g} Hz")
        frequency = numpy.array([first, second, product])
        ahead = self.ahead(frequency)
        chain = self.response(frequency)[2]
        result = []
        for stage, before, intercepts, output_intercepts in zip(self.stages, ahead, self.intercepts, outputs):
            output = 0.0
            for amplifier, intercept, output_intercept in zip(stage.amplifiers(frequency), intercepts, output_intercepts):
                input_term, output_term = distortion_terms(amplifier, before[:2] * amplitude)
                output += input_term / intercept ** 2 + output_term / output_intercept ** 2
            output *= abs(chain / (before[2] * stage.response(frequency)[2]))
            result.append(output / abs(chain))
        return result

    def im3_dbc(self, first, second, amplitude):
        """IM3 below a tone of the same amplitude at 2 f1 - f2, the stages' products summed in amplitude."""
        total = sum(self.products(first, second, amplitude))
        if not total > 0:
            raise ModelError("the model's IM3 is zero")
        return 20 * math.log10(amplitude / total)

    def stage_intercepts(self, first, second, amplitude):
        """Each stage's IIP3 at its own input, and as the chain's input sees it once the stages ahead have filtered the tones."""
        frequency = numpy.array([first, second, 2 * first - second])
        own, referred = [], []
        for product, before in zip(self.products(first, second, amplitude), self.ahead(frequency)):
            # IM3 = A^3 / IIP3^2 at the chain's input
            referred.append(math.sqrt(amplitude ** 3 / product))
            tones = numpy.abs(before[:2]) * amplitude
            own.append(math.sqrt(tones[0] ** 2 * tones[1] / (product * abs(before[2]))))
        return own, referred


def distortion_terms(amplifier, tones):
    """An op-amp's IM3 product at the stage output per 1/V^2 of its input and of its output intercept.

    tones are the two tones' amplitudes at the stage input; the output term is referred to the
    op-amp's input through 1/A at the product's frequency."""
    errors = numpy.abs(amplifier["error"][:2] * tones)
    outputs = numpy.abs(amplifier["output"][:2] * tones)
    carried = abs(amplifier["to_output"][2])
    return errors[0] ** 2 * errors[1] * carried, outputs[0] ** 2 * outputs[1] * abs(amplifier["inverse"][2]) * carried


def fit_intercepts(stage, frequency_pairs, amplitudes, measured):
    """The op-amps' shared input and output intercepts (V) that give a stage's measured IM3 products (V at its output).

    amplitudes are the two tones' amplitudes at the stage's input for each pair, or one number
    for every tone. The op-amps of one stage share each intercept, so the fit weights them by
    their own error and output voltages. One tone pair fits the input intercept alone. Two
    pairs fit both, and where the two products need a negative share of either mechanism, the
    other one is fitted to both pairs by least squares in dB. Returns (input intercepts, output
    intercepts)."""
    if isinstance(frequency_pairs[0], (int, float)):
        frequency_pairs, measured = (frequency_pairs,), (measured,)
        if not isinstance(amplitudes, (int, float)):
            amplitudes = (amplitudes,)
    if len(frequency_pairs) != len(measured) or len(measured) not in (1, 2):
        raise ModelError("give one or two tone pairs, each with its measured product")
    if isinstance(amplitudes, (int, float)):
        amplitudes = [(amplitudes, amplitudes)] * len(frequency_pairs)
    tones = numpy.array(amplitudes, dtype=float)
    if tones.shape != (len(frequency_pairs), 2):
        raise ModelError(f"give two tone amplitudes for each of the {len(frequency_pairs)} tone pairs")
    rows = []
    for (first, second), pair, value in zip(frequency_pairs, tones, measured):
        frequency = numpy.array([first, second, 2 * first - second])
        terms = numpy.zeros(2)
        for amplifier in stage.amplifiers(frequency):
            terms += distortion_terms(amplifier, pair)
        rows.append((terms, _positive(value, "measured IM3 product")))
    count = len(stage.amplifiers(numpy.array([1e6])))
    if not all(terms[0] > 0 and terms[1] > 0 for terms, _ in rows):
        raise ModelError("the stage's op-amps carry no error or output voltage, so no intercept can be fitted")

    # Fit the input intercept alone from one pair
    if len(rows) == 1:
        terms, value = rows[0]
        return (math.sqrt(terms[0] / value),) * count, (math.inf,) * count

    # Solve both mechanisms from two pairs, or the better single one
    matrix = numpy.array([terms for terms, _ in rows])
    values = numpy.array([value for _, value in rows])
    try:
        weights = numpy.linalg.solve(matrix, values)
    except numpy.linalg.LinAlgError:
        weights = numpy.array([-1.0, -1.0])
    if numpy.all(weights > 0):
        return (1 / math.sqrt(weights[0]),) * count, (1 / math.sqrt(weights[1]),) * count
    singles = []
    for column in (0, 1):
        ratios = numpy.log(values / matrix[:, column])
        weight = math.exp(float(numpy.mean(ratios)))
        spread = float(numpy.sum((ratios - numpy.log(weight)) ** 2))
        singles.append((spread, column, weight))
    _, column, weight = min(singles)
    intercept = 1 / math.sqrt(weight)
    if column == 0:
        return (intercept,) * count, (math.inf,) * count
    return (math.inf,) * count, (intercept,) * count


def sfdr_db(chain, first, second, amplitude, bandwidth=5e6, at=1e6):
    """Spurious-free dynamic range (dB) from the cascaded IIP3 and the input noise density at 1 MHz over the band."""
    products = sum(chain.products(first, second, amplitude))
    intercept = math.sqrt(amplitude ** 3 / products)
    density = chain.input_noise(at)[0][0]
    return 2 / 3 * 10 * math.log10(intercept ** 2 / (density ** 2 * bandwidth))


def split_search(chain, gains, first, second, amplitude):
    """SFDR, input noise and IM3 for each BQ1 gain G1, with BQ2's gain 1/G1, and the best G1."""
    results = []
    for gain in gains:
        trial = replace(chain, first=chain.first.with_gain(gain), last=chain.last.with_gain(1 / gain))
        results.append({
            "g1": gain,
            "sfdr_db": sfdr_db(trial, first, second, amplitude),
            "noise": float(trial.input_noise(1e6)[0][0]),
            "im3_dbc": trial.im3_dbc(first, second, amplitude),
        })
    best = max(results, key=lambda item: item["sfdr_db"])
    return best, results
