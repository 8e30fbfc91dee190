"""Whole-chain function bench"""

import math

from pewbb import ngspice, raw, spectrum, testbench, trim

TONE = 1e6
AMPLITUDE = 0.02
CODES = (0, 1, 2, 3, 4)
STEP_SECONDS = 4e-6
SETTLE_SECONDS = 2e-6
SAMPLE = 5e-9


def main():
    folder, starts, codes = trim.for_bench("function")

    # Reset the register, then load each gain code with its own strobe while a 1 MHz tone runs
    pins = testbench.stepped_gain(codes["trim1"], codes["trim2"], CODES, STEP_SECONDS)
    stop = STEP_SECONDS * len(CODES)
    body = testbench.tran_body(pins, testbench.one_tone(TONE, AMPLITUDE), "function", stop, SAMPLE, ("inp", "inn", "outp", "outn"),
                               includes=starts, top="bb_chain")

    # Take the operating point from zero with reset asserted, because direct iteration from the
    # nodesets of the chain without its register stops at the first time step (at the gain pins)
    body = body.replace(testbench.FROM_NODESETS, f"optran {testbench.FROM_ZERO[0]}")
    plot = raw.read(testbench.simulate(body, folder, "function", minutes=25, again=25)).plot("tran")
    time = plot.vector("time").real
    source = (plot.vector("v(inp)") - plot.vector("v(inn)")).real
    output = (plot.vector("v(outp)") - plot.vector("v(outn)")).real

    # Compare each step's 1 MHz gain with its nominal
    for index, code in enumerate(CODES):
        start = index * STEP_SECONDS + SETTLE_SECONDS
        stop = (index + 1) * STEP_SECONDS
        gain = 20 * math.log10(abs(spectrum.tone(time, output, TONE, start, stop)) / abs(spectrum.tone(time, source, TONE, start, stop)))
        nominal = testbench.GAINS_DB[code]
        print(f"code {code}: {gain:.3f} dB against {nominal} dB", flush=True)
        ngspice.printed("gain_err_db", abs(gain - nominal))


if __name__ == "__main__":
    ngspice.bench("function", main, trim.TrimError)
