"""Chain output offset bench"""

import os

from pewbb import ngspice, raw, testbench

GAINS = (0, 4)
HIGHEST_GAIN = 4
# The LNA's offset and four sigma of the chain's own, referred to the input
INPUT_OFFSET = 0.016


def operating_point(folder, name, pins, source, start):
    body = testbench.chain(pins, source=source, includes=(start,)) + f"""
.control
set num_threads=1
{testbench.FROM_NODESETS}
op
write {name}.raw v(outp) v(outn) v(xdut.dcp) v(xdut.dcn) v(xdut.vcm1)
.endc
"""
    plot = raw.read(testbench.simulate(body, folder, name)).plot("operating")
    return {node: plot.vector(f"v({node})")[0].real for node in ("outp", "outn", "xdut.dcp", "xdut.dcn", "xdut.vcm1")}


def main():
    folder = os.environ["SIGNOFF_DIR"]
    point = ngspice.corner()
    print(f"offset at {point['corner']}: operating points at 0 and 24 dB, loop open with the input at its common mode, "
          f"loop closed with {INPUT_OFFSET * 1e3:g} mV at the input", flush=True)

    # Start both gains from the operating point at 24 dB, since the trim codes and the tap move little at DC
    start = testbench.nodesets(folder, gain=HIGHEST_GAIN)
    for gain in GAINS:
        nominal = testbench.GAINS_DB[gain]

        # Read the chain's own offset with the loop open
        pins = testbench.static_pins(gain, testbench.TT_CODE, testbench.TT_CODE, loop=0)
        levels = operating_point(folder, f"offset_open_gain{gain}", pins, "vsig sig 0 dc 0", start)
        own = 1e3 * (levels["outp"] - levels["outn"])
        print(f"{nominal} dB, loop open: output offset {own:.2f} mV", flush=True)
        ngspice.printed(f"open_offset_{nominal}db_mv", own)
        if gain == HIGHEST_GAIN:
            ngspice.printed("out_cm_mv", 1e3 * ((levels["outp"] + levels["outn"]) / 2 - point["vdd"] / 2))

        # Close the loop against the input offset
        pins = testbench.static_pins(gain, testbench.TT_CODE, testbench.TT_CODE)
        levels = operating_point(folder, f"offset_closed_gain{gain}", pins, f"vsig sig 0 dc {INPUT_OFFSET:g}", start)
        residual = 1e3 * (levels["outp"] - levels["outn"])
        correction = [levels[node] - levels["xdut.vcm1"] for node in ("xdut.dcp", "xdut.dcn")]
        print(f"{nominal} dB, loop closed: residual {residual:.3f} mV, correction {correction[0]:+.3f} V and "
              f"{correction[1]:+.3f} V about vcm1", flush=True)
        ngspice.printed(f"residual_{nominal}db_mv", residual)
        ngspice.printed("residual_mv", abs(residual))
        ngspice.printed("correction_v", max(abs(value) for value in correction))


if __name__ == "__main__":
    ngspice.bench("offset", main)
