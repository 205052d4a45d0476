#!/usr/bin/env python3
"""pll_ctrl through the stock OpenROAD flow: worst slack at the slow and fast corners, and routing violations."""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]
CONFIG = ROOT / "flow/config.mk"
REPORT_SCRIPT = ROOT / "flow/report.tcl"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold", "early_setup", "early_hold", "code_setup", "code_hold")
STAGE_FOLDERS = ("logs", "objects", "reports", "results")
DESIGN_FOLDER = "sky130hd/pll_ctrl/base"


class FlowError(Exception):
    pass


def parse_timing(text):
    """The report that flow/report.tcl writes: size, then one slack a check and corner, then 'end'."""
    size = {}
    slack = {}
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if ended:
            raise FlowError(f"timing report line {number}: text after the end: {line!r}")
        if words == ["end"]:
            ended = True
            continue
        try:
            if len(words) == 2 and words[0] in ("cells", "area_um2"):
                key = words[0]
                value = int(words[1]) if key == "cells" else float(words[1])
                if key in size:
                    raise FlowError(f"timing report line {number}: {key} twice")
                size[key] = value
                continue
            if len(words) == 3 and words[0] in CHECKS and words[1] in CORNERS and math.isfinite(float(words[2])):
                key = (words[0], words[1])
                if key in slack:
                    raise FlowError(f"timing report line {number}: {words[0]} at {words[1]} twice")
                slack[key] = float(words[2])
                continue
        except ValueError:
            pass
        raise FlowError(f"timing report line {number}: unparsed: {line!r}")

    if not ended:
        raise FlowError("timing report has no end line, so the report script stopped early")
    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in slack]
    missing += [key for key in ("cells", "area_um2") if key not in size]
    if missing:
        raise FlowError("timing report lacks " + ", ".join(missing))
    return size, slack


DRC_LINE = re.compile(r"\s*(srcs:.*|congestion information:.*|bbox = .*|comment:.*)")


def count_violations(text):
    """Violations in the detailed router's DRC report; an empty report is a clean route."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not DRC_LINE.fullmatch(line):
            raise FlowError(f"DRC report line {number}: unparsed: {line!r}")
    return count


MODULE_HEADING = re.compile(r"=== (.+) ===")
CELL_LINE = re.compile(r"\s*(\d+)\s+\S+\s+cells")
HIERARCHY = "design hierarchy"


def parse_cells_by_module(text):
    """Cells by module from Yosys's stat of a hierarchical synthesis: each module's own cells (the first
    count under its heading), whose sum must equal the design hierarchy's total."""
    cells = {}
    total = None
    heading = None
    for line in text.splitlines():
        found = MODULE_HEADING.fullmatch(line.strip())
        if found:
            heading = found.group(1)
            continue
        count = CELL_LINE.match(line)
        if not count or heading is None:
            continue
        if heading == HIERARCHY:
            total = int(count.group(1))
        else:
            # an instance's copy is named module$path: count it under its module
            module = heading.split("$")[0]
            cells[module] = cells.get(module, 0) + int(count.group(1))
        heading = None
    if not cells:
        raise FlowError("synthesis statistics name no module")
    if total is None:
        raise FlowError("synthesis statistics have no design hierarchy total, so synthesis was not hierarchical")
    if sum(cells.values()) != total:
        raise FlowError(f"synthesis statistics: modules add up to {sum(cells.values())} cells, the hierarchy to {total}")
    return cells


def figures(size, slack, violations):
    """Printed figures: the worst of both corners for each check, each corner's own, and the size."""
    result = {
        "setup_slack_ns": min(slack[("setup", corner)] for corner in CORNERS),
        "hold_slack_ns": min(slack[("hold", corner)] for corner in CORNERS),
        "route_violations": violations,
    }
    for check in CHECKS[2:]:
        result[f"{check}_slack_ns"] = min(slack[(check, corner)] for corner in CORNERS)
    for check in CHECKS:
        for corner in CORNERS:
            result[f"{check}_slack_{corner}_ns"] = slack[(check, corner)]
    result["cells"] = size["cells"]
    result["area_um2"] = size["area_um2"]
    return result


def read_report(path):
    if not path.is_file():
        raise FlowError(f"no report {path}")
    return path.read_text()


def flow_cores():
    """NUM_CORES if set, else every core this process may run on. The flow's own default asks
    nproc, which follows OMP_NUM_THREADS, and a bench runner sets that to 1 for its simulators."""
    given = os.environ.get("NUM_CORES", "").strip()
    if given:
        if not given.isdigit() or int(given) < 1:
            raise FlowError(f"NUM_CORES is {given!r}, not a count of cores")
        return int(given)
    return len(os.sched_getaffinity(0))


def make(flow_home, work, log, *targets):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *targets]
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(flow_cores()))
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        tail = log.read_text().splitlines()[-30:]
        raise FlowError(f"make {' '.join(targets)} exited {done.returncode} (log {log}):\n" + "\n".join(tail))


def run(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow")

    # a fresh run every time, since the flow's make does not follow changes of the configuration
    work.mkdir(parents=True, exist_ok=True)
    for folder in STAGE_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    make(flow_home, work, work / "flow.log", "route")
    make(flow_home, work, work / "report.log", "run", f"RUN_SCRIPT={REPORT_SCRIPT}", "RUN_LOG_NAME_STEM=flow_report")

    reports = work / "reports" / DESIGN_FOLDER
    size, slack = parse_timing(read_report(reports / "flow_timing.txt"))
    violations = count_violations(read_report(reports / "5_route_drc.rpt"))
    warnings = read_report(reports / "flow_check_setup.txt").strip()
    if warnings:
        raise FlowError("the constraints leave paths unchecked:\n" + warnings)
    result = figures(size, slack, violations)
    for module, cells in parse_cells_by_module(read_report(reports / "synth_stat.txt")).items():
        result[f"synth_cells_{module}"] = cells
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, help="run folder (default: $SIGNOFF_DIR, else build/flow)")
    arguments = parser.parse_args()
    work = arguments.out or pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow")

    start = time.monotonic()
    try:
        print(f"# flow on {flow_cores()} cores", flush=True)
        result = run(work.resolve())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow finished in {time.monotonic() - start:.0f} s; reports in {work / 'reports' / DESIGN_FOLDER}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
