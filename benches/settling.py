"""Offset loop settling bench"""

import os
import sys

import numpy

from pewbb import ngspice, raw, testbench

# Gain index, settling limit (s) and time step (s); each run lasts 1.5 times its limit
RUNS = ((0, 150e-6, 100e-9), (4, 20e-6, 40e-9))
INPUT_OFFSET = 0.016
RISE = 1e-6
BAND = 2e-3


def settled(time, output, start, band=BAND):
    """Time from start until |output| stays inside band, or None if it leaves the band at the last point."""
    outside = numpy.nonzero((time >= start) & (numpy.abs(output) > band))[0]
    if not len(outside):
        return 0.0
    if outside[-1] == len(time) - 1:
        return None
    return float(time[outside[-1] + 1] - start)


def main(gains):
    folder = os.environ["SIGNOFF_DIR"]
    print(f"settling at {ngspice.corner()['corner']}: dcoc_en rises at {RISE * 1e6:g} us with {INPUT_OFFSET * 1e3:g} mV at the input, "
          f"output to {BAND * 1e3:g} mV", flush=True)
    start = testbench.nodesets(folder, gain=RUNS[-1][0])
    for gain, limit, step in (run for run in RUNS if run[0] in gains):
        nominal = testbench.GAINS_DB[gain]
        name = f"settling_gain{gain}"
        stop = RISE + 1.5 * limit

        # Hold the loop open through the operating point, then close it
        before = testbench.static_levels(gain, testbench.TT_CODE, testbench.TT_CODE, loop=0)
        after = testbench.static_levels(gain, testbench.TT_CODE, testbench.TT_CODE, loop=1)
        pins = testbench.switched_pins(before, after, RISE)
        body = testbench.tran_body(pins, f"vsig sig 0 dc {INPUT_OFFSET:g}", name, stop, step, ("outp", "outn"), includes=(start,))
        plot = raw.read(testbench.simulate(body, folder, name, minutes=15, again=15)).plot("tran")
        time = plot.vector("time").real
        output = (plot.vector("v(outp)") - plot.vector("v(outn)")).real

        initial = 1e3 * output[numpy.searchsorted(time, RISE) - 1]
        seconds = settled(time, output, RISE)
        if seconds is None:
            print(f"{nominal} dB: output {initial:.1f} mV before the loop closes, still {1e3 * output[-1]:.2f} mV "
                  f"after {(stop - RISE) * 1e6:g} us, so the run's length is printed", flush=True)
            seconds = stop - RISE
        else:
            print(f"{nominal} dB: output {initial:.1f} mV before the loop closes, inside {BAND * 1e3:g} mV after "
                  f"{seconds * 1e6:.2f} us, {1e3 * output[-1]:.3f} mV at the end", flush=True)
        ngspice.printed(f"settle_{nominal}db_us", seconds * 1e6)
        ngspice.printed("end_mv", abs(1e3 * output[-1]))


# Each gain's run is its own bench, given as an argument, so that a runaway loop that stops one run leaves the other's figures
if __name__ == "__main__":
    chosen = tuple(int(word) for word in sys.argv[1:]) or tuple(run[0] for run in RUNS)
    ngspice.bench("settling", lambda: main(chosen))
