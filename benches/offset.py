"""Chain output offset bench"""

import os

from pewbb import ngspice, raw, testbench

HIGHEST_GAIN = 4


def main():
    folder = os.environ["SIGNOFF_DIR"]
    point = ngspice.corner()
    print(f"offset at {point['corner']}: operating point at 24 dB, input at its common mode", flush=True)

    # Solve the operating point from the nodesets; the trim codes don't matter at DC
    start = testbench.nodesets(folder, gain=HIGHEST_GAIN)
    pins = testbench.static_pins(HIGHEST_GAIN, testbench.TT_CODE, testbench.TT_CODE)
    name = "offset_gain4"
    body = testbench.chain(pins, source="vsig sig 0 dc 0", includes=(start,)) + f"""
.control
set num_threads=1
{testbench.FROM_NODESETS}
op
write {name}.raw v(outp) v(outn)
.endc
"""
    plot = raw.read(testbench.simulate(body, folder, name)).plot("operating")
    positive, negative = plot.vector("v(outp)")[0].real, plot.vector("v(outn)")[0].real
    ngspice.printed("offset_mv", 1e3 * (positive - negative))
    ngspice.printed("out_cm_mv", 1e3 * ((positive + negative) / 2 - point["vdd"] / 2))


if __name__ == "__main__":
    ngspice.bench("offset", main)
