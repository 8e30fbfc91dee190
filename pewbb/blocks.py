"""Block figures for the model"""

import math
import pathlib
import re

import numpy

from . import raw, testbench, units

# Nets of each biquad's resistors and capacitors, side a; the third resistor comes from the crossed output
BIQUAD_RESISTORS = {"r1": ("inp", "s1a"), "rq": ("b1p", "s1a"), "r3": ("outn", "s1a"), "r2": ("b1p", "s2a")}
BIQUAD_CAPACITORS = {"c1": ("s1a", "b1p"), "c2": ("s2a", "outp")}
# The PGA's tap string on side a, from its input to its output
PGA_TAPS = ("inp", "ta4", "ta3", "ta2", "ta1", "ta0", "outp")
PGA_LEADS = ("la1", "la0")
CAPDAC = "bb_capdac"
AMPLIFIERS = ("bb_ota", "bb_ota1")
# The offset loop: BQ1's Rc on side a, and the integrator's block
LOOP_RC = ("dcp", "s1a")
INTEGRATOR = "bb_dcoc"


class BlockError(Exception):
    pass


def number(word):
    return units.spice_number(word, BlockError)


def subcircuit(text, cell):
    """A subcircuit's lines as words, comments left out."""
    try:
        body = testbench.subcircuit(text, cell)
    except ValueError as error:
        raise BlockError(str(error)) from None
    return [line.split() for line in body.split("\n") if line.strip() and not line.startswith("*")]


def _device(words):
    """Nodes, model and parameters of an X line."""
    plain = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    return [node.lower() for node in plain[:-1]], plain[-1].lower(), parameters


def resistors(lines):
    """Each rppd of a subcircuit: (name, end, end, w, l)."""
    found = []
    for words in lines:
        if words[0][0] in "xX":
            nodes, model, parameters = _device(words)
            if model == "rppd":
                found.append((words[0], nodes[0], nodes[1], parameters.get("w", "0"), parameters.get("l", "0")))
    return found


def chain_between(lines, start, stop):
    """The rppd strips in series from net start to net stop, passing only inner nets that join two strips and nothing else."""
    strips = resistors(lines)
    ends, terminals = {}, {}
    for strip in strips:
        for net in strip[1:3]:
            ends.setdefault(net, []).append(strip)
    for words in lines[1:]:
        if words[0][0] in "xX":
            for net in _device(words)[0]:
                terminals[net] = terminals.get(net, 0) + 1
    ports = {net.lower() for net in lines[0][2:]}

    def walk(net, used):
        for strip in ends.get(net, []):
            if strip in used:
                continue
            other = strip[2] if strip[1] == net else strip[1]
            if other == stop:
                return used + [strip]
            if terminals.get(other) == 2 and len(ends.get(other, [])) == 2 and other not in ports:
                found = walk(other, used + [strip])
                if found:
                    return found
        return None

    found = walk(start, [])
    if not found:
        raise BlockError(f"no rppd strips in series from {start} to {stop}")
    return found


def cmim_area(lines, first, second):
    """Drawn cap_cmim area (um2) from net first to net second, outside any subcircuit instance."""
    area = 0.0
    for words in lines:
        if words[0][0] in "xX":
            nodes, model, parameters = _device(words)
            if model == "cap_cmim" and {nodes[0], nodes[1]} == {first, second}:
                area += number(parameters["w"]) * number(parameters["l"]) * number(parameters.get("m", "1")) * 1e12
    return area


def arrays(text, cell, first, second):
    """bb_capdac arrays from net first to net second: instances in a schematic, or the fixed parts in a flat extraction."""
    lines = subcircuit(text, cell)
    count = 0
    for words in lines:
        if words[0][0] in "xX" and words[-1].lower() == CAPDAC:
            nodes = [node.lower() for node in words[1:3]]
            if nodes == [first, second]:
                count += 1
    if count:
        return count
    fixed = cmim_area(subcircuit(text, CAPDAC), "a", "b")
    area = cmim_area(lines, first, second)
    if not fixed > 0 or not area > 0:
        raise BlockError(f"{cell} holds no bb_capdac and no fixed cap_cmim from {first} to {second}")
    ratio = area / fixed
    if abs(ratio - round(ratio)) > 0.02 * ratio:
        raise BlockError(f"{cell}'s cap_cmim from {first} to {second} is {ratio:.3f} bb_capdac fixed parts, not a whole number")
    return round(ratio)


def miller_code(text, cell, instance):
    """cc2..cc0 of an op-amp in a block, from its instance, or in a flat extraction from the gates of its Cc switches."""
    lines = subcircuit(text, cell)
    for words in lines:
        if words[0].lower() == instance and words[-1].lower() in AMPLIFIERS:
            return [{"vdd": 1, "vss": 0}[node.lower()] for node in words[11:14]]
    code = []
    for bit in (2, 1, 0):
        gates = set()
        for words in lines:
            if words[0][0] in "xX":
                nodes, model, _ = _device(words)
                if model.startswith("sg13_lv") and {nodes[0], nodes[2]} == {f"{instance}_zp", f"{instance}_k{bit}p"}:
                    gates.add(nodes[1])
        if len(gates) != 1 or not gates <= {"vdd", "vss"}:
            raise BlockError(f"{cell}: the Cc switch of bit {bit} of {instance} is gated by {sorted(gates) or 'nothing'}")
        code.append(1 if gates == {"vdd"} else 0)
    return code


def integrator(lines, start="inp"):
    """The integrator's input strips on one side, from net start to its summing net, and the cap_cmim lines on that net.

    The summing net is the first net past start that a cap_cmim touches."""
    strips = resistors(lines)
    capacitors = [words for words in lines if words[0][0] in "xX" and _device(words)[1] == "cap_cmim"]
    net, used = start, []
    while True:
        following = [strip for strip in strips if net in strip[1:3] and strip not in used]
        if len(following) != 1:
            raise BlockError(f"{len(following)} rppd strips leave {net} on the integrator's input, not one")
        strip = following[0]
        used.append(strip)
        net = strip[2] if strip[1] == net else strip[1]
        touching = [words for words in capacitors if net in _device(words)[0][:2]]
        if touching:
            return used, net, touching


def _strip_lines(prefix, strips, first, last):
    """The strips of a chain copied in series from net first to net last."""
    lines, net = [], first
    for index, (_, _, _, width, length) in enumerate(strips):
        following = last if index == len(strips) - 1 else f"{prefix}_{index}"
        lines.append(f"x{prefix}{index} {net} {following} 0 rppd w={width} l={length}")
        net = following
    return lines


def passives_deck(text, levels, codes=range(32), probe=5e6):
    """A deck measuring each resistor chain by its DC current and each bb_capdac code by its admittance.

    levels gives each block's summing-node and output common modes, at which the resistors
    and the arrays' switches are biased as in place."""
    lines, names = [], []
    for cell in ("bb_bq1", "bb_bq2"):
        block = subcircuit(text, cell)
        for role, (start, stop) in BIQUAD_RESISTORS.items():
            name = f"{cell}_{role}"
            lines.append(f"vh_{name} h_{name} 0 {{{levels['output']} + 0.01}}")
            lines.append(f"vl_{name} l_{name} 0 {levels['output']}")
            lines += _strip_lines(name, chain_between(block, start, stop), f"h_{name}", f"l_{name}")
            names.append(name)
    # Measure the offset loop's Rc and the integrator's input resistor
    loop = subcircuit(text, INTEGRATOR)
    strips, _, capacitors = integrator(loop)
    for name, chain in (("bb_bq1_rc", chain_between(subcircuit(text, "bb_bq1"), *LOOP_RC)), ("bb_dcoc_r", strips)):
        lines.append(f"vh_{name} h_{name} 0 {{{levels['output']} + 0.01}}")
        lines.append(f"vl_{name} l_{name} 0 {levels['output']}")
        lines += _strip_lines(name, chain, f"h_{name}", f"l_{name}")
        names.append(name)

    # Copy the integrator's capacitor on side a
    for index, words in enumerate(capacitors):
        parameters = _device(words)[2]
        lines.append(f"xloop{index} loop_b loop_a cap_cmim w={parameters['w']} l={parameters['l']}")
    lines.append(f"vloop_a loop_a 0 {levels['summing']}")
    lines.append(f"vloop_b loop_b 0 dc {levels['output']} ac 1")

    pga = subcircuit(text, "bb_pga")
    for index, (start, stop) in enumerate(zip(PGA_TAPS, PGA_TAPS[1:])):
        name = f"bb_pga_segment{index}"
        lines.append(f"vh_{name} h_{name} 0 {{{levels['output']} + 0.01}}")
        lines.append(f"vl_{name} l_{name} 0 {levels['output']}")
        lines += _strip_lines(name, chain_between(pga, start, stop), f"h_{name}", f"l_{name}")
        names.append(name)

    # Copy the PGA's lead capacitors, both switched in at every gain
    for words in pga:
        if words[0][0] in "xX":
            nodes, model, parameters = _device(words)
            if model == "cap_cmim" and nodes[0] == "outp" and nodes[1] in PGA_LEADS:
                lines.append(f"x{nodes[1]} lead_b lead_a cap_cmim w={parameters['w']} l={parameters['l']}")
    lines.append(f"vlead_a lead_a 0 {levels['summing']}")
    lines.append(f"vlead_b lead_b 0 dc {levels['output']} ac 1")

    # Drive every code's array from its output side and hold its summing side
    lines.append(f"vcap_b cap_b 0 dc {levels['output']} ac 1")
    for code in codes:
        pins = " ".join(f"t{code}_{bit}" for bit in range(4, -1, -1))
        lines.append(f"xcap{code} cap_a{code} cap_b {pins} vdd 0 {CAPDAC}")
        lines.append(f"vcap_a{code} cap_a{code} 0 {levels['summing']}")
        for bit, level in zip(range(4, -1, -1), testbench.bits(code, 5)):
            lines.append(f"vt{code}_{bit} t{code}_{bit} 0 {{{level}*vdd}}")
    lines.append("vdd vdd 0 {vdd}")
    currents = " ".join([f"i(vl_{name})" for name in names] + ["i(vlead_a)", "i(vloop_a)"] + [f"i(vcap_a{code})" for code in codes])
    return "\n".join(lines) + f"""
.control
set num_threads=1
op
print {' '.join(f'i(vl_{name})' for name in names)}
ac lin 1 {probe:g} {probe:g}
write passives.raw {currents}
.endc
""", names


def _read_print(log, name):
    match = re.search(rf"(?im)^\s*i\(vl_{re.escape(name)}\)\s*=\s*(\S+)", log)
    if not match:
        raise BlockError(f"the passives run printed no current for {name}")
    return float(match[1])


def passives(log, path, names, codes=range(32), probe=5e6):
    """Each chain's resistance, each code's array capacitance, the lead capacitance and the integrator's capacitance, from the passives run."""
    resistance = {}
    for name in names:
        current = _read_print(log, name)
        if not current > 0:
            raise BlockError(f"{name} carries {current:g} A, not a current into its low end")
        resistance[name] = 0.01 / current
    plot = raw.read(path).plot("AC")
    omega = 2 * math.pi * probe

    def capacitance(vector):
        return float(numpy.imag(plot.vector(vector)[0])) / omega

    capacitor = {code: capacitance(f"i(vcap_a{code})") for code in codes}
    steps = numpy.diff([capacitor[code] for code in codes])
    if not all(value > 0 for value in capacitor.values()) or not numpy.all(steps > 0):
        raise BlockError("the bb_capdac capacitance does not rise with its code")
    loop = capacitance("i(vloop_a)")
    if not loop > 0:
        raise BlockError(f"the integrator's capacitor reads {loop:g} F")
    return resistance, capacitor, capacitance("i(vlead_a)"), loop


def opamp_deck(places, points=1e6):
    """Each op-amp of the chain on its own, biased by bb_bias as in its place, with a .noise run of its input each.

    places: (label, cell, bias pin, vcm pin, cc bits, input common mode). The op-amps are
    open loop and exactly symmetric, so their outputs balance with no DC feedback."""
    lines = [
        "vdd vdd 0 {vdd}",
        f"iref vdd iref {testbench.IREF_AMPS}",
        "xbias vdd 0 iref ib1 ib2 ib3 ib4 ib5 vcm1 vcm2 ib6 bb_bias",
    ]
    for label, cell, bias, vcm, code, common in places:
        pins = []
        for bit, level in zip((2, 1, 0), code):
            lines.append(f"v{label}_cc{bit} {label}_cc{bit} 0 {{{level}*vdd}}")
            pins.append(f"{label}_cc{bit}")
        lines += [
            f"v{label} {label}_sig 0 dc 0 ac 1",
            f"v{label}_cm {label}_cm 0 {common}",
            f"e{label}_p {label}_ip {label}_cm {label}_sig 0 0.5",
            f"e{label}_n {label}_in {label}_cm {label}_sig 0 -0.5",
            f"x{label} vdd 0 {label}_ip {label}_in {label}_op {label}_on {label}_op {label}_on {vcm} {bias} {' '.join(pins)} {cell}",
        ]
    outputs = " ".join(f"v({label}_op) v({label}_on)" for label, *_ in places)
    body = "\n".join(lines) + f"\n.control\nset num_threads=1\nop\nwrite opamps.raw {outputs}\n"
    for label, *_ in places:
        body += (f"noise v({label}_op,{label}_on) v{label} lin 1 {points:g} {points:g}\n"
                 f"wrdata {label}_noise.txt inoise_spectrum\n")
    return body + ".endc\n"


def balanced(path, labels, limit=0.01):
    """Check that each open-loop op-amp's outputs sit together, away from the rails."""
    plot = raw.read(path).plot("operating")
    for label in labels:
        positive, negative = (float(plot.vector(f"v({label}_o{side})")[0].real) for side in "pn")
        if abs(positive - negative) > limit:
            raise BlockError(f"{label}'s open-loop outputs sit {1e3 * (positive - negative):.1f} mV apart")


def noise_figures(folder, labels):
    """Each op-amp's input noise density (V/rtHz) from the files that opamp_deck prints."""
    result = {}
    for label in labels:
        path = pathlib.Path(folder) / f"{label}_noise.txt"
        if not path.is_file():
            raise BlockError(f"the op-amp run wrote no {path.name}")
        values = [line.split() for line in path.read_text().splitlines() if line.strip()]
        if len(values) != 1:
            raise BlockError(f"{path.name} holds {len(values)} noise points, not one")
        try:
            value = float(values[0][1])
        except (IndexError, ValueError):
            raise BlockError(f"{path.name} reads {values[0]!r}, not a frequency and a density") from None
        if not math.isfinite(value) or not value > 0:
            raise BlockError(f"{label}'s input noise reads {value}")
        result[label] = value
    return result


def chain_instances(text=None):
    """bb_chain's instance lines by name, as words."""
    lines = testbench.subcircuit(testbench.CHAIN.read_text() if text is None else text, "bb_chain").split("\n")
    return {words[0].lower(): words for words in (line.split() for line in lines) if words and words[0][0] in "xX"}


def levels_of(path):
    """Node voltages of a nodesets file."""
    values = {}
    for node, value in re.findall(r"(?im)^\.nodeset\s+v\(([^)]+)\)=(\S+)", pathlib.Path(path).read_text()):
        values[node.lower()] = float(value)
    if not values:
        raise BlockError(f"{path} holds no node voltages")
    return values


# The instances that each stage's two-tone run holds: the stage, then its load
STAGE_RUNS = {"bq1": ("xbq1", "xpga"), "pga": ("xpga", "xbq2"), "bq2": ("xbq2",)}
STAGE_OUTPUTS = {"bq1": ("bq1p", "bq1n"), "pga": ("pgap", "pgan"), "bq2": ("outp", "outn")}


def stage_circuit(stage, trim1, trim2, gain, source, common, text=None):
    """One stage of the chain, driven at its input through the source resistance and loaded by the stage after it."""
    instances = chain_instances(text)
    used = [instances["xbias"]] + [instances[instance] for instance in STAGE_RUNS[stage]]
    inputs = used[1][3:5]

    # Hold every digital pin that the instances use
    levels = dict(zip(testbench.trim_names(), testbench.bits(trim1, 5) + testbench.bits(trim2, 5)))
    levels.update(zip(testbench.CONTROL_PINS, testbench.decoded(gain)))
    nets = {net for words in used for net in words[1:-1]}
    pins = [net for net in levels if net in nets]
    lines = [
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"iref vdd iref {testbench.IREF_AMPS}",
        testbench.driven(pins, [levels[pin] for pin in pins]),
        source,
        f"vcmin cmin 0 {common}",
        "einp sp cmin sig 0 0.5",
        "einn sn cmin sig 0 -0.5",
        f"rsp sp {inputs[0]} {testbench.SOURCE_OHMS}",
        f"rsn sn {inputs[1]} {testbench.SOURCE_OHMS}",
        f"cloadp outp 0 {testbench.LOAD_FARADS}",
        f"cloadn outn 0 {testbench.LOAD_FARADS}",
    ] + [" ".join(words) for words in used]
    return "\n".join(lines) + "\n"


def stage_deck(stage, trim1, trim2, gain, tones, amplitudes, common, name, stop, step, text=None):
    """A two-tone transient of one stage of the chain, each tone at its own amplitude."""
    outputs = STAGE_OUTPUTS[stage]
    saved = f"v({outputs[0]}) v({outputs[1]})"
    return stage_circuit(stage, trim1, trim2, gain, testbench.two_tone(*tones, *amplitudes), common, text) + f"""
.control
set num_threads=1
optran {testbench.FROM_ZERO[0]}
tran {step:g} {stop:g} 0 {step:g}
linearize {saved}
write {name}.raw {saved}
.endc
"""


# The PGA's op-amp in its own run, where the instances keep the chain's net names
PGA_ALONE = (("pgap", "pgan"), ("xpga.sb", "xpga.sa"), ("bq1p", "bq1n"))


def pga_deck(trim1, trim2, gain, common, name, text=None):
    """An AC run of the PGA alone, loaded by BQ2, that gives its op-amp's gain and its own."""
    saved = " ".join(f"v({node})" for pair in PGA_ALONE for node in pair)
    return stage_circuit("pga", trim1, trim2, gain, "vsig sig 0 dc 0 ac 1", common, text) + f"""
.control
set num_threads=1
optran {testbench.FROM_ZERO[0]}
ac dec 10 1e4 1e8
write {name}.raw {saved}
.endc
"""


def pga_alone(path, at=1e6):
    """Frequency, the PGA op-amp's gain A(jf), and the PGA's gain magnitude at one frequency, from pga_deck's run."""
    plot = raw.read(path).plot("AC")
    frequency = plot.vector("frequency").real
    output, error, source = ((plot.vector(f"v({pair[0]})") - plot.vector(f"v({pair[1]})")) for pair in PGA_ALONE)
    if numpy.any(error == 0) or numpy.any(source == 0):
        raise BlockError("the PGA's run reads a zero input")
    ratio = numpy.abs(output / source)
    return frequency, output / error, float(numpy.exp(numpy.interp(math.log(at), numpy.log(frequency), numpy.log(ratio))))


def product(path, stage, tones, start, stop):
    """The IM3 product at 2 f1 - f2 (V, differential) at a stage's output in its two-tone run."""
    from . import spectrum

    plot = raw.read(path).plot("tran")
    positive, negative = STAGE_OUTPUTS[stage]
    time = plot.vector("time").real
    output = (plot.vector(f"v({positive})") - plot.vector(f"v({negative})")).real
    value = abs(spectrum.tone(time, output, 2 * tones[0] - tones[1], start, stop, highest=max(tones)))
    if not value > 0:
        raise BlockError(f"{stage}'s IM3 product reads {value}")
    return value


# Each op-amp in the chain: its output pair and its input pair (non-inverting first), as the chain's AC run names them
PLACES = {
    "bq1_first": (("xdut.xbq1.b1p", "xdut.xbq1.b1n"), ("xdut.xbq1.s1b", "xdut.xbq1.s1a")),
    "bq1_second": (("xdut.bq1p", "xdut.bq1n"), ("xdut.xbq1.s2b", "xdut.xbq1.s2a")),
    "pga": (("xdut.pgap", "xdut.pgan"), ("xdut.xpga.sb", "xdut.xpga.sa")),
    "bq2_first": (("xdut.xbq2.b1p", "xdut.xbq2.b1n"), ("xdut.xbq2.s1b", "xdut.xbq2.s1a")),
    "bq2_second": (("outp", "outn"), ("xdut.xbq2.s2b", "xdut.xbq2.s2a")),
}


def saved_nodes():
    return sorted({node for pairs in PLACES.values() for pair in pairs for node in pair} | {"inp", "inn"})


def in_place(path):
    """Frequency and each op-amp's gain A(jf) in its place, from a chain AC run that saved saved_nodes()."""
    plot = raw.read(path).plot("AC")
    frequency = plot.vector("frequency").real

    def difference(pair):
        return plot.vector(f"v({pair[0]})") - plot.vector(f"v({pair[1]})")

    gains = {}
    for label, (output, error) in PLACES.items():
        error = difference(error)
        if numpy.any(error == 0):
            raise BlockError(f"{label}'s input reads zero in the AC run")
        gains[label] = difference(output) / error
    return frequency, gains


def stage_gain(path, stage, at=1e6):
    """A stage's gain magnitude at one frequency, from the same chain AC run."""
    plot = raw.read(path).plot("AC")
    frequency = plot.vector("frequency").real
    pairs = {"bq1": (("inp", "inn"), PLACES["bq1_second"][0]), "pga": (PLACES["bq1_second"][0], PLACES["pga"][0]),
             "bq2": (PLACES["pga"][0], PLACES["bq2_second"][0])}
    source, output = pairs[stage]
    ratio = numpy.abs((plot.vector(f"v({output[0]})") - plot.vector(f"v({output[1]})"))
                      / (plot.vector(f"v({source[0]})") - plot.vector(f"v({source[1]})")))
    return float(numpy.exp(numpy.interp(math.log(at), numpy.log(frequency), numpy.log(ratio))))
