"""Chain AC bench"""

import math
import os
import sys

from pewbb import corner, ngspice, raw, testbench, trim


def main():
    folder = os.environ["SIGNOFF_DIR"]
    point = ngspice.corner()
    print(f"ac at {point['corner']}: trim search at 0 dB", flush=True)
    starts = (testbench.nodesets(folder),)
    codes = trim.find(folder, starts=starts)
    ngspice.printed("trim1_code", codes["trim1"])
    ngspice.printed("trim2_code", codes["trim2"])
    ngspice.printed("f0_bq1_mhz", codes["f0_bq1"] / 1e6)
    ngspice.printed("f0_bq2_mhz", codes["f0_bq2"] / 1e6)

    # Run every gain with the codes found at 0 dB
    for gain, nominal in enumerate(testbench.GAINS_DB):
        name = f"ac_gain{gain}"
        start = starts if gain == 0 else (testbench.nodesets(folder, gain=gain),)
        path = testbench.simulate(testbench.ac_body(gain, codes["trim1"], codes["trim2"], name, includes=start), folder, name)
        result = testbench.responses(raw.read(path))
        frequency, response = result["frequency"], result["chain"]
        print(f"gain {nominal} dB: passband {20 * math.log10(abs(response[0])):.2f} dB", flush=True)
        ngspice.printed("f3db_mhz", corner.f3db(frequency, response) / 1e6)
        ngspice.printed("atten20_db", corner.attenuation(frequency, response))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, trim.TrimError, ValueError) as error:
        print(f"ac failed: {error}", file=sys.stderr)
        sys.exit(1)
