"""Chain AC bench"""

import math

from pewbb import corner, ngspice, raw, testbench, trim


def main():
    folder, starts, codes = trim.for_bench("ac")
    ngspice.printed("f0_bq1_mhz", codes["f0_bq1"] / 1e6)
    ngspice.printed("f0_bq2_mhz", codes["f0_bq2"] / 1e6)

    # Run every gain with the codes found at 0 dB
    for gain, nominal in enumerate(testbench.GAINS_DB):
        name = f"ac_gain{gain}"
        start = starts if gain == 0 else (testbench.nodesets(folder, gain=gain),)
        path = testbench.simulate(testbench.ac_body(gain, codes["trim1"], codes["trim2"], name, includes=start), folder, name)
        result = testbench.responses(raw.read(path))
        frequency, response = result["frequency"], result["chain"]
        peak = corner.passband_peak(frequency, response)
        print(f"gain {nominal} dB: passband {20 * math.log10(abs(response[0])):.2f} dB, peak {peak:.2f} dB above 1 MHz", flush=True)

        # Fit each biquad's own response
        for block in ("bq1", "bq2"):
            f0, q = corner.second_order(frequency, result[block])
            print(f"gain {nominal} dB: {block.upper()} fitted f0 {f0 / 1e6:.4f} MHz, Q {q:.4f}", flush=True)
            ngspice.printed(f"q_{block}", q)

        ngspice.printed("f3db_mhz", corner.f3db(frequency, response) / 1e6)
        ngspice.printed("passband_peak_db", peak)
        ngspice.printed("atten20_db", corner.attenuation(frequency, response))


if __name__ == "__main__":
    ngspice.bench("ac", main, trim.TrimError)
