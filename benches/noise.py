"""Chain noise bench"""

import math

import numpy

from pewbb import ngspice, raw, testbench, trim

HIGHEST_GAIN = 4


def density_at(path, frequency=1e6):
    plot = raw.read(path).plot("noise")
    axis = plot.vector("frequency").real
    density = numpy.abs(plot.vector("inoise_spectrum"))
    if not axis[0] <= frequency <= axis[-1]:
        raise ValueError(f"the noise run does not reach {frequency:g} Hz")
    return math.exp(numpy.interp(math.log(frequency), numpy.log(axis), numpy.log(density)))


def main():
    folder, starts, codes = trim.for_bench("noise")

    # Refer the output noise at 24 dB to the input, with the offset loop closed and with its integrator taken out
    start = (testbench.nodesets(folder, gain=HIGHEST_GAIN),)
    density = {}
    for state, text in (("closed", None), ("taken out", testbench.without_loop())):
        name = f"noise_gain{HIGHEST_GAIN}_loop_{state.replace(' ', '_')}"
        body = testbench.noise_body(HIGHEST_GAIN, codes["trim1"], codes["trim2"], name, includes=start, chain_text=text)
        density[state] = density_at(testbench.simulate(body, folder, name))
        print(f"loop {state}: {density[state] * 1e9:.3f} nV/rtHz at 1 MHz", flush=True)
    ngspice.printed("in_nv", density["closed"] * 1e9)

    # Take the loop's share in quadrature, negative where the loop lowers the noise
    difference = density["closed"] ** 2 - density["taken out"] ** 2
    ngspice.printed("loop_noise_nv", math.copysign(math.sqrt(abs(difference)), difference) * 1e9)


if __name__ == "__main__":
    ngspice.bench("noise", main, trim.TrimError)
