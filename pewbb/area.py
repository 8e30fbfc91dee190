"""Block area estimate from devices"""

import argparse
import pathlib
import sys

from . import testbench, units

# Gate length plus the shared source or drain strip beside each finger
DIFFUSION_UM = 0.6
CELLS = ("bb_ota", "bb_ota1", "bb_ota2", "bb_capdac", "bb_bias", "bb_pga", "bb_bq2", "bb_dcoc", "bb_bq1")


class AreaError(Exception):
    pass


def number(word):
    return units.spice_number(word, AreaError)


def subcircuits(text):
    """Each .subckt's instance lines, continuation lines joined."""
    blocks, current = {}, None
    for line in testbench.xschem_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = blocks.setdefault(words[1], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "xX":
            current.append(words)
    if not blocks:
        raise AreaError("the netlist holds no .subckt")
    return blocks


def device_um2(words):
    """Drawn area of one kit device in um2, or None for a subcircuit of the project."""
    values = dict(word.lower().split("=", 1) for word in words if "=" in word)
    model = next((word.lower() for word in words[1:] if "=" not in word and word.lower().startswith(("sg13_", "rppd", "cap_", "cparasitic"))), None)
    if model is None:
        return None
    count = number(values.get("m", "1"))
    # Skip wire loads, which draw nothing
    if model == "cparasitic":
        return 0.0
    width, length = number(values.get("w", "0")) * 1e6, number(values.get("l", "0")) * 1e6
    if model.startswith("sg13_lv_"):
        return count * width * (length + DIFFUSION_UM)
    if model in ("rppd", "cap_cmim"):
        return count * width * length
    raise AreaError(f"device model {model} has no area rule")


def block_um2(name, blocks, seen=()):
    if name not in blocks:
        raise AreaError(f"subcircuit {name} is not in the netlist")
    if name in seen:
        raise AreaError(f"subcircuit {name} instantiates itself")
    total = 0.0
    for words in blocks[name]:
        area = device_um2(words)
        if area is None:
            child = next(word for word in reversed(words) if "=" not in word)
            area = block_um2(child, blocks, (*seen, name))
        total += area
    return total


def estimate(folder, reference, reference_um2):
    sums = {}
    for cell in CELLS:
        path = pathlib.Path(folder) / f"{cell}.spice"
        try:
            text = path.read_text()
        except OSError as error:
            raise AreaError(f"cannot read {path}: {error}") from None
        sums[cell] = block_um2(cell, subcircuits(text))
    if not sums[reference] > 0:
        raise AreaError(f"{reference} holds no device area")
    factor = reference_um2 / sums[reference]
    return sums, factor


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pewbb.area", description="Estimate each block's area from its devices, scaled by a drawn block's.")
    parser.add_argument("--netlists", default="build/sch", help="folder of the schematic netlists")
    parser.add_argument("--reference", default="bb_bq1", help="the drawn block")
    parser.add_argument("--reference-um2", type=float, required=True, help="the drawn block's area in um2")
    args = parser.parse_args(argv)
    try:
        sums, factor = estimate(args.netlists, args.reference, args.reference_um2)
    except AreaError as error:
        print(f"area: error: {error}", file=sys.stderr)
        return 1
    print(f"area: drawn over device area of {args.reference} is {factor:.2f}")
    for cell, total in sums.items():
        print(f"{cell}: devices {total:,.0f} um2, estimate {total * factor:,.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
