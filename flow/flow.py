#!/usr/bin/env python3
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
STAGES = "sky130hd/guisca_ctrl/base"
CORNERS = ("slow", "fast")
TIMEOUT = 12 * 60
LONGEST_SLACK = 1000.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# report readers

def route_violations(route_log, route_drc):
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", route_log, re.MULTILINE)
    if not counts:
        raise FlowError("the detailed route log has no violation count")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise FlowError(f"unreadable violation count in the detailed route log: {counts[-1]!r}")
    listed = 0
    for line in route_drc.splitlines():
        if line.startswith("violation type"):
            if not re.fullmatch(r"violation type: \S.*", line):
                raise FlowError(f"unreadable line in the route DRC report: {line!r}")
            listed += 1
    if listed != int(counts[-1]):
        raise FlowError(f"the detailed route log counts {counts[-1]} violations, its DRC report lists {listed}")
    return listed


def antenna_violations(route_log):
    counts = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations\.", route_log)
    if not counts:
        raise FlowError("the detailed route log has no antenna count")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise FlowError(f"unreadable antenna count: {counts[-1]!r}")
    return int(counts[-1])


def layout_violations(database):
    try:
        root = ElementTree.fromstring(database)
    except ElementTree.ParseError as error:
        raise FlowError(f"unreadable KLayout DRC database: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("the KLayout DRC database has no items")
    return len(items.findall("item"))


def worst_slacks(report):
    sections = {}
    current = None
    for line in report.splitlines():
        header = re.fullmatch(r"== corner (\S+) (max|min)", line.strip())
        if header:
            current = header.groups()
            if current in sections:
                raise FlowError(f"section {' '.join(current)} appears twice in the slack report")
            sections[current] = []
            continue
        if "slack (" not in line:
            continue
        found = re.fullmatch(rf"\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*", line)
        if not found or current is None:
            raise FlowError(f"unreadable line in the slack report: {line.strip()!r}")
        value = float(found.group(1))
        if abs(value) >= LONGEST_SLACK:
            raise FlowError(f"slack {value} at {' '.join(current)} is no constrained path")
        if (value < 0) != (found.group(2) == "VIOLATED"):
            raise FlowError(f"slack {value} at {' '.join(current)} is marked {found.group(2)}")
        sections[current].append(value)
    figures = {}
    for corner in CORNERS:
        for side, check in (("max", "setup"), ("min", "hold")):
            values = sections.get((corner, side))
            if values is None:
                raise FlowError(f"the slack report has no section for {corner} {side}")
            if not values:
                raise FlowError(f"the slack report has no path at {corner} {side}")
            figures[f"{check}_slack_{corner}_ns"] = min(values)
    return figures


def power_mw(report):
    totals = [line for line in report.splitlines() if line.split()[:1] == ["Total"]]
    if len(totals) != 1:
        raise FlowError(f"the power report has {len(totals)} Total rows")
    found = re.fullmatch(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%", totals[0].strip())
    if not found:
        raise FlowError(f"unreadable Total row in the power report: {totals[0].strip()!r}")
    internal, switching, leakage, total = (float(value) for value in found.groups())
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise FlowError(f"power report parts do not add up to its total {total}")
    return total * 1e3


def figures(folder):
    reports = folder / "reports" / STAGES
    logs = folder / "logs" / STAGES
    text = {}
    for key, path in (("route_log", logs / "5_2_route.log"), ("route_drc", reports / "5_route_drc.rpt"),
                      ("layout", reports / "6_drc.lyrdb"),
                      ("slack", folder / "slack.rpt"), ("power", folder / "power.rpt")):
        if not path.is_file():
            raise FlowError(f"{path.relative_to(folder)} is missing")
        text[key] = path.read_text()
    found = {"route_violations": route_violations(text["route_log"], text["route_drc"])
             + antenna_violations(text["route_log"]) + layout_violations(text["layout"])}
    found.update(worst_slacks(text["slack"]))
    found["power_mw"] = power_mw(text["power"])
    return found


# flow run

def run(what, command, log, env):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, cwd=WORK, env=env, stdout=output, stderr=subprocess.STDOUT,
                                    timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{what} timed out after {TIMEOUT} s") from None
        except FileNotFoundError:
            raise FlowError(f"{command[0]} is not installed") from None
    if result.returncode != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-30:])
        raise FlowError(f"{what} exited {result.returncode}; {log.relative_to(ROOT)} ends:\n{tail}")


def make_variables(make, names, env):
    try:
        result = subprocess.run(make + [f"print-{name}" for name in names], cwd=WORK, env=env,
                                capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise FlowError("the flow's variables timed out") from None
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if result.returncode != 0 or missing:
        raise FlowError(f"the flow gives no {', '.join(missing) or 'variables'}:\n{result.stderr[-2000:]}")
    return values


def run_flow():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    # yosys's abc hangs with a long TMPDIR or a dumb terminal
    env = dict(os.environ, TMPDIR="/tmp", TERM="xterm", FLOW_HOME=flow_home)
    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}"]

    run("the flow", make + ["finish"], WORK / "finish.log", env)
    run("the flow's drc", make + ["drc"], WORK / "drc.log", env)

    # slack at each corner and power at the typical one, on the routed layout
    libraries = make_variables(make, ["SLOW_LIB_FILES", "FAST_LIB_FILES", "LIB_FILES"], env)
    results = WORK / "results" / STAGES
    env.update(SLOW_LIB=libraries["SLOW_LIB_FILES"], FAST_LIB=libraries["FAST_LIB_FILES"],
               TYPICAL_LIB=libraries["LIB_FILES"], FINAL_ODB=str(results / "6_final.odb"),
               FINAL_SPEF=str(results / "6_final.spef"), FLOW_SDC=str(FLOW / "guisca_ctrl.sdc"),
               SLACK_REPORT=str(WORK / "slack.rpt"), POWER_REPORT=str(WORK / "power.rpt"))
    run("the report step", ["openroad", "-no_init", "-exit", str(FLOW / "report.tcl")], WORK / "report.log", env)


def main():
    start = time.monotonic()
    try:
        run_flow()
        found = figures(WORK)
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime
    print(f"cpu time {cpu:.1f} s, wall time {time.monotonic() - start:.1f} s, in {WORK.relative_to(ROOT)}")
    print(f"route_violations = {found['route_violations']}")
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {found[name]:.4f}")
    print(f"power_mw = {found['power_mw']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
