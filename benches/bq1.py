"""BQ1 natural frequency bench"""

import os

from pewbb import corner, ngspice, raw, testbench, trim

# BQ1 drives the PGA at 24 dB, which BQ2 loads as in the chain
GAIN = 4
# signoff holds the drawn BQ1 alone, so its bias, loads and the offset loop come from their schematic netlists
LOADS = ("bb_bias", "bb_pga", "bb_bq2", "bb_dcoc")
TARGET = 5e6


def main():
    folder = os.environ["SIGNOFF_DIR"]
    print(f"bq1 at {ngspice.corner()['corner']}: BQ1 loaded by the PGA at 24 dB, trim search at {TARGET / 1e6:.2f} MHz", flush=True)
    top, pins = testbench.without_decoder(folder)
    loads = testbench.schematic_subcircuits(LOADS, folder)
    control = testbench.decoded(GAIN)

    def circuit(code, includes=()):
        levels = control + testbench.bits(code, 5) + testbench.bits(testbench.TT_CODE, 5) + [1]
        return testbench.chain(testbench.driven(pins, levels), top=top.stem, ports=pins, includes=(loads, top, *includes))

    starts = (testbench.nodesets(folder, circuit=circuit(testbench.TT_CODE), label="bq1"),)
    runs = []

    # Read BQ1's own -90 degree point at one code
    def f0(code):
        name = f"bq1_trim{code}"
        path = testbench.simulate(testbench.ac_analysis(circuit(code, starts), name), folder, name)
        result = testbench.responses(raw.read(path))
        frequency = corner.phase_cross(result["frequency"], result["bq1"], -90)
        runs.append(code)
        print(f"trim1 {code}: BQ1 f0 {frequency / 1e6:.4f} MHz", flush=True)
        return frequency

    code, frequency = trim.search(f0, TARGET, units=trim.units_of_netlist())
    print(f"trim search: {len(runs)} AC runs, code {code}", flush=True)
    ngspice.printed("trim1_code", code)
    ngspice.printed("trim_runs", len(runs))
    ngspice.printed("f0_mhz", frequency / 1e6)


if __name__ == "__main__":
    ngspice.bench("bq1", main, trim.TrimError)
