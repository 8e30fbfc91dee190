"""ngspice batch runs"""

import math
import os
import pathlib
import re
import shutil
import subprocess

LOG_FAILURES = (
    "timestep too small",
    "simulation(s) aborted",
    "no such vector",
    "can't evaluate",
    "undefined parameter",
    "could not find a valid modelname",
    "too few parameters",
    "too many parameters",
    "is not available or has zero length",
)

KIT = "ihp-sg13g2"


class SimulationError(Exception):
    pass


def _environment(name):
    value = os.environ.get(name)
    if value is None or value.strip() == "":
        raise SimulationError(f"environment variable {name} is not set")
    return value.strip()


def corner():
    """The signoff corner from the environment."""
    values = {
        "corner": _environment("SIGNOFF_CORNER"),
        "process": _environment("SIGNOFF_PROCESS"),
    }
    for key, name in (("vdd", "SIGNOFF_VDD"), ("temp", "SIGNOFF_TEMP")):
        text = _environment(name)
        try:
            values[key] = float(text)
        except ValueError:
            raise SimulationError(f"{name}={text!r} is not a number") from None
    return values


def printed(name, value):
    """Print a figure as "name = 1.2345e+00" for signoff."""
    if not re.fullmatch(r"[A-Za-z0-9_.]+", name):
        raise ValueError(f"figure name {name!r} must be a plain word")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"figure {name} is {value}, not a finite number")
    print(f"{name} = {value:.4e}", flush=True)


def _offending_line(log):
    for line in log.splitlines():
        if line.startswith(("Error", "error")):
            return line
        lowered = line.lower()
        if any(pattern in lowered for pattern in LOG_FAILURES):
            return line
    return None


def run(body, folder, name, minutes=10):
    """Run folder/name.sp in ngspice batch mode and return its raw file."""
    if not re.fullmatch(r"[A-Za-z0-9_.-]+", name):
        raise SimulationError(f"deck name {name!r} must be a plain word")
    if minutes <= 0:
        raise SimulationError(f"time-out of {minutes} minutes")
    header = _environment("SIGNOFF_HEADER")
    netlist = _environment("SIGNOFF_NETLIST")

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    raw = folder / f"{name}.raw"

    # Write the deck
    lines = [
        f"{name} bench",
        f".include {pathlib.Path(header).resolve()}",
        f".include {pathlib.Path(netlist).resolve()}",
        body.rstrip(),
    ]
    if not re.search(r"^\s*\.end\s*$", body, flags=re.MULTILINE | re.IGNORECASE):
        lines.append(".end")
    deck.write_text("\n".join(lines) + "\n")

    # Copy the kit's .spiceinit into the folder when signoff gave none, because
    # the kit's MOS models are loaded as OSDI modules from that file.
    environment = dict(os.environ)
    pdk_root = os.environ.get("PDK_ROOT")
    if pdk_root and not os.environ.get("SPICE_USERINIT_DIR"):
        environment["PDK"] = KIT
        spiceinit = pathlib.Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
        if spiceinit.is_file() and not (folder / ".spiceinit").exists():
            shutil.copyfile(spiceinit, folder / ".spiceinit")

    # Remove a stale raw file
    if raw.exists():
        raw.unlink()

    # Run ngspice
    try:
        with open(log_path, "w") as log_file:
            result = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=folder, env=environment,
                stdout=log_file, stderr=subprocess.STDOUT, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice ran longer than {minutes} minutes "
                              f"(log {log_path})") from None
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the PATH") from None

    # Check the log and the raw file
    log = log_path.read_text(errors="replace")
    offending = _offending_line(log)
    if offending is not None:
        raise SimulationError(f"{deck}: {offending.strip()} (log {log_path})")
    if result.returncode != 0:
        tail = " | ".join(log.strip().splitlines()[-3:])
        raise SimulationError(f"{deck}: ngspice exited with {result.returncode}: "
                              f"{tail} (log {log_path})")
    if not raw.is_file():
        raise SimulationError(f"{deck}: no raw file {raw.name} was written "
                              f"(log {log_path})")
    return raw


def bench(name, main, *failures):
    """Run a bench's main(), and exit non-zero with the reason when it fails."""
    import sys

    try:
        main()
    except (SimulationError, ValueError, KeyError, *failures) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)
