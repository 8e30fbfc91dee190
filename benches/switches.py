"""Switch on-resistance bench"""

import os
import pathlib
import re

from pewbb import ngspice, raw

# Switch gates are driven by these nets, or by their inverted copies
SELECTS = re.compile(r"(?i)^(t|tb|sel|selb|lead|leadb)\d$")
CELLS = ("bb_capdac", "bb_pga")
# Channel levels over the op-amps' common modes, as fractions of vdd
LEVELS = (0.50, 0.56, 0.62)
PROBE_VOLTS = 1e-3


class SwitchError(Exception):
    pass


def switches(text, cell):
    """{(node, node): [nmos words, pmos words]} of the select-driven transmission gates in one cell."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", text)
    if not match:
        raise SwitchError(f"the netlist has no .subckt {cell}")
    found = {}
    for line in match[0].replace("\n+", " ").split("\n"):
        words = line.split()
        if len(words) < 6 or words[0][0] not in "xXmM" or not re.match(r"sg13_lv_[np]mos", words[5]):
            continue
        drain, gate, source = words[1:4]
        if SELECTS.match(gate) and not {drain, source} & {"vdd", "vss"}:
            found.setdefault(tuple(sorted((drain, source))), []).append(words)
    # Keep transmission gates; a lone device is a hold, whose resistance does not matter
    gates = {key: devices for key, devices in found.items() if sorted(words[5] for words in devices) == ["sg13_lv_nmos", "sg13_lv_pmos"]}
    if not gates:
        raise SwitchError(f"{cell} has no transmission gate")
    return gates


def deck(groups, level):
    """Each switch between a node held at the level and one 1 mV away, gates on."""
    lines = [f"vlevel level 0 {{{level}*vdd}}", "vsupply supply 0 {vdd}"]
    names = []
    for index, (key, devices) in enumerate(groups):
        lines.append(f"vprobe{index} far{index} level {PROBE_VOLTS}")
        for position, words in enumerate(devices):
            model = words[5]
            on = "supply" if "nmos" in model else "0"
            bulk = "0" if "nmos" in model else "supply"
            lines.append(f"xs{index}_{position} far{index} {on} level {bulk} {' '.join(words[5:])}")
        names.append(f"i(vprobe{index})")
    lines += [".control", "set num_threads=1", "op", f"write switches.raw {' '.join(names)}", ".endc"]
    return "\n".join(lines)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    point = ngspice.corner()
    text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    groups = [(f"{cell}/{'+'.join(words[0] for words in devices)}", devices)
              for cell in CELLS for devices in switches(text, cell).values()]
    print(f"switches at {point['corner']}: {len(groups)} switches", flush=True)
    worst = {}
    for level in LEVELS:
        plot = raw.read(ngspice.run(deck(groups, level), folder, "switches")).plot("operating")
        for index, (name, _) in enumerate(groups):
            current = abs(plot.vector(f"i(vprobe{index})")[0])
            if current == 0:
                raise SwitchError(f"{name} passes no current")
            worst[name] = max(worst.get(name, 0), PROBE_VOLTS / current)
    for name, ohms in worst.items():
        print(f"{name}: {ohms:.0f} Ohm", flush=True)
        ngspice.printed("ron_ohm", ohms)


if __name__ == "__main__":
    ngspice.bench("switches", main, SwitchError)
