"""Capacitor trim search"""

import math

LOWEST = 0
HIGHEST = 31
OFFSETS = 4


class TrimError(Exception):
    pass


class _Cached:
    def __init__(self, measure, label):
        self.measure = measure
        self.label = label
        self.values = {}
        self.calls = 0

    def __call__(self, *codes):
        if codes not in self.values:
            value = self.measure(*codes)
            self.calls += 1
            try:
                value = float(value)
            except (TypeError, ValueError):
                raise TrimError(f"{self.label}{codes} returned {value!r}") from None
            if not math.isfinite(value):
                raise TrimError(f"{self.label}{codes} returned {value}")
            self.values[codes] = value
        return self.values[codes]


def _bisect(value, target, low, high, label):
    if not (isinstance(low, int) and isinstance(high, int) and low < high):
        raise TrimError(f"bad code range {low} to {high}")

    # Check the curve falls across the range
    top, bottom = value(low), value(high)
    if not top > bottom:
        raise TrimError(f"{label} does not fall from code {low} ({top:.4g}) to "
                        f"code {high} ({bottom:.4g}), so the circuit is not trimming")
    if target >= top:
        return low, top
    if target <= bottom:
        return high, bottom

    # Bisect on the falling curve
    while high - low > 1:
        middle = (low + high) // 2
        level = value(middle)
        if not value(high) <= level <= value(low):
            raise TrimError(f"{label} is not monotonic: code {middle} gives {level:.4g}, "
                            f"outside codes {low} and {high} "
                            f"({value(low):.4g}, {value(high):.4g})")
        if level > target:
            low = middle
        else:
            high = middle

    # Pick the nearer end of the final bracket
    if abs(value(low) - target) <= abs(value(high) - target):
        return low, value(low)
    return high, value(high)


def search(measure, target, low=LOWEST, high=HIGHEST):
    """(code, value) with measure(code) nearest target on a falling curve."""
    value = _Cached(measure, "measure")
    return _bisect(value, target, low, high, "measured frequency")


def chain(measure_bq1, measure_bq2, measure_chain, target=5e6):
    """Trim each biquad to target, then shift both codes to put the chain corner on target."""
    bq1 = _Cached(measure_bq1, "measure_bq1")
    bq2 = _Cached(measure_bq2, "measure_bq2")
    whole = _Cached(measure_chain, "measure_chain")

    # Trim each biquad on its own
    code1, _ = _bisect(bq1, target, LOWEST, HIGHEST, "BQ1 f0")
    code2, _ = _bisect(bq2, target, LOWEST, HIGHEST, "BQ2 f0")

    # Shift both codes together
    lowest = max(-OFFSETS, LOWEST - code1, LOWEST - code2)
    highest = min(OFFSETS, HIGHEST - code1, HIGHEST - code2)
    shifted = _Cached(lambda offset: whole(code1 + offset, code2 + offset), "chain")
    if lowest < highest:
        offset, corner = _bisect(shifted, target, lowest, highest, "chain -3 dB corner")
    else:
        offset, corner = 0, shifted(0)

    return {
        "trim1": code1 + offset,
        "trim2": code2 + offset,
        "offset": offset,
        "f0_bq1": bq1(code1 + offset),
        "f0_bq2": bq2(code2 + offset),
        "f3db": corner,
    }


def find(folder, target=5e6, starts=()):
    """Trim codes of the chain at the corner that signoff set, from chain AC runs at 0 dB."""
    from . import corner, raw, testbench

    runs = {}
    starts = starts or (testbench.nodesets(folder),)

    def run(code1, code2):
        if (code1, code2) not in runs:
            name = f"trim_{code1}_{code2}"
            path = testbench.simulate(testbench.ac_body(0, code1, code2, name, includes=starts), folder, name)
            runs[code1, code2] = testbench.responses(raw.read(path))
        return runs[code1, code2]

    def nearest(code, block):
        # Each biquad's f0 follows its own code alone, so any earlier run with that code serves
        for (code1, code2), result in runs.items():
            if (code1 if block == "bq1" else code2) == code:
                return result
        return run(code, code)

    def f0(block):
        def measure(code):
            result = nearest(code, block)
            return corner.phase_cross(result["frequency"], result[block], -90)
        return measure

    def corner_of(code1, code2):
        result = run(code1, code2)
        return corner.f3db(result["frequency"], result["chain"])

    found = chain(f0("bq1"), f0("bq2"), corner_of, target)
    print(f"trim search: {len(runs)} chain AC runs, codes {found['trim1']} and {found['trim2']}", flush=True)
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
    return folder, starts, codes
