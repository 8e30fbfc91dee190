"""Chain model bench"""

import math
import os
import resource
import time

import numpy

from pewbb import blocks, corner, model, ngspice, raw, testbench, trim

HIGHEST_GAIN = 4
TARGET = 5e6
NOISE_AT = 1e6
TONES = (10e6, 17e6)
# A second pair with its product at 3 MHz too, which separates the op-amps' input and output distortion
FIT_TONES = (TONES, (16e6, 29e6))
AMPLITUDE = 0.16
# Stage runs: 1 us of record after 1 us of settling, on the im3 bench's grid. BQ2's start-up
# ringing still reaches the 3 MHz bin at a few uV after 0.5 us.
STEP = 0.25e-9
START, STOP = 1e-6, 2e-6
SPLITS = numpy.geomspace(0.25, 8, 16)


def elapsed(clock):
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return f"{time.time() - clock[0]:.0f} s wall, {used.ru_utime + used.ru_stime - clock[1]:.0f} s CPU"


def start_clock():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.time(), used.ru_utime + used.ru_stime


def measure_passives(folder, text, levels):
    body, names = blocks.passives_deck(text, levels)
    path = ngspice.run(body, folder, "passives", minutes=3)
    log = (path.parent / "passives.log").read_text(errors="replace")
    return blocks.passives(log, path, names)


def measure_noise(folder, text, instances, levels, gain):
    """Each op-amp's input noise density at 1 MHz, biased as in its place."""
    bq1, pga, bq2, loop = instances["xbq1"], instances["xpga"], instances["xbq2"], instances["xdcoc"]
    places = [
        ("bq1_first", "bb_ota1", bq1[9], bq1[7], blocks.miller_code(text, "bb_bq1", "x1"), levels["xdut.xbq1.s1a"]),
        ("bq1_second", "bb_ota", bq1[10], bq1[8], blocks.miller_code(text, "bb_bq1", "x2"), levels["xdut.xbq1.s2a"]),
        ("pga", "bb_ota", pga[8], pga[7], testbench.decoded(gain)[5:8], levels["xdut.xpga.sa"]),
        ("bq2_first", "bb_ota", bq2[9], bq2[7], blocks.miller_code(text, "bb_bq2", "x1"), levels["xdut.xbq2.s1a"]),
        ("bq2_second", "bb_ota", bq2[10], bq2[8], blocks.miller_code(text, "bb_bq2", "x2"), levels["xdut.xbq2.s2a"]),
        ("loop", "bb_ota2", loop[9], loop[7], (), levels["outp"]),
    ]
    blocks.balanced(ngspice.run(blocks.opamp_deck(places), folder, "opamps", minutes=3), [place[0] for place in places])
    return blocks.noise_figures(folder, [place[0] for place in places])


def chain_run(folder, starts, gain, trim1, trim2, noise):
    """A chain .noise run at 1 MHz, or an AC run of the op-amps in place, at one gain and pair of codes."""
    name = f"chain_{'noise' if noise else 'ac'}_gain{gain}_{trim1}_{trim2}"
    if noise:
        analysis = f"noise v(outp,outn) vsig lin 1 {NOISE_AT:g} {NOISE_AT:g}\nwrite {name}.raw inoise_spectrum"
    else:
        analysis = f"ac dec 10 1e4 1e8\nwrite {name}.raw {' '.join(f'v({node})' for node in blocks.saved_nodes())}"
    body = testbench.chain(testbench.static_pins(gain, trim1, trim2), includes=starts) + f"""
.control
set num_threads=1
{testbench.FROM_NODESETS}
{analysis}
.endc
"""
    path = testbench.simulate(body, folder, name)
    if not noise:
        return path
    density = numpy.abs(raw.read(path).plot("noise").vector("inoise_spectrum"))
    if len(density) != 1 or not density[0] > 0:
        raise blocks.BlockError(f"the chain's noise run gave {density}")
    return float(density[0])


class Parts:
    """The measured figures, and the model built from them at any pair of codes and gain."""

    def __init__(self, text, resistance, capacitor, lead, kelvin, loop_capacitance):
        self.text, self.resistance, self.capacitor, self.lead, self.kelvin = text, resistance, capacitor, lead, kelvin
        self.loop_capacitance = loop_capacitance
        self.amplifiers = {}
        self.noise = {}
        self.intercepts = ((), (), ())
        self.output_intercepts = ((), (), ())
        self.arrays = {cell: {role: blocks.arrays(text, cell, *nets) for role, nets in blocks.BIQUAD_CAPACITORS.items()}
                       for cell in ("bb_bq1", "bb_bq2")}

    def amplifier(self, label, gain=None):
        key = (label, gain) if label == "pga" else label
        if key not in self.amplifiers:
            return model.OpAmp(math.inf, math.inf, noise=self.noise.get(label, 0.0))
        return self.amplifiers[key]

    def biquad(self, cell, code, prefix, source=0.0):
        values = {role: self.resistance[f"{cell}_{role}"] for role in blocks.BIQUAD_RESISTORS}
        values.update({role: count * self.capacitor[code] for role, count in self.arrays[cell].items()})
        if f"{cell}_rc" in self.resistance:
            values["rc"] = self.resistance[f"{cell}_rc"]
        return model.Biquad(**values, first=self.amplifier(f"{prefix}_first"), second=self.amplifier(f"{prefix}_second"), source=source)

    def loop(self):
        """The offset loop's integrator, its op-amp taken as ideal but for its noise."""
        return model.OffsetLoop(self.resistance["bb_dcoc_r"], self.loop_capacitance, self.amplifier("loop"))

    def pga(self, gain):
        segments = [self.resistance[f"bb_pga_segment{index}"] for index in range(len(blocks.PGA_TAPS) - 1)]
        # Gain code 0 taps the string nearest the output, code 4 nearest the input
        tap = len(segments) - 1 - min(gain, HIGHEST_GAIN)
        return model.Amplifier(sum(segments[:tap]), sum(segments[tap:]), self.amplifier("pga", min(gain, HIGHEST_GAIN)), self.lead)

    def chain(self, gain, trim1, trim2):
        return model.Chain(self.biquad("bb_bq1", trim1, "bq1", testbench.SOURCE_OHMS), self.pga(gain),
                           self.biquad("bb_bq2", trim2, "bq2"), self.kelvin, self.intercepts, self.output_intercepts, self.loop())

    def codes(self):
        """The codes that the chain's trim picks, found on the model."""
        step = (self.capacitor[31] - self.capacitor[0]) / 31
        return trim_codes(lambda code: f0(self.biquad("bb_bq1", code, "bq1", testbench.SOURCE_OHMS)),
                          lambda code: f0(self.biquad("bb_bq2", code, "bq2")),
                          lambda gain, trim1, trim2: self.chain(gain, trim1, trim2).f3db(),
                          self.capacitor[0] / step)


def f0(biquad):
    """A biquad's f0, where its phase crosses -90 degrees."""
    frequency = numpy.geomspace(2e6, 12e6, 2000)
    phase = numpy.unwrap(numpy.angle(biquad.response(frequency)))
    return float(numpy.interp(math.pi / 2, -phase, frequency))


def trim_codes(bq1_f0, bq2_f0, corner, units=trim.FIXED_UNITS):
    """trim.chain's result on curves of code: each biquad's f0, and corner(gain, trim1, trim2) the chain's -3 dB corner.

    Each biquad takes the code nearest its own f0 of 5 MHz, then BQ2's code alone moves by at
    most trim.OFFSETS to centre the corners of 0 and 24 dB on 5 MHz, as trim.find aims them."""
    def measure(trim1, trim2):
        return {"bq1": bq1_f0(trim1), "bq2": bq2_f0(trim2), "chain": corner(0, trim1, trim2)}

    def centred(trim1, trim2, lowest_gain):
        return trim.centred_aim(TARGET, lowest_gain, corner(HIGHEST_GAIN, trim1, trim2))

    return trim.chain(measure, TARGET, aim=centred, units=units)


def stage_runs(folder, parts, trim1, trim2, levels):
    """Each stage's IM3 products from its own two-tone runs at 0 dB, and its op-amps' intercepts fitted to them.

    Each stage takes the tones at the amplitudes that the stages ahead of it pass in the chain,
    as the model gives them. Full 160 mV tones would drive the PGA's input pair far past its
    cubic range at 29 MHz, where its product rises faster than the fit can carry."""
    commons = {"bq1": levels["inp"], "pga": levels["xdut.bq1p"], "bq2": levels["xdut.pgap"]}
    chain = parts.chain(0, trim1, trim2)
    inputs, outputs = [], []
    for position, (stage, unit) in enumerate(zip(("bq1", "pga", "bq2"), chain.stages)):
        clock = start_clock()
        values, amplitudes = [], []
        for index, tones in enumerate(FIT_TONES):
            name = f"two_tone_{stage}" + (f"_{index + 1}" if index else "")
            amplitudes.append(numpy.abs(chain.ahead(numpy.array(tones))[position]) * AMPLITUDE)
            body = blocks.stage_deck(stage, trim1, trim2, 0, tones, amplitudes[-1], commons[stage], name, STOP, STEP)
            values.append(blocks.product(ngspice.run(body, folder, name, minutes=10), stage, tones, START, STOP))
        fit = model.fit_intercepts(unit, FIT_TONES, amplitudes, values)
        inputs.append(fit[0])
        outputs.append(fit[1])
        products = ", ".join(f"{value * 1e6:.3f} uV at {tones[0] / 1e6:g} and {tones[1] / 1e6:g} MHz "
                             f"({pair[0] * 1e3:.1f} and {pair[1] * 1e3:.1f} mV tones)"
                             for value, tones, pair in zip(values, FIT_TONES, amplitudes))
        print(f"{stage} two-tone runs: IM3 products {products} at its output, op-amp intercepts "
              f"{fit[0][0]:.4g} V at the input and {fit[1][0]:.4g} V at the output ({elapsed(clock)})", flush=True)
    parts.intercepts, parts.output_intercepts = tuple(inputs), tuple(outputs)


def measure(folder, clock):
    """Every block figure that the model takes at the corner that signoff set, and the codes that the model picks."""
    corner = ngspice.corner()
    kelvin = corner["temp"] + model.CELSIUS
    text = open(os.environ["SIGNOFF_NETLIST"]).read()
    instances = blocks.chain_instances()

    # Find the chain's operating point at 24 dB
    starts = (testbench.nodesets(folder, gain=HIGHEST_GAIN, trim1=testbench.TT_CODE, trim2=testbench.TT_CODE),)
    levels = blocks.levels_of(starts[0])
    print(f"operating point ({elapsed(clock)})", flush=True)

    # Measure the resistors, the arrays and each op-amp's noise
    resistance, capacitor, lead, loop_capacitance = measure_passives(folder, text, {"summing": levels["xdut.xbq1.s1a"], "output": levels["xdut.bq1p"]})
    parts = Parts(text, resistance, capacitor, lead, kelvin, loop_capacitance)
    parts.noise = measure_noise(folder, text, instances, levels, HIGHEST_GAIN)
    for name, value in resistance.items():
        print(f"{name}: {value:.1f} ohm", flush=True)
    print(f"bb_capdac: {capacitor[0] * 1e12:.3f} pF at code 0, {capacitor[31] * 1e12:.3f} pF at code 31; PGA lead {lead * 1e15:.0f} fF; "
          f"integrator {loop_capacitance * 1e12:.3f} pF", flush=True)
    for label, value in parts.noise.items():
        print(f"{label} op-amp: {value * 1e9:.2f} nV/rtHz at 1 MHz", flush=True)
    print(f"passives and op-amp noise ({elapsed(clock)})", flush=True)

    # Measure the op-amps in place, the PGA at 0 dB in its own run, then pick the codes with them
    path = chain_run(folder, starts, HIGHEST_GAIN, testbench.TT_CODE, testbench.TT_CODE, False)
    frequency, gains = blocks.in_place(path)
    pga_gains = {HIGHEST_GAIN: blocks.stage_gain(path, "pga")}
    name = "pga_gain0"
    body = blocks.pga_deck(testbench.TT_CODE, testbench.TT_CODE, 0, levels["xdut.bq1p"], name)
    low_frequency, gains[("pga", 0)], pga_gains[0] = blocks.pga_alone(ngspice.run(body, folder, name, minutes=3))
    gains[("pga", HIGHEST_GAIN)] = gains.pop("pga")
    for label, values in gains.items():
        if isinstance(label, tuple):
            parts.amplifiers[label] = model.fitted(low_frequency if label[1] == 0 else frequency, values, noise=parts.noise["pga"])
        else:
            parts.amplifiers[label] = model.fitted(frequency, values, noise=parts.noise[label])
    for label, amplifier in parts.amplifiers.items():
        label = f"pga at {6 * label[1]} dB" if isinstance(label, tuple) else label
        print(f"{label}: A0 {20 * math.log10(amplifier.a0):.1f} dB, GBW {amplifier.gbw / 1e6:.1f} MHz, "
              f"second pole {amplifier.pole2 / 1e6:.0f} MHz", flush=True)
    picked = parts.codes()
    trim1, trim2 = picked["trim1"], picked["trim2"]
    ngspice.printed("trim1_code", trim1)
    ngspice.printed("trim2_code", trim2)
    print(f"op-amps in place ({elapsed(clock)})", flush=True)

    # Run each stage's two tones
    stage_runs(folder, parts, trim1, trim2, levels)
    return {"parts": parts, "trim1": trim1, "trim2": trim2, "picked": picked, "starts": starts, "levels": levels,
            "pga_gains": pga_gains}


def main():
    folder = os.environ["SIGNOFF_DIR"]
    clock = start_clock()
    print(f"model at {ngspice.corner()['corner']}", flush=True)

    # Run the chain's trim search ahead of the model's runs, because its 24 dB operating point
    # is written to the same nodesets_gain4.spice that the model's runs start from
    print("trim search at 0 dB", flush=True)
    searched = trim.find(folder, starts=(testbench.nodesets(folder),))
    ngspice.printed("search_trim1_code", searched["trim1"])
    ngspice.printed("search_trim2_code", searched["trim2"])
    print(f"trim search ({elapsed(clock)})", flush=True)

    found = measure(folder, clock)
    parts, trim1, trim2, starts, pga_gains = (found[key] for key in ("parts", "trim1", "trim2", "starts", "pga_gains"))
    picked = found["picked"]
    print(f"codes: the model picks {trim1} and {trim2} (BQ2 {picked['offset']:+d} from its own f0), "
          f"the trim search {searched['trim1']} and {searched['trim2']} (BQ2 {searched['offset']:+d})", flush=True)

    # Run the chain's noise at those codes
    chain_density = chain_run(folder, starts, HIGHEST_GAIN, trim1, trim2, True)
    print(f"chain noise run ({elapsed(clock)})", flush=True)

    # Compare the model's noise with the chain's
    chain = parts.chain(HIGHEST_GAIN, trim1, trim2)
    density, shares = chain.input_noise(NOISE_AT)
    density = float(density[0])
    for share, power in sorted(shares.items(), key=lambda item: -item[1][0]):
        print(f"  {share}: {math.sqrt(power[0]) * 1e9:.2f} nV/rtHz", flush=True)
    ngspice.printed("model_in_nv", density * 1e9)
    ngspice.printed("chain_in_nv", chain_density * 1e9)
    ngspice.printed("noise_err_db", abs(20 * math.log10(density / chain_density)))

    # Compare the offset loop's high-pass corner with the chain's own AC run from 100 Hz
    for gain in (0, HIGHEST_GAIN):
        name = f"highpass_gain{gain}"
        body = testbench.ac_body(gain, trim1, trim2, name, 20, 100, 2e6, includes=(testbench.nodesets(folder, gain=gain),))
        result = testbench.responses(raw.read(testbench.simulate(body, folder, name)))
        simulated = corner.f3db_below(result["frequency"], result["chain"])
        predicted = parts.chain(gain, trim1, trim2).highpass()
        print(f"high-pass corner at {6 * gain} dB: model {predicted / 1e3:.2f} kHz, chain {simulated / 1e3:.2f} kHz", flush=True)
        ngspice.printed(f"model_hp_{6 * gain}db_khz", predicted / 1e3)
        ngspice.printed(f"chain_hp_{6 * gain}db_khz", simulated / 1e3)

    # Compare the PGA's gains
    for gain, measured in sorted(pga_gains.items()):
        amplifier = parts.pga(gain)
        print(f"PGA at {6 * gain} dB: tap string {20 * math.log10(amplifier.gain):.3f} dB, model "
              f"{20 * math.log10(abs(amplifier.response(1e6)[0])):.3f} dB, simulated {20 * math.log10(measured):.3f} dB", flush=True)

    # Give the model's corner and IM3
    low = parts.chain(0, trim1, trim2)
    ngspice.printed("f3db_mhz", low.f3db() / 1e6)
    ngspice.printed("f3db_24db_mhz", parts.chain(HIGHEST_GAIN, trim1, trim2).f3db() / 1e6)
    ngspice.printed("im3_dbc", low.im3_dbc(*TONES, AMPLITUDE))
    for stage, value in zip(("bq1", "pga", "bq2"), low.stage_intercepts(*TONES, AMPLITUDE)[1]):
        ngspice.printed(f"iip3_{stage}_mv", value * 1e3)

    # Search the gain split at 0 and 24 dB
    for gain in (0, HIGHEST_GAIN):
        design = parts.chain(gain, trim1, trim2)
        best, results = model.split_search(design, SPLITS, *TONES, AMPLITUDE)
        print(f"gain split at {6 * gain} dB (this design has G1 = {design.first.gain:.3f}):", flush=True)
        for result in results:
            print(f"  G1 {result['g1']:5.2f}: SFDR {result['sfdr_db']:.1f} dB, noise {result['noise'] * 1e9:.1f} nV/rtHz, "
                  f"IM3 {result['im3_dbc']:.1f} dB", flush=True)
        ngspice.printed(f"best_g1_{6 * gain}db", best["g1"])
        ngspice.printed(f"sfdr_{6 * gain}db", best["sfdr_db"])
        ngspice.printed(f"sfdr_g1_design_{6 * gain}db", model.sfdr_db(design, *TONES, AMPLITUDE))
    print(f"model bench done ({elapsed(clock)})", flush=True)


if __name__ == "__main__":
    ngspice.bench("model", main, blocks.BlockError, model.ModelError, raw.RawError, trim.TrimError)
