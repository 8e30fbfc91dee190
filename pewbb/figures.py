"""Datasheet figures table"""

import argparse
import csv
import pathlib
import sys
import tomllib

from .worst import worst

SOURCES = {
    "model": "model, block figures from the schematic and extracted blocks",
    "ctrl_sim": "RTL and synthesised netlist in Icarus",
    "ctrl_flow": "routed logic in OpenROAD",
}


class FiguresError(Exception):
    pass


def read_config(path):
    """A configuration with its included files merged: corners, rows, benches and drawn cells."""
    path = pathlib.Path(path)
    try:
        text = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FiguresError(f"cannot read {path}: {error}") from None
    merged = {"corner": [], "spec": [], "bench": [], "cell": []}
    include = text.get("include")
    if include:
        included = read_config(include)
        for key in merged:
            merged[key] += included[key]
    for key in merged:
        merged[key] += text.get(key, [])
    library = text.get("library", {})
    if library.get("extracted"):
        merged["cell"] += [{"name": name, "extracted": library["extracted"]} for name in library.get("cells", [])]
    return merged


def read_values(path):
    """Rows of signoff's values.csv as {(row, corner): ([values], netlist)}, samples under their corner."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FiguresError(f"cannot read {path}: {error}") from None
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
        raise FiguresError(f"{path} has no row, where, value and netlist columns")
    values = {}
    for number, record in enumerate(reader, start=2):
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise FiguresError(f"{path} line {number}: value {record['value']!r} is not a number") from None
        corner = record["where"].split(" sample ")[0]
        found, _ = values.setdefault((record["row"], corner), ([], record["netlist"]))
        found.append(value)
    if not values:
        raise FiguresError(f"{path} holds no figures")
    return values


def limit(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}"
    elif "min" in spec:
        text = f"at least {spec['min']:g}"
    elif "max" in spec:
        text = f"at most {spec['max']:g}"
    else:
        raise FiguresError(f"row {spec.get('name')} has no min or max")
    return f"{text} {unit}".strip()


def shown(spec, found):
    """The worst value against the row's limit, or the range where the row bounds both sides."""
    labelled = {index: value for index, value in enumerate(found)}
    if "min" in spec and "max" in spec:
        low, high = worst(labelled, "min")[1], worst(labelled, "max")[1]
        return f"{low:.4g} to {high:.4g}" if low != high else f"{low:.4g}"
    return f"{worst(labelled, 'min' if 'min' in spec else 'max')[1]:.4g}"


def source(spec, netlist, config):
    bench = spec["figure"].split(".", 1)[0]
    if bench in SOURCES:
        return SOURCES[bench]
    drawn = {cell["name"] for cell in config["cell"] if cell.get("extracted")}
    entry = next((entry for entry in config["bench"] if entry["name"] == bench), {})
    # A deck is given every cell, so it holds the drawn ones too
    cells = entry.get("cell", drawn if "deck" in entry else [])
    cells = [cells] if isinstance(cells, str) else cells
    extracted = sorted(drawn & set(cells))
    if extracted and netlist != "extracted":
        return f"extracted {', '.join(extracted)}, schematic of the rest"
    return netlist


def table(config, values):
    corners = [corner["name"] for corner in config["corner"]]
    header = ["Row", "Limit"] + corners + ["Source"]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines += [f"   * - {header[0]}"] + [f"     - {cell}" for cell in header[1:]]
    missing = []
    for spec in config["spec"]:
        name = spec["name"]
        cells = [name + (" (stretch)" if spec.get("stretch") else ""), limit(spec)]
        netlists = set()
        for corner in corners:
            if (name, corner) in values:
                found, netlist = values[(name, corner)]
                cells.append(shown(spec, found))
                netlists.add(netlist)
            elif corner in spec.get("corners", corners[:1] if "samples" in spec else corners):
                cells.append("not run")
                missing.append(f"{name} at {corner}")
            else:
                cells.append("")
        cells.append(source(spec, sorted(netlists)[0], config) if netlists else "")
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n", missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pewbb.figures", description="Write signoff's figures as the datasheet's table.")
    parser.add_argument("config", help="signoff configuration")
    parser.add_argument("values", help="values.csv that signoff run left")
    parser.add_argument("--run", required=True, help="the run that made the values, for the table's caption")
    parser.add_argument("-o", "--output", required=True, help="reStructuredText file to write")
    args = parser.parse_args(argv)
    try:
        config = read_config(args.config)
        text, missing = table(config, read_values(args.values))
    except FiguresError as error:
        print(f"figures: error: {error}", file=sys.stderr)
        return 1
    for item in missing:
        print(f"figures: {item} has no value", flush=True)
    caption = f".. Generated by pewbb.figures from {args.run}. Edit the generator, not this file.\n\n"
    pathlib.Path(args.output).write_text(caption + text)
    print(f"figures: wrote {args.output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
