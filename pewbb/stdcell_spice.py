# Standard-cell SPICE netlist writer

import argparse
import json
import os
import re
import sys
from pathlib import Path

KIT_NETLIST = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLY_PINS = {"vdd": "vdd", "vss": "vss"}
SPICE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
LINE_LENGTH = 100


class NetlistError(Exception):
    pass


def default_kit_netlist():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set, so the kit's netlist cannot be found (or pass --kit)")
    return Path(root) / KIT_NETLIST


def read_kit_pins(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the kit's netlist: {error}") from None

    # Join continuation lines
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    # Collect each .subckt pin list
    pins = {}
    for line in lines:
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt":
            continue
        ports = []
        for field in fields[2:]:
            if field.lower() == "params:" or "=" in field:
                break
            ports.append(field)
        pins[fields[1]] = ports
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


def pick_top(design, name):
    modules = design.get("modules", {})
    if name:
        if name not in modules:
            raise NetlistError(f"module {name} is not in the JSON netlist")
        return name, modules[name]

    # Prefer the module Yosys marked as top
    for module_name, module in modules.items():
        flag = str(module.get("attributes", {}).get("top", "0"))
        if flag.strip("0"):
            return module_name, module

    designs = [n for n, m in modules.items() if not m.get("attributes", {}).get("blackbox")]
    if len(designs) != 1:
        raise NetlistError(f"cannot tell the top module among {sorted(designs)}, pass --top")
    return designs[0], modules[designs[0]]


def bus_names(name, wire):
    bits = wire["bits"]
    if len(bits) == 1:
        return [(bits[0], name)]
    offset = int(wire.get("offset", 0))
    width = len(bits)
    named = []
    for position, bit in enumerate(bits):
        index = offset + (width - 1 - position if wire.get("upto") else position)
        named.append((bit, f"{name}{index}"))
    return named


def name_nets(module_name, module):
    names = {}
    ports = []
    netnames = module.get("netnames", {})

    # Name port bits, most significant first
    for port, info in module.get("ports", {}).items():
        if not SPICE_NAME.match(port):
            raise NetlistError(f"port {port} of {module_name} is not a valid SPICE node name")
        wire = dict(netnames.get(port, {}), **info)
        for bit, node in reversed(bus_names(port, wire)):
            if isinstance(bit, str):
                raise NetlistError(f"port bit {node} is tied to constant {bit!r}, map constants with hilomap")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {node} share one net, insert buffers with insbuf")
            names[bit] = node
            ports.append(node)

    # Name the remaining nets, public names first
    hidden = []
    for net, info in netnames.items():
        if info.get("hide_name"):
            hidden.append(info)
            continue
        for bit, node in bus_names(net, info):
            if isinstance(bit, int) and bit not in names and SPICE_NAME.match(node):
                names[bit] = node
    for info in hidden:
        for bit in info["bits"]:
            if isinstance(bit, int) and bit not in names:
                names[bit] = f"net{bit}"

    # Reject clashes, which SPICE would silently short
    seen = {}
    for bit, node in names.items():
        key = node.lower()
        if key in SUPPLY_PINS:
            raise NetlistError(f"net {node} clashes with the supply node {SUPPLY_PINS[key]}")
        if key in seen and seen[key] != bit:
            raise NetlistError(f"two nets of {module_name} would both be named {node}")
        seen[key] = bit
    return names, ports


def cell_lines(module, names, kit_pins, kit_path):
    lines = []
    for number, (cell_name, cell) in enumerate(module.get("cells", {}).items(), start=1):
        kind = cell["type"]
        if kind not in kit_pins:
            raise NetlistError(f"cell {cell_name} is of type {kind}, which {kit_path} does not contain")
        connections = {pin.lower(): (pin, bits) for pin, bits in cell.get("connections", {}).items()}
        kit_lower = {pin.lower() for pin in kit_pins[kind]}
        for pin, _ in connections.values():
            if pin.lower() not in kit_lower:
                raise NetlistError(f"pin {pin} of cell {cell_name} ({kind}) is not on the kit's .subckt line")

        # Follow the kit's pin order
        nodes = []
        for pin in kit_pins[kind]:
            if pin.lower() in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin.lower()])
                continue
            if pin.lower() not in connections:
                raise NetlistError(f"pin {pin} of cell {cell_name} ({kind}) is not connected")
            _, bits = connections[pin.lower()]
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {cell_name} ({kind}) has {len(bits)} bits")
            bit = bits[0]
            if isinstance(bit, str):
                raise NetlistError(
                    f"pin {pin} of cell {cell_name} ({kind}) is tied to constant {bit!r}, "
                    "map constants with hilomap"
                )
            if bit not in names:
                raise NetlistError(f"pin {pin} of cell {cell_name} ({kind}) is on net {bit}, which has no name")
            nodes.append(names[bit])
        lines.append(wrap(f"XU{number}", nodes + [kind]))
    return lines


def wrap(head, fields):
    lines = [head]
    for field in fields:
        if len(lines[-1]) + 1 + len(field) > LINE_LENGTH:
            lines.append("+")
        lines[-1] += " " + field
    return "\n".join(lines)


def write_netlist(json_path, kit_path, top=None):
    try:
        design = json.loads(Path(json_path).read_text())
    except (OSError, ValueError) as error:
        raise NetlistError(f"cannot read the JSON netlist: {error}") from None
    kit_pins = read_kit_pins(kit_path)
    module_name, module = pick_top(design, top)
    names, ports = name_nets(module_name, module)
    cells = cell_lines(module, names, kit_pins, kit_path)

    text = [
        f"* {module_name} standard-cell netlist, generated by pewbb.stdcell_spice from {Path(json_path).name}",
        "",
        wrap(f".subckt {module_name}", list(SUPPLY_PINS.values()) + ports),
        *cells,
        ".ends",
    ]
    return "\n".join(text) + "\n", len(cells)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pewbb.stdcell_spice",
        description="Write a Yosys JSON netlist of kit standard cells as a SPICE subcircuit.",
    )
    parser.add_argument("json", help="netlist written by write_json after mapping")
    parser.add_argument("-o", "--output", help="SPICE file to write (default: standard output)")
    parser.add_argument("--kit", help=f"kit standard-cell netlist (default: $PDK_ROOT/{KIT_NETLIST})")
    parser.add_argument("--top", help="module to write (default: the one Yosys marked as top)")
    args = parser.parse_args(argv)

    try:
        kit_path = Path(args.kit) if args.kit else default_kit_netlist()
        text, count = write_netlist(args.json, kit_path, args.top)
    except NetlistError as error:
        print(f"stdcell_spice: error: {error}", file=sys.stderr)
        return 1

    # Write and report
    if args.output:
        Path(args.output).write_text(text)
        print(f"stdcell_spice: wrote {count} cells to {args.output}", file=sys.stderr)
    else:
        sys.stdout.write(text)
        print(f"stdcell_spice: wrote {count} cells", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
