"""Merged extraction"""

import argparse
import collections
import pathlib
import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise MergeError(f"{text!r} is not a number")
    return float(match[1]) * SCALE[match[2]]


def parameters(words):
    found = {}
    for word in words:
        if "=" not in word:
            raise MergeError(f"{word!r} is not a parameter")
        key, value = word.split("=", 1)
        found[key.lower()] = value
    return found


def subcircuit(text):
    """The header and the body lines of the one .subckt in an extracted netlist."""
    text = re.sub(r"\n\+", " ", text)
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise MergeError(f"expected one .subckt and one .ends, found {len(starts)} and {len(ends)}")
    return lines[starts[0]], lines[starts[0] + 1:ends[0]]


def merge(text):
    """The netlist with parallel fingers and units merged, fully shorted dummies dropped, and
    wiring capacitance between the same two nets summed. Returns (netlist, counts)."""
    header, body = subcircuit(text)
    mos = collections.OrderedDict()
    capacitors = collections.OrderedDict()
    wiring = collections.OrderedDict()
    kept = []
    counts = collections.Counter()

    for line in body:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        kind = words[0][0].upper()

        # Transistors by model, gate, bulk, length and channel ends
        if kind == "X" and len(words) >= 6 and words[5] in MOS:
            drain, gate, source, bulk = words[1:5]
            found = parameters(words[6:])
            counts["mos in"] += 1
            if drain == gate == source == bulk:
                counts["dummies"] += 1
                continue
            key = (words[5], gate, bulk, found.get("l"), tuple(sorted((drain, source))))
            entry = mos.setdefault(key, {"fingers": 0, **{name: 0.0 for name in SUMMED}, "ends": (drain, source)})
            entry["fingers"] += int(number(found.get("ng", "1")))
            for name in SUMMED:
                entry[name] += number(found.get(name, "0"))

        # MIM units by plates and size
        elif kind == "X" and len(words) >= 4 and words[3] == "cap_cmim":
            top, bottom = words[1:3]
            found = parameters(words[4:])
            counts["cmim in"] += 1
            if top == bottom:
                counts["dummies"] += 1
                continue
            key = (top, bottom, found.get("w"), found.get("l"))
            capacitors[key] = capacitors.get(key, 0) + int(number(found.get("m", "1")))

        # Resistor strips, dropped only when both ends sit on one net
        elif kind == "X" and len(words) >= 5 and words[4] == "rppd":
            counts["rppd"] += 1
            if words[1] == words[2]:
                counts["dummies"] += 1
                continue
            kept.append(line)

        # Wiring capacitance summed over each pair of nets
        elif kind == "C" and len(words) == 4:
            pair = tuple(sorted(words[1:3]))
            wiring[pair] = wiring.get(pair, 0.0) + number(words[3])
            counts["wiring in"] += 1

        elif kind == "R" and words[0].lower().startswith("rfloat"):
            kept.append(line)

        else:
            raise MergeError(f"unknown line in the extracted netlist: {line!r}")

    if not counts["mos in"]:
        raise MergeError("the netlist holds no transistor")

    # Write the merged devices
    out = [header]
    for index, ((model, gate, bulk, length, _), entry) in enumerate(mos.items()):
        drain, source = entry["ends"]
        sizes = " ".join(f"{name}={entry[name]:.6g}" for name in SUMMED)
        out.append(f"XM{index} {drain} {gate} {source} {bulk} {model} l={length} ng={entry['fingers']} {sizes}")
    for index, ((top, bottom, width, length), units) in enumerate(capacitors.items()):
        out.append(f"XC{index} {top} {bottom} cap_cmim w={width} l={length} m={units}")
    out += kept
    for index, ((first, second), farads) in enumerate(wiring.items()):
        out.append(f"CW{index} {first} {second} {farads:.6g}")
    out.append(".ends")
    counts["mos out"] = len(mos)
    counts["cmim out"] = len(capacitors)
    counts["wiring out"] = len(wiring)
    return "\n".join(out) + "\n", counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge an extracted netlist's fingers and units")
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    options = parser.parse_args(argv)
    try:
        text, counts = merge(pathlib.Path(options.netlist).read_text())
    except (OSError, MergeError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    pathlib.Path(options.output).write_text(f"* {options.netlist} merged by pewbb.merge\n" + text)
    print(f"merge: {counts['mos in']} transistors into {counts['mos out']}, {counts['cmim in']} MIM units into "
          f"{counts['cmim out']}, {counts['wiring in']} wiring capacitors into {counts['wiring out']}, "
          f"{counts['dummies']} dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
