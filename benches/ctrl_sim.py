"""Gain register bench in Icarus"""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ctrl_tb.sv"
NETLIST = ROOT / "build" / "ctrl" / "bb_ctrl.v"
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
FIGURES = ("loads", "fails", "x_after_reset")
# Every code in each of the bench's four orders
LEAST_LOADS = 32
MINUTES = 1

STEP = re.compile(r"step [a-z ]+")
ERROR = re.compile(r"error: .+")
FIGURE = re.compile(r"([a-z_]+) = (\d+)")


class BenchError(Exception):
    pass


def parse(text):
    """Figures and error lines of the testbench's output, refusing any line it does not print."""
    figures, errors = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or STEP.fullmatch(line):
            continue
        if ERROR.fullmatch(line):
            errors.append(line)
            continue
        match = FIGURE.fullmatch(line)
        if not match or match[1] not in FIGURES:
            raise BenchError(f"line {number} of the testbench's output is not understood: {line!r}")
        if match[1] in figures:
            raise BenchError(f"the testbench printed {match[1]} twice")
        figures[match[1]] = int(match[2])

    # Check that the run ended and agrees with itself
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"the testbench printed no {', '.join(missing)}, so it did not finish")
    if figures["fails"] != len(errors):
        raise BenchError(f"the testbench counted {figures['fails']} fails but printed {len(errors)} errors")
    if figures["loads"] < LEAST_LOADS:
        raise BenchError(f"the testbench loaded {figures['loads']} codes, fewer than {LEAST_LOADS}")
    return figures, errors


def run(command, folder, label):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{label} ran longer than {MINUTES} minutes") from None
    if result.returncode != 0:
        raise BenchError(f"{label} exited with {result.returncode}: {(result.stderr or result.stdout).strip()}")
    return result


def designs():
    """The RTL, and the synthesised netlist on the kit's cell models, each as its Verilog sources."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit's cell models can't be found")
    models = [pathlib.Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog" / name for name in CELL_MODELS]
    sources = {"rtl": [ROOT / "rtl" / "bb_ctrl.sv"], "netlist": [NETLIST, *models]}
    for path in (BENCH, *sources["rtl"], *sources["netlist"]):
        if not path.is_file():
            raise BenchError(f"{path} is missing (make ctrl writes the netlist)")
    return sources


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl_sim")
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")

    # Run the same bench on the RTL and on the netlist that the chain simulates
    for label, sources in designs().items():
        print(f"ctrl_sim: compiling the bench with the {label}", flush=True)
        image = folder / f"ctrl_tb_{label}.vvp"
        # The kit's cell models hold timing paths that Icarus skips with a warning
        warnings = ["-Wall"] if label == "rtl" else []
        run(["iverilog", "-g2012", *warnings, "-Wno-timescale", "-o", str(image), str(BENCH), *map(str, sources)], folder, f"iverilog ({label})")

        result = run(["vvp", "-n", str(image)], folder, f"vvp ({label})")
        (folder / f"ctrl_tb_{label}.log").write_text(result.stdout)
        figures, errors = parse(result.stdout)
        for line in errors:
            print(f"ctrl_sim: {label}: {line}", flush=True)
        print(f"ctrl_sim: {label}: {figures['loads']} codes loaded", flush=True)
        print(f"fails = {figures['fails']}", flush=True)
        print(f"x_after_reset = {figures['x_after_reset']}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"ctrl_sim failed: {error}", file=sys.stderr)
        sys.exit(1)
