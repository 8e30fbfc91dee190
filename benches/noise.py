"""Chain noise bench"""

import math

import numpy

from pewbb import ngspice, raw, testbench, trim

HIGHEST_GAIN = 4


def main():
    folder, starts, codes = trim.for_bench("noise")

    # Refer the output noise at 24 dB to the input
    name = "noise_gain4"
    start = (testbench.nodesets(folder, gain=HIGHEST_GAIN),)
    path = testbench.simulate(testbench.noise_body(HIGHEST_GAIN, codes["trim1"], codes["trim2"], name, includes=start), folder, name)
    plot = raw.read(path).plot("noise")
    frequency = plot.vector("frequency").real
    density = numpy.abs(plot.vector("inoise_spectrum"))
    if not frequency[0] <= 1e6 <= frequency[-1]:
        raise ValueError("the noise run does not reach 1 MHz")
    at_1mhz = math.exp(numpy.interp(math.log(1e6), numpy.log(frequency), numpy.log(density)))
    ngspice.printed("in_nv", at_1mhz * 1e9)


if __name__ == "__main__":
    ngspice.bench("noise", main, trim.TrimError)
