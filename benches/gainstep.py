"""Offset loop gain-step bench"""

import os

import numpy

from pewbb import ngspice, raw, testbench

FIRST, SECOND = 3, 4
INPUT_OFFSET = 0.010
STEP_AT = 1e-6
# The PGA's own switching transient, which the filter spreads over well under a microsecond, is reported apart
GLITCH = 1e-6
STOP, STEP = 21e-6, 20e-9


def main():
    folder = os.environ["SIGNOFF_DIR"]
    print(f"gainstep at {ngspice.corner()['corner']}: loop settled at {testbench.GAINS_DB[FIRST]} dB with {INPUT_OFFSET * 1e3:g} mV "
          f"at the input, gain steps to {testbench.GAINS_DB[SECOND]} dB at {STEP_AT * 1e6:g} us", flush=True)

    # Start from the settled loop, which the operating point gives
    before = testbench.static_levels(FIRST, testbench.TT_CODE, testbench.TT_CODE)
    after = testbench.static_levels(SECOND, testbench.TT_CODE, testbench.TT_CODE)
    pins = testbench.switched_pins(before, after, STEP_AT)
    start = testbench.nodesets(folder, gain=FIRST)
    body = testbench.tran_body(pins, f"vsig sig 0 dc {INPUT_OFFSET:g}", "gainstep", STOP, STEP, ("outp", "outn"), includes=(start,))
    plot = raw.read(testbench.simulate(body, folder, "gainstep", minutes=10, again=10)).plot("tran")
    time = plot.vector("time").real
    output = 1e3 * (plot.vector("v(outp)") - plot.vector("v(outn)")).real

    # Measure from the settled level before the step
    level = float(numpy.mean(output[(time > 0.5 * STEP_AT) & (time < STEP_AT)]))
    glitch = numpy.abs(output[(time >= STEP_AT) & (time < STEP_AT + GLITCH)] - level)
    shift = numpy.abs(output[time >= STEP_AT + GLITCH] - level)
    print(f"output {level:.3f} mV before the step, {glitch.max():.2f} mV at most in the first {GLITCH * 1e6:g} us, "
          f"{shift.max():.3f} mV at most after it, {output[-1] - level:+.3f} mV at the end", flush=True)
    ngspice.printed("glitch_mv", glitch.max())
    ngspice.printed("gain_step_mv", shift.max())


if __name__ == "__main__":
    ngspice.bench("gainstep", main)
