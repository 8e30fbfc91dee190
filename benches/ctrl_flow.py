"""Gain register through the stock OpenROAD flow"""

import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "rtl" / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "bb_ctrl"
MINUTES = 15
# Two decimals in the report against the metric's full value
REPORT_ROUNDING = 0.006

SECTION = re.compile(r"(?m)^finish report_checks -path_delay (min|max)\n-+\n(.*?)(?=^=+$|\Z)", re.S)
CORNER = re.compile(r"(?m)^Corner: (\S+)$")
SLACK = re.compile(r"(?m)^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")


class FlowError(Exception):
    pass


def worst_paths(report):
    """Slack and corner of the worst path that the final report lists for hold (min) and setup (max)."""
    worst = {}
    for kind, body in SECTION.findall(report):
        if kind in worst:
            raise FlowError(f"the report holds two sections of report_checks -path_delay {kind}")
        paths = [path for path in re.split(r"(?m)^Startpoint: ", body)[1:]]
        if not paths:
            raise FlowError(f"report_checks -path_delay {kind} lists no path")
        found = []
        for path in paths:
            corners, slacks = CORNER.findall(path), SLACK.findall(path)
            if len(corners) != 1 or len(slacks) != 1:
                raise FlowError(f"a {kind} path in the report has {len(corners)} corners and {len(slacks)} slacks, not one each")
            slack, verdict = float(slacks[0][0]), slacks[0][1]
            if (verdict == "VIOLATED") != (slack < 0):
                raise FlowError(f"a {kind} path reads {slack} ns but is marked {verdict}")
            found.append((slack, corners[0]))
        worst[kind] = min(found)
    missing = {"min", "max"} - set(worst)
    if missing:
        raise FlowError(f"the report has no report_checks -path_delay {' or '.join(sorted(missing))}")
    return worst


def metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"the flow's metrics hold no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"the flow's metric {key} is {value!r}, not a number")
    return float(value)


def route_violations(metrics, report):
    """Violations after detailed routing, from the route step's metrics and its DRC report, which must agree."""
    count = metric(metrics, "detailedroute__route__drc_errors")
    if count != int(count) or count < 0:
        raise FlowError(f"the router reports {count} violations")
    listed = len(re.findall(r"(?m)^\s*violation type:", report))
    if listed != count:
        raise FlowError(f"the router's metrics give {int(count)} violations and its DRC report lists {listed}")
    return int(count)


def timing(metrics, report):
    """Worst setup and hold slack over both corners, each with the corner of its path in the report."""
    worst = worst_paths(report)
    result = {}
    for name, kind, key in (("setup", "max", "finish__timing__setup__ws"), ("hold", "min", "finish__timing__hold__ws")):
        slack = metric(metrics, key)
        listed, corner = worst[kind]
        if abs(listed - slack) > REPORT_ROUNDING:
            raise FlowError(f"the worst {name} slack is {slack:.4f} ns in the metrics and {listed:.2f} ns in the report")
        result[name] = (slack, corner)
    return result


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read the flow's {path.name}: {error}") from None


def read_metrics(path):
    try:
        return json.loads(read(path))
    except ValueError as error:
        raise FlowError(f"{path.name} is not JSON: {error}") from None


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")

    # Start from an empty work folder, so that no report of an earlier run is read
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl_flow") / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Run the flow on one thread, which takes less CPU time than many on a block this small
    print(f"ctrl_flow: running the flow on {DESIGN} in {work}", flush=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1"]
    log = work / "flow.log"
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise FlowError(f"the flow ran longer than {MINUTES} minutes (log {log})") from None
    if result.returncode != 0:
        tail = " | ".join(read(log).strip().splitlines()[-3:])
        raise FlowError(f"the flow exited with {result.returncode}: {tail} (log {log})")

    # Read the final timing and the router's count
    place = pathlib.Path(PLATFORM, DESIGN, "base")
    slacks = timing(read_metrics(work / "logs" / place / "6_report.json"), read(work / "reports" / place / "6_finish.rpt"))
    violations = route_violations(read_metrics(work / "logs" / place / "5_2_route.json"), read(work / "reports" / place / "5_route_drc.rpt"))
    for name, (slack, corner) in slacks.items():
        print(f"ctrl_flow: worst {name} slack {slack:.3f} ns at the {corner} corner", flush=True)
    print(f"setup_slack_ns = {slacks['setup'][0]:.4f}", flush=True)
    print(f"hold_slack_ns = {slacks['hold'][0]:.4f}", flush=True)
    print(f"route_violations = {violations}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"ctrl_flow failed: {error}", file=sys.stderr)
        sys.exit(1)
