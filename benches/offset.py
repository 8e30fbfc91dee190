"""Chain output offset bench"""

import os

from pewbb import ngspice, raw, testbench

GAINS = (0, 4)
HIGHEST_GAIN = 4
# The LNA's offset and four sigma of the chain's own, referred to the input
INPUT_OFFSET = 0.016


NODES = ("outp", "outn", "xdut.dcp", "xdut.dcn", "xdut.vcm1", "xdut.xdcoc.sump", "xdut.xdcoc.sumn")
# At a DC solution no current flows in the integrator's input resistors, whose far ends are the chain's outputs
SOLVED_VOLTS = 0.5e-3


class OperatingPointError(Exception):
    pass


def operating_point(folder, name, pins, source, start):
    body = testbench.chain(pins, source=source, includes=(start,)) + f"""
.control
set num_threads=1
{testbench.FROM_NODESETS}
op
write {name}.raw {' '.join(f'v({node})' for node in NODES)}
.endc
"""
    plot = raw.read(testbench.simulate(body, folder, name)).plot("operating")
    return {node: plot.vector(f"v({node})")[0].real for node in NODES}


def check_solved(levels, name):
    """Refuse an operating point that ngspice took from the end of its transient fallback before the loop had settled.

    The integrator's capacitors block DC, so its input resistors carry no current at a DC solution."""
    drops = (levels["outp"] - levels["xdut.xdcoc.sumn"], levels["outn"] - levels["xdut.xdcoc.sump"])
    if max(abs(drop) for drop in drops) > SOLVED_VOLTS:
        raise OperatingPointError(f"{name}: the integrator's input resistors carry {drops[0] * 1e3:+.2f} and {drops[1] * 1e3:+.2f} mV, "
                                  f"so ngspice's operating point is not a DC solution of the closed loop")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    point = ngspice.corner()
    print(f"offset at {point['corner']}: operating points at 0 and 24 dB, loop open with the input at its common mode, "
          f"loop closed with {INPUT_OFFSET * 1e3:g} mV at the input", flush=True)

    # Start each gain from its own operating point, because a far start leaves ngspice's transient
    # fallback to end before the slow loop at 0 dB has settled; the trim codes don't matter at DC
    for gain in GAINS:
        nominal = testbench.GAINS_DB[gain]
        start = testbench.nodesets(folder, gain=gain)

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
        check_solved(levels, f"offset_closed_gain{gain}")
        residual = 1e3 * (levels["outp"] - levels["outn"])
        correction = [levels[node] - levels["xdut.vcm1"] for node in ("xdut.dcp", "xdut.dcn")]
        print(f"{nominal} dB, loop closed: residual {residual:.3f} mV, correction {correction[0]:+.3f} V and "
              f"{correction[1]:+.3f} V about vcm1", flush=True)
        ngspice.printed(f"residual_{nominal}db_mv", residual)
        ngspice.printed("residual_mv", abs(residual))
        ngspice.printed("correction_v", max(abs(value) for value in correction))


if __name__ == "__main__":
    ngspice.bench("offset", main, OperatingPointError)
