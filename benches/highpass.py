"""Chain high-pass corner bench"""

import os

from pewbb import corner, ngspice, raw, testbench

GAINS = (0, 4)
START, STOP, POINTS = 100, 2e6, 20
REFERENCE = 1e6


def main():
    folder = os.environ["SIGNOFF_DIR"]
    print(f"highpass at {ngspice.corner()['corner']}: AC from {START:g} Hz with the loop closed at 0 and 24 dB", flush=True)

    # Start each gain from its own operating point; the trim codes move nothing below 1 MHz
    for gain in GAINS:
        nominal = testbench.GAINS_DB[gain]
        name = f"highpass_gain{gain}"
        start = (testbench.nodesets(folder, gain=gain),)
        body = testbench.ac_body(gain, testbench.TT_CODE, testbench.TT_CODE, name, POINTS, START, STOP, includes=start)
        result = testbench.responses(raw.read(testbench.simulate(body, folder, name)))
        edge = corner.f3db_below(result["frequency"], result["chain"], REFERENCE)
        peak = corner.low_peak(result["frequency"], result["chain"], REFERENCE)
        print(f"{nominal} dB: high-pass corner {edge / 1e3:.2f} kHz, {peak:.3f} dB above the 1 MHz gain below it", flush=True)
        ngspice.printed(f"hp_{nominal}db_khz", edge / 1e3)
        ngspice.printed("low_peak_db", peak)


if __name__ == "__main__":
    ngspice.bench("highpass", main)
