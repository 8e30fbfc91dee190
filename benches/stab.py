"""Op-amp loop stability bench"""

import math
import os
import pathlib
import re

import numpy

from pewbb import ngspice, raw, testbench

PLACES = (("xbq1", "bb_bq1"), ("xpga", "bb_pga"), ("xbq2", "bb_bq2"), ("xdcoc", "bb_dcoc"))
# Probe BQ2 and the offset loop's integrator at 0 dB alone, because the PGA's gain does not reach
# their loops. BQ1's second op-amp drives the PGA's tap string, whose input resistance follows the
# gain, so BQ1 is probed at every gain.
EVERY_GAIN = tuple(range(len(testbench.GAINS_DB)))
PROBED_GAINS = {"xbq1": EVERY_GAIN, "xpga": EVERY_GAIN, "xbq2": (0,), "xdcoc": (0,)}
# With dcoc_en low the integrator's capacitors are shorted and its op-amp is a unity-gain follower
OPEN_LOOP_PLACE = "xdcoc"
OUTPUTS = (4, 5)
TRIM_ENDS = (0, 31)
# 40 points a decade resolve each crossing to about 1% in frequency and a degree in phase
START, STOP, POINTS = 1e6, 2e9, 40
# The integrator's op-amp has a slow common-mode loop, which crosses below 1 MHz
STARTS = {"xdcoc": 1e4}
MODES = ("diff", "cm")
AMPLIFIERS = ("bb_ota", "bb_ota1", "bb_ota2")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
MILLER = ("z", "k0", "k1", "k2")
SUPPLIES = ("vdd", "vss", "0")
QUIET_SOURCE = "vsig sig 0 dc 0"


class StabilityError(Exception):
    pass


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise StabilityError(f"the netlist has no .subckt {name}")
    return match[0].replace("\n+", " ")


def broken(block, name):
    """A copy of a block whose op-amps each drive everything they load through a probe."""
    lines, amplifiers = [], []
    for line in block.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            words[1] = name
            line = " ".join(words)
        elif words and words[0][0] in "xX" and words[-1].lower() in AMPLIFIERS:
            instance, nodes = words[0], words[1:-1]
            loads = [nodes[index] for index in OUTPUTS]
            drivers = [f"{instance}_drive{side}" for side in "pn"]
            for index, driver in zip(OUTPUTS, drivers):
                nodes[index] = driver
            line = " ".join([instance, *nodes, words[-1]])
            # Sense pins stay on the load side, so the common-mode loop is broken too
            for side, driver, load in zip("pn", drivers, loads):
                lines += probe(instance, side, driver, load)
            amplifiers.append(instance.lower())
        lines.append(line)
    if not amplifiers:
        return opened(block, name)
    return "\n".join(lines), amplifiers


def probe(instance, side, driver, load):
    return [f"v{instance}_probe{side} {driver} {load} dc 0 ac 0", f"i{instance}_probe{side} 0 {load} dc 0 ac 0"]


def terminals(words):
    """A device line's nodes and model, where a bare capacitor has no model."""
    if words[0][0] in "cC":
        return words[1:3], None
    plain = [index for index, word in enumerate(words) if "=" not in word]
    return words[1:plain[-1]], words[plain[-1]].lower()


def flat_amplifiers(devices):
    """Each op-amp of a flat netlist by its prefix (x1 of x1_o1p), with the net that each side drives."""
    outputs = {}
    for words in devices:
        nodes, model = terminals(words)
        match = model in MOS and re.fullmatch(r"(\w+)_o1([pn])", nodes[1])
        if match:
            outputs.setdefault(match.groups(), set()).update({nodes[0], nodes[2]} - set(SUPPLIES))
    amplifiers = {}
    for (instance, side), nets in sorted(outputs.items(), key=lambda item: (item[0][0], item[0][1] == "n")):
        if len(nets) != 1:
            raise StabilityError(f"{instance}_o1{side} gates MOS that drive {len(nets)} nets, not one")
        amplifiers.setdefault(instance, {})[side] = nets.pop()
    for instance, sides in amplifiers.items():
        if list(sides) != ["p", "n"]:
            raise StabilityError(f"op-amp {instance} has an output stage on side {''.join(sides)} alone")
    return amplifiers


def driving(words, instance, side, output):
    """Positions in a device line of the terminals on output by which the op-amp drives it.

    These are the drain of an output MOS that one of the op-amp's own nets gates, and the
    output plate of a Miller capacitor. The sense resistors, the sense capacitor and
    everything outside the op-amp are loads."""
    nodes, model = terminals(words)
    if model in MOS and nodes[1].startswith(f"{instance}_"):
        return [index + 1 for index in (0, 2) if nodes[index] == output]
    if model == "cap_cmim" and {f"{instance}_{stem}{side}" for stem in MILLER} & set(nodes):
        return [index + 1 for index, node in enumerate(nodes) if node == output]
    return []


def opened(block, name):
    """A copy of a flat block whose op-amps each drive everything they load through a probe."""
    lines = [line.split() for line in block.split("\n")]
    lines[0][1] = name
    devices = [words for words in lines if words and words[0][0] in "xXcC"]
    amplifiers = flat_amplifiers(devices)
    if not amplifiers:
        raise StabilityError(f"{name} holds no op-amp, as an instance or as nets named like x1_o1p")
    probes = []
    for instance, sides in amplifiers.items():
        for side, output in sides.items():
            driver = f"{instance}_drive{side}"
            kinds, inner = {"MOS": 0, "Miller": 0, "wire": 0}, set()
            for words in devices:
                for position in driving(words, instance, side, output):
                    words[position] = driver
                    kinds["MOS" if terminals(words)[1] in MOS else "Miller"] += 1
                    inner.update(terminals(words)[0])
            if not kinds["MOS"] or not kinds["Miller"]:
                raise StabilityError(f"{name}: {output} has {kinds['MOS']} output MOS and {kinds['Miller']} Miller capacitors of {instance}")

            # Put wire capacitance to the drivers' own nets on their side, where a MOS keeps its overlap capacitance
            inner -= {driver, *SUPPLIES}
            for words in devices:
                if words[0][0] in "cC" and output in words[1:3] and inner & set(words[1:3]):
                    words[words.index(output)] = driver
                    kinds["wire"] += 1
            print(f"{name}: {instance} drives {output} by {kinds['MOS']} MOS, {kinds['Miller']} Miller capacitors "
                  f"and {kinds['wire']} wire capacitances", flush=True)
            probes += probe(instance, side, driver, output)
    return "\n".join([" ".join(words) for words in lines[:-1]] + probes + [" ".join(lines[-1])]), list(amplifiers)


def probe_cells(folder):
    """The chain with every op-amp's outputs opened by a probe, as a file, and the probes."""
    cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    chain = testbench.direct_text("bb_chain")[0]
    texts, probes = [], []
    for place, cell in PLACES:
        text, amplifiers = broken(subcircuit(cells, cell), f"{cell}_probed")
        texts.append(text)
        probes += [(place, instance) for instance in amplifiers]
        chain, count = re.subn(rf"(?im)^(x{place[1:]}\s.*\s){cell}\s*$", rf"\g<1>{cell}_probed", chain)
        if count != 1:
            raise StabilityError(f"bb_chain has no single instance {place} of {cell}")
    chain = re.sub(r"(?im)^\.subckt\s+bb_chain\b", ".subckt bb_chain_probed", chain)
    path = pathlib.Path(folder) / "probed.spice"
    path.write_text("* chain with op-amp probes\n" + "\n\n".join(texts + [chain]) + "\n")
    return path, probes


def injections(place, instance, kind):
    """alter lines that inject 1 V or 1 A on the probe's positive side, and the line that clears it.

    The blocks are symmetric, so this one injection holds a differential part of 1 and a
    common-mode part of 1/2 (a sum of 1), and both loops are read from the same two runs."""
    name = f"@{kind}.xdut.{place}.{kind}{instance}_probep[acmag]"
    return [f"alter {name} = 1"], [f"alter {name} = 0"]


def control(probes, name):
    lines = ["set num_threads=1", "set appendwrite", testbench.FROM_NODESETS]
    for place, instance in probes:
        vectors = [f"v(xdut.{place}.{instance}_drive{side})" for side in "pn"]
        vectors += [f"i(v.xdut.{place}.v{instance}_probe{side})" for side in "pn"]
        for kind in ("v", "i"):
            setting, clear = injections(place, instance, kind)
            lines += setting + [f"ac dec {POINTS} {STARTS.get(place, START):g} {STOP:g}", f"write {name}.raw {' '.join(vectors)}"] + clear
    return "\n".join(lines)


def loop_gain(voltage, current, place, instance, mode):
    """Middlebrook's double injection, T = (Tv Ti - 1) / (Tv + Ti + 2), in one mode."""
    sign = -1 if mode == "diff" else 1

    def pair(plot, positive, negative):
        return plot.vector(positive) + sign * plot.vector(negative)

    # In either mode the injection is 1 (a difference of 1, or a sum of 1)
    driver = pair(voltage, f"v(xdut.{place}.{instance}_drivep)", f"v(xdut.{place}.{instance}_driven)")
    tv = -driver / (driver - 1.0)
    branch = pair(current, f"i(v.xdut.{place}.v{instance}_probep)", f"i(v.xdut.{place}.v{instance}_proben)")
    ti = -branch / (branch + 1.0)
    return voltage.vector("frequency").real, (tv * ti - 1) / (tv + ti + 2)


def crossings(frequency, gain):
    """Every 0 dB crossing of a loop gain, falling or rising, as (phase margin, frequency, direction).

    The phase and the log frequency are interpolated between the two points around each crossing,
    and the margin is taken in (-180, 180]."""
    level = 20 * numpy.log10(numpy.abs(gain))
    found = []
    for index in range(1, len(level)):
        if (level[index - 1] > 0) == (level[index] > 0):
            continue
        fraction = level[index - 1] / (level[index - 1] - level[index])
        logf = math.log(frequency[index - 1]) + fraction * (math.log(frequency[index]) - math.log(frequency[index - 1]))
        step = numpy.angle(gain[index] / gain[index - 1])
        angle = math.degrees(numpy.angle(gain[index - 1]) + fraction * step)
        found.append(((angle + 360) % 360 - 180, math.exp(logf), "falling" if level[index] <= 0 else "rising"))
    if not found:
        raise StabilityError("the loop gain never crosses 0 dB")
    return found


def margin(found):
    """Phase margin at the worst of a loop's 0 dB crossings, as crossings() lists them, and that crossing's frequency."""
    worst = min(found)
    return worst[0], worst[1]


def probed_at(gain, probes):
    """The probes that a run at one gain index injects on."""
    return [(place, instance) for place, instance in probes if gain in PROBED_GAINS[place]]


def coverage(probes):
    """Which op-amps are probed at which gains, for the progress line."""
    groups = []
    for place, _ in PLACES:
        count = sum(probed == place for probed, _ in probes)
        gains = ", ".join(str(testbench.GAINS_DB[gain]) for gain in PROBED_GAINS[place])
        groups.append(f"{place} ({count} op-amp{'s' * (count != 1)}) at {gains} dB")
    return "; ".join(groups)


def chain_body(gain, trim, path, starts, probes, name, loop=1):
    """The probed chain at one gain and trim, with its runs.

    Its input carries no AC part: the injections alone drive the AC runs, or the chain's response
    to its input is read as loop gain."""
    body = testbench.chain(testbench.static_pins(gain, trim, trim, loop), source=QUIET_SOURCE, top="bb_chain_probed",
                           includes=(path, starts))
    return body + f"\n.control\n{control(probes, name)}\n.endc\n"


def runs(probes):
    """Each AC run as (gain index, trim code, dcoc_en level, probes): every gain at both trim ends with the loop
    closed, then the integrator alone with dcoc_en low."""
    planned = []
    for gain in range(len(testbench.GAINS_DB)):
        for trim in TRIM_ENDS:
            planned.append((gain, trim, 1, probed_at(gain, probes)))
    follower = [(place, instance) for place, instance in probes if place == OPEN_LOOP_PLACE]
    if not follower:
        raise StabilityError(f"no op-amp found in {OPEN_LOOP_PLACE}")
    planned.append((0, TRIM_ENDS[0], 0, follower))
    return planned


def main():
    folder = os.environ["SIGNOFF_DIR"]
    point = ngspice.corner()
    path, probes = probe_cells(folder)
    print(f"stab at {point['corner']}: {coverage(probes)}; trim codes {TRIM_ENDS}; {OPEN_LOOP_PLACE} again with dcoc_en low", flush=True)
    worst = {"diff": 360.0, "cm": 360.0}
    starts = {}
    for gain, trim, loop, chosen in runs(probes):
        nominal = testbench.GAINS_DB[gain]
        # A new tap moves the PGA's operating point too far for the last nodesets
        if gain not in starts:
            starts[gain] = testbench.nodesets(folder, gain=gain)
        name = f"stab_gain{gain}_trim{trim}" + ("" if loop else "_loop_open")
        body = chain_body(gain, trim, path, starts[gain], chosen, name, loop)
        plots = raw.read(testbench.simulate(body, folder, name, minutes=5, again=20)).plots
        if len(plots) != 2 * len(chosen):
            raise StabilityError(f"{name}: {len(plots)} AC plots, not {2 * len(chosen)}")
        state = "" if loop else ", dcoc_en low"
        for index, (place, instance) in enumerate(chosen):
            voltage, current = plots[2 * index], plots[2 * index + 1]
            for mode in MODES:
                frequency, gain_curve = loop_gain(voltage, current, place, instance, mode)
                every = crossings(frequency, gain_curve)
                phase_margin, crossing = margin(every)
                worst[mode] = min(worst[mode], phase_margin)
                low = 20 * math.log10(abs(gain_curve[0]))
                listed = ", ".join(f"{pm:.1f} deg at {f / 1e6:.1f} MHz {way}" for pm, f, way in every)
                print(f"{nominal:2d} dB, trim {trim:2d}{state}, {place}.{instance} {mode}: {phase_margin:6.1f} deg at {crossing / 1e6:7.1f} MHz, "
                      f"loop gain {low:5.1f} dB at {frequency[0] / 1e6:g} MHz; crossings: {listed}", flush=True)
                ngspice.printed(f"pm_{mode}_deg", phase_margin)
                ngspice.printed(f"ugf_{mode}_mhz", crossing / 1e6)
    print(f"worst margins: {worst['diff']:.1f} deg differential, {worst['cm']:.1f} deg common mode", flush=True)


if __name__ == "__main__":
    ngspice.bench("stab", main, StabilityError)
