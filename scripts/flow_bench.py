"""Flow bench: gm_search through the stock OpenROAD flow on sky130hd, violations and worst slack."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "gm_search"
CORNERS = ("slow", "fast")
SLACKS = tuple(f"{check}_{corner}_ns" for corner in CORNERS for check in ("setup", "hold"))

# metric in the flow's stage record, and the name printed for it
ROUTE_METRICS = {
    "detailedroute__route__drc_errors": "route_drc",
    "detailedroute__antenna__violating__nets": "antenna_nets",
}
FINISH_METRICS = {
    "finish__timing__drv__max_slew": "max_slew",
    "finish__timing__drv__max_cap": "max_cap",
    "finish__timing__drv__max_fanout": "max_fanout",
}
TOOLS = ("make", "yosys", "openroad", "klayout")


class FlowError(RuntimeError):
    """The flow did not run, or one of its reports is missing or unreadable."""


def read_metrics(text, names, source):
    """Integer counts from a stage's JSON record, each renamed as in names."""
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source} is not JSON: {error}") from error
    if not isinstance(record, dict):
        raise FlowError(f"{source} is not a record of metrics")
    counts = {}
    for metric, name in names.items():
        if metric not in record:
            raise FlowError(f"{source} has no {metric}")
        value = record[metric]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{source}: {metric} is not a count: {value!r}")
        counts[name] = value
    return counts


def count_drc_items(text, source):
    """Markers in a KLayout report database."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"{source} is not a report database: {error}") from error
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise FlowError(f"{source} has no list of items")
    return len(items.findall("item"))


def read_slacks(log):
    """Worst setup and hold slack at each corner, from the slack script's printed lines."""
    slacks = {}
    for name in SLACKS:
        values = re.findall(rf"^{name} = (.*)$", log, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"{name} is printed {len(values)} times, not once")
        try:
            value = float(values[0])
        except ValueError as error:
            raise FlowError(f"{name} is not a number: {values[0]!r}") from error
        # OpenSTA reports an unconstrained check as a slack near 1e30.
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{name} = {values[0]} means no path was timed")
        slacks[name] = value
    return slacks


def worst_slack(slacks):
    """Name and value of the smallest slack."""
    name = min(slacks, key=slacks.get)
    return name, slacks[name]


def tool(name):
    if shutil.which(name) is None:
        raise FlowError(f"{name} is not installed")


def make(folder, targets, log_name, extra=()):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={folder}", "NUM_CORES=2", *extra, *targets]
    result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / log_name).write_text(output)
    if result.returncode != 0:
        print(output[-3000:], file=sys.stderr)
        raise FlowError(f"make {' '.join(targets)} failed (exit {result.returncode}),"
                        f" log in {folder / log_name}")
    return result.stdout


def read_file(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def run_flow(folder):
    for name in TOOLS:
        tool(name)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not Path(pdk, "sky130A").is_dir():
        raise FlowError("PDK_ROOT does not hold sky130A")

    # A hand run reuses build/flow, and make would keep stale stages.
    folder.mkdir(parents=True, exist_ok=True)
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / part, ignore_errors=True)

    make(folder, ["finish", "drc"], "flow.log")
    slack_log = make(folder, ["run"], "slack.log", [f"RUN_SCRIPT={FLOW / 'slack.tcl'}"])

    stage = f"sky130hd/{DESIGN}/base"
    logs = folder / "logs" / stage
    reports = folder / "reports" / stage
    counts = {}
    counts.update(read_metrics(read_file(logs / "5_2_route.json"), ROUTE_METRICS, "5_2_route.json"))
    counts["klayout_drc"] = count_drc_items(read_file(reports / "6_drc.lyrdb"), "6_drc.lyrdb")
    counts.update(read_metrics(read_file(logs / "6_report.json"), FINISH_METRICS, "6_report.json"))
    return counts, read_slacks(slack_log)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    started = time.monotonic()
    before = os.times()
    try:
        counts, slacks = run_flow(folder)
    except (FlowError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1
    after = os.times()
    cpu = (after.children_user - before.children_user
           + after.children_system - before.children_system)

    for name, count in counts.items():
        print(f"{name} = {count}")
    print(f"violations = {sum(counts.values())}")
    for name, value in slacks.items():
        print(f"{name} = {value:.4f}")
    name, value = worst_slack(slacks)
    print(f"slack_ns = {value:.4f}")
    wall = time.monotonic() - started
    print(f"worst slack from {name}, flow took {cpu:.0f} s CPU and {wall:.0f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
