"""Capacitor trim search"""

import math
import os
import re

from . import units

LOWEST = 0
HIGHEST = 31
START = 13
# BQ2 moves at most two codes from its own f0 to aim the chain's corner: the Qs are set on the
# extraction, so a larger move would only hide a wrong Q
OFFSETS = 2
HIGHEST_GAIN = 4

# Each bb_capdac is a fixed 30 units plus code units. The search takes 1/(30 + code) as its
# first guess and corrects it by interpolating between the codes it measures, because wiring and
# op-amp capacitance that the code does not switch makes f0 fall less steeply
FIXED_UNITS = 30


class TrimError(Exception):
    pass


def _spice_number(word):
    return units.spice_number(word, TrimError)


def fixed_units(text):
    """bb_capdac's fixed capacitor in units of its smallest bit, from a netlist, or None where it holds no bb_capdac."""
    match = re.search(r"(?ims)^\.subckt\s+bb_capdac\s+(\S+)\s+(\S+)\s.*?^\.ends", text)
    if not match:
        return None
    ends = {match[1].lower(), match[2].lower()}

    # Sum each capacitor's area, the fixed one from pin to pin and the bits through their switches
    fixed, bits = 0.0, []
    for line in match[0].replace("\n+", " ").split("\n"):
        words = line.split()
        if len(words) < 4 or words[0][0] not in "xX" or "cap_cmim" not in (word.lower() for word in words):
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        area = _spice_number(values.get("w", "0")) * _spice_number(values.get("l", "0")) * _spice_number(values.get("m", "1"))
        if {words[1].lower(), words[2].lower()} == ends:
            fixed += area
        else:
            bits.append(area)
    if not fixed > 0 or not bits or not min(bits) > 0:
        raise TrimError("bb_capdac holds no fixed cap_cmim from pin to pin beside its bits")
    return fixed / min(bits)


def units_of_netlist():
    """fixed_units of the netlist that signoff gave, or FIXED_UNITS where it holds no bb_capdac."""
    text = open(os.environ["SIGNOFF_NETLIST"]).read()
    units = fixed_units(text)
    if units is None:
        print(f"the netlist holds no bb_capdac, so the trim search predicts from {FIXED_UNITS} fixed units", flush=True)
        return FIXED_UNITS
    print(f"bb_capdac: fixed part of {units:.4g} units", flush=True)
    return units


def _number(value, label):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{label} returned {value!r}") from None
    if not math.isfinite(number):
        raise TrimError(f"{label} returned {number}")
    return number


def _code(value, label):
    if isinstance(value, bool) or not isinstance(value, int):
        raise TrimError(f"{label} {value!r} is not a whole code")
    return value


class Search:
    """The code nearest a target on a falling curve, predicted from 1/(units + code) and proven by its neighbour.

    The nearest code is proven once two adjacent codes bracket the target, or once the
    target lies beyond an end of the range. At least two codes are always measured, so a
    circuit whose trim does nothing is caught."""

    def __init__(self, target, start=START, low=LOWEST, high=HIGHEST, units=FIXED_UNITS, label="measured frequency"):
        self.target = _number(target, "target")
        self.low, self.high = _code(low, "lowest code"), _code(high, "highest code")
        if not low < high:
            raise TrimError(f"bad code range {low} to {high}")
        self.start = _code(start, "start code")
        if not low <= start <= high:
            raise TrimError(f"start code {start} is outside {low} to {high}")
        self.units = _number(units, "fixed units")
        if not self.target > 0 or self.units + low <= 0:
            raise TrimError(f"target {target} and {units} fixed units do not give a positive curve")
        self.label = label
        self.values = {}

    def add(self, code, value):
        """Record one measurement. A code measured twice keeps its first value."""
        code = _code(code, "measured code")
        if not self.low <= code <= self.high:
            raise TrimError(f"code {code} is outside {self.low} to {self.high}")
        if code not in self.values:
            self.values[code] = _number(value, f"{self.label} at code {code}")
            self._check_falling()

    def _check_falling(self):
        codes = sorted(self.values)
        for before, after in zip(codes, codes[1:]):
            if self.values[after] < self.values[before]:
                continue
            if len(codes) == 2:
                raise TrimError(f"{self.label} does not fall from code {before} ({self.values[before]:.4g}) to "
                                f"code {after} ({self.values[after]:.4g}), so the circuit is not trimming")
            raise TrimError(f"{self.label} is not monotonic: code {before} gives {self.values[before]:.4g} "
                            f"and code {after} gives {self.values[after]:.4g}")

    def _bracket(self):
        """Highest code at or above the target, and lowest code below it (None where there is none)."""
        over = [code for code, value in self.values.items() if value >= self.target]
        under = [code for code, value in self.values.items() if value < self.target]
        return max(over, default=None), min(under, default=None)

    def _predicted(self, over, under):
        # Start from the 1/(units + code) curve through one point
        if len(self.values) == 1:
            (code, value), = self.values.items()
            return (self.units + code) * value / self.target - self.units

        # Then interpolate 1/value between the bracket, or extend it from the two codes nearest the target
        if over is not None and under is not None:
            first, second = over, under
        elif under is None:
            first, second = sorted(self.values)[-2:]
        else:
            first, second = sorted(self.values)[:2]
        slope = (1 / self.values[second] - 1 / self.values[first]) / (second - first)
        return first + (1 / self.target - 1 / self.values[first]) / slope

    def next(self):
        """The code to measure next, or None once the nearest code is proven."""
        if not self.values:
            return self.start
        over, under = self._bracket()
        if len(self.values) >= 2 and ((over is not None and under == over + 1)
                                      or (under is None and over == self.high)
                                      or (over is None and under == self.low)):
            return None

        # Aim strictly inside the bracket, which holds no measured code
        first = self.low if over is None else over + 1
        last = self.high if under is None else under - 1
        if first > last:
            # One code measured, at an end of the range, so measure its neighbour to show that the trim acts
            code = self.high - 1 if over == self.high else self.low + 1
        else:
            code = min(max(round(self._predicted(over, under)), first), last)
        if code in self.values:
            raise TrimError(f"{self.label}: the search came back to code {code}")
        return code

    def result(self):
        """(code, value) nearest the target, the lower code on a tie."""
        if self.next() is not None:
            raise TrimError(f"{self.label}: the search is not finished")
        over, under = self._bracket()
        if under is None:
            return over, self.values[over]
        if over is None:
            return under, self.values[under]
        if abs(self.values[over] - self.target) <= abs(self.values[under] - self.target):
            return over, self.values[over]
        return under, self.values[under]


def search(measure, target, low=LOWEST, high=HIGHEST, start=None, units=FIXED_UNITS):
    """(code, value) with measure(code) nearest target on a falling curve."""
    if start is None and isinstance(low, int) and isinstance(high, int):
        start = min(max(START, low), high)
    finder = Search(target, start, low, high, units)
    while (code := finder.next()) is not None:
        finder.add(code, measure(code))
    return finder.result()


class _Runs:
    def __init__(self, measure):
        self.measure = measure
        self.values = {}

    def __call__(self, code1, code2):
        if (code1, code2) not in self.values:
            result = self.measure(code1, code2)
            try:
                values = {key: _number(result[key], f"measure{(code1, code2)}[{key!r}]") for key in ("bq1", "bq2", "chain")}
            except (TypeError, KeyError, IndexError):
                raise TrimError(f"measure{(code1, code2)} returned {result!r}, not bq1, bq2 and chain values") from None
            self.values[code1, code2] = values
        return self.values[code1, code2]


def chain(measure, target=5e6, start=(START, START), aim=None, units=FIXED_UNITS):
    """Trim each biquad's f0 to target, then move BQ2's code alone to put the chain corner on its aim.

    measure(code1, code2) is one chain run, giving BQ1's f0, BQ2's f0 and the chain's -3 dB
    corner under the keys bq1, bq2 and chain. BQ1's f0 follows code1 alone and BQ2's code2
    alone, so each run serves both biquads' searches. aim(code1, code2, corner), if given,
    returns the corner to aim the chain at from the codes that trim each f0, for example to
    centre the corner over the gains; BQ1 keeps its own code."""
    run = _Runs(measure)
    first = Search(target, start[0], units=units, label="BQ1 f0")
    second = Search(target, start[1], units=units, label="BQ2 f0")

    # Search both biquads in the same runs, holding a finished one at its code
    while True:
        code1, code2 = first.next(), second.next()
        if code1 is None and code2 is None:
            break
        code1 = first.result()[0] if code1 is None else code1
        code2 = second.result()[0] if code2 is None else code2
        values = run(code1, code2)
        first.add(code1, values["bq1"])
        second.add(code2, values["bq2"])
    (own1, own_f0), (own2, _) = first.result(), second.result()

    # Aim the chain corner
    goal = target if aim is None else _number(aim(own1, own2, run(own1, own2)["chain"]), "aim")

    # Move BQ2's code alone, whose capacitors set about half the corner's 1/(units + code) slope
    lowest, highest = max(LOWEST, own2 - OFFSETS), min(HIGHEST, own2 + OFFSETS)
    shift = Search(goal, own2, lowest, highest, 2 * units + own1 + own2, "chain -3 dB corner")
    while (code := shift.next()) is not None:
        shift.add(code, run(own1, code)["chain"])
    code2 = shift.result()[0]

    values = run(own1, code2)
    return {
        "trim1": own1,
        "trim2": code2,
        "offset": code2 - own2,
        "own1": own1,
        "own2": own2,
        "aim": goal,
        "f0_bq1": values["bq1"],
        "f0_bq2": values["bq2"],
        "f0_bq1_own": own_f0,
        "f3db": values["chain"],
        "runs": len(run.values),
    }


def centred_aim(target, lowest_gain, highest_gain):
    """The 0 dB corner to aim at so that the corners of 0 and 24 dB sit evenly about target."""
    return 2 * target * lowest_gain / (lowest_gain + highest_gain)


def find(folder, target=5e6, starts=()):
    """Trim codes of the chain at the corner that signoff set, from chain AC runs at 0 dB.

    The PGA's closed-loop pole lowers the corner at 24 dB, so one run at 24 dB with the
    codes that trim each f0 measures that droop, and BQ2's code then centres the corners
    of 0 and 24 dB on target."""
    from . import corner, raw, testbench

    starts = starts or (testbench.nodesets(folder),)

    def run(code1, code2):
        name = f"trim_{code1}_{code2}"
        path = testbench.simulate(testbench.ac_body(0, code1, code2, name, includes=starts), folder, name)
        result = testbench.responses(raw.read(path))
        frequency = result["frequency"]
        values = {
            "bq1": corner.phase_cross(frequency, result["bq1"], -90),
            "bq2": corner.phase_cross(frequency, result["bq2"], -90),
            "chain": corner.f3db(frequency, result["chain"]),
        }
        print(f"trim run at codes {code1} and {code2}: BQ1 f0 {values['bq1'] / 1e6:.4f} MHz, "
              f"BQ2 f0 {values['bq2'] / 1e6:.4f} MHz, corner {values['chain'] / 1e6:.4f} MHz", flush=True)
        return values

    def centred(code1, code2, lowest_gain):
        name = f"trim_gain{HIGHEST_GAIN}_{code1}_{code2}"
        top = (testbench.nodesets(folder, gain=HIGHEST_GAIN, trim1=code1, trim2=code2),)
        path = testbench.simulate(testbench.ac_body(HIGHEST_GAIN, code1, code2, name, includes=top), folder, name)
        result = testbench.responses(raw.read(path))
        highest_gain = corner.f3db(result["frequency"], result["chain"])
        goal = centred_aim(target, lowest_gain, highest_gain)
        print(f"trim run at 24 dB: corner {highest_gain / 1e6:.4f} MHz against {lowest_gain / 1e6:.4f} MHz at 0 dB, "
              f"so the 0 dB corner aims at {goal / 1e6:.4f} MHz", flush=True)
        return goal

    found = chain(run, target, aim=centred, units=units_of_netlist())
    print(f"trim search: {found['runs']} chain AC runs at 0 dB and one at 24 dB, f0 codes {found['own1']} and "
          f"{found['own2']}, BQ2 moved by {found['offset']:+d} to code {found['trim2']}", flush=True)
    return found


def for_bench(name):
    """Folder, starting point and trim codes of a chain bench at the corner that signoff set."""
    import os

    from . import ngspice, testbench

    folder = os.environ["SIGNOFF_DIR"]
    print(f"{name} at {ngspice.corner()['corner']}: trim search at 0 dB", flush=True)
    starts = (testbench.nodesets(folder),)
    codes = find(folder, starts=starts)
    ngspice.printed("trim1_code", codes["trim1"])
    ngspice.printed("trim2_code", codes["trim2"])
    ngspice.printed("trim_runs", codes["runs"])
    return folder, starts, codes
