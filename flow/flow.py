#!/usr/bin/env python3
"""dll_ctrl through the kit's stock OpenROAD flow, with its figures from the flow's own reports."""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
sys.path.insert(0, str(ROOT / "benches"))
import logic_power  # noqa: E402

DESIGN = "dll_ctrl"
PLATFORM = "asap7"
CORES = 2
CLOCK_MHZ = 625
TIMING_CORNERS = ["slow", "fast"]
POWER_CORNER = "typical"
POWER_LIBRARY = "$(TC_NLDM_LIB_FILES)"
POWER_SOURCE = ("typical: the kit's TT NLDM Liberty read after the flow, "
                "on the routed design and its extracted parasitics")
ACTIVITY = ("0.1 transitions a cycle on every input, clk at 625 MHz, "
            "propagated through the netlist by OpenSTA (set_power_activity -input)")

TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0}
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(RuntimeError):
    pass


def section(text, marker):
    """Lines after a marker line of report.tcl, up to the next marker."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == marker]
    if len(starts) != 1:
        raise ReportError(f"the report has {len(starts)} sections '{marker}'")
    body = []
    for line in lines[starts[0] + 1:]:
        if re.match(r"^(setup|hold|power) \S+$|^cells$|^die |^report finished$", line.strip()):
            break
        body.append(line)
    return body


def time_scale_ns(text):
    found = re.findall(r"^\s*time 1(fs|ps|ns)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError("the report gives no single time unit")
    return TIME_UNITS_NS[found[0]]


def group_slacks(lines, marker):
    """Worst slack over the path groups of one report_checks -format slack_only table, in the report's unit."""
    if not any(re.match(r"^Group\s+Slack$", line.strip()) for line in lines):
        raise ReportError(f"no slack table under '{marker}'")
    slacks = {}
    for line in lines:
        line = line.strip()
        if not line or line.startswith("-") or re.match(r"^Group\s+Slack$", line):
            continue
        match = re.fullmatch(rf"(\S+)\s+({NUMBER})", line)
        if not match:
            raise ReportError(f"unparsed line under '{marker}': {line}")
        slacks[match.group(1)] = float(match.group(2))
    if "clk" not in slacks:
        raise ReportError(f"no clk group under '{marker}'")
    return min(slacks.values())


def slacks_ns(text, corners=TIMING_CORNERS):
    """Setup and hold slack of every corner in ns, and the worst of each over the corners."""
    scale = time_scale_ns(text)
    by_corner = {}
    for corner in corners:
        by_corner[corner] = {check: group_slacks(section(text, f"{check} {corner}"), f"{check} {corner}") * scale
                             for check in ("setup", "hold")}
    worst = {check: min(by_corner[corner][check] for corner in corners) for check in ("setup", "hold")}
    return by_corner, worst


def power_mw(text, corner):
    lines = section(text, f"power {corner}")
    if not any("(Watts)" in line for line in lines):
        raise ReportError(f"no power table in watts under 'power {corner}'")
    totals = [line for line in lines if line.split()[:1] == ["Total"]]
    if len(totals) != 1:
        raise ReportError(f"no single total under 'power {corner}'")
    values = totals[0].split()
    if len(values) != 6 or not all(re.fullmatch(NUMBER, value) for value in values[1:5]):
        raise ReportError(f"unparsed total under 'power {corner}': {totals[0].strip()}")
    return float(values[4]) * 1e3


def cell_usage(text):
    """Cells and their area in um2, fill and tap cells left out."""
    lines = section(text, "cells")
    if not lines or not lines[0].startswith("Cell type report:"):
        raise ReportError("no cell type report under 'cells'")
    rows = {}
    for line in lines[1:]:
        match = re.fullmatch(rf"\s+(\S.*?)\s+(\d+)\s+({NUMBER})\s*", line)
        if not match:
            break
        rows[match.group(1)] = (int(match.group(2)), float(match.group(3)))
    if "Total" not in rows:
        raise ReportError("the cell type report has no total")
    count, area = rows["Total"]
    for physical in ("Fill cell", "Tap cell"):
        if physical in rows:
            count -= rows[physical][0]
            area -= rows[physical][1]
    return count, area


def die_area_um2(text):
    found = re.findall(rf"^die ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})$", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError("the report gives no single die area")
    x0, y0, x1, y1 = map(float, found[0])
    return (x1 - x0) * (y1 - y0)


def route_violations(drc_report, route_log):
    """Routing DRC violations left by the detailed router plus antenna violations of its last check."""
    listed = len(re.findall(r"^violation type:", drc_report, re.MULTILINE))
    counted = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counted:
        raise ReportError("the routing log gives no violation count")
    if int(counted[-1]) != listed:
        raise ReportError(f"the routing log counts {counted[-1]} violations, its DRC report lists {listed}")
    antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log)
    if not antenna:
        raise ReportError("the routing log gives no antenna check")
    return listed + int(antenna[-1])


def make(work, arguments, log):
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "dumb")
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", f"NUM_CORES={CORES}", *arguments]
    with open(log, "w") as stream:
        run = subprocess.run(command, cwd=work, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise RuntimeError(f"{' '.join(arguments) or 'the flow'} stopped with exit status {run.returncode}, see {log}")


def report(work, log, corners, library=None):
    arguments = ["run", f"RUN_SCRIPT={FLOW / 'report.tcl'}", f"CORNERS={' '.join(corners)}"]
    if library:
        arguments.append(f"{corners[0].upper()}_LIB_FILES={library}")
    make(work, arguments, log)
    text = Path(log).read_text(errors="replace")
    if "report finished" not in text:
        raise ReportError(f"the report did not finish, see {log}")
    return text


def run_flow(folder):
    work = folder / "work"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    make(work, [], folder / "flow.log")

    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    violations = route_violations((reports / "5_route_drc.rpt").read_text(),
                                  (logs / "5_2_route.log").read_text(errors="replace"))

    timing = report(work, folder / "report_corners.log", TIMING_CORNERS)
    by_corner, worst = slacks_ns(timing)
    cells, cell_area = cell_usage(timing)
    die_area = die_area_um2(timing)
    power = power_mw(report(work, folder / "report_power.log", [POWER_CORNER], POWER_LIBRARY), POWER_CORNER)

    figures = {"violations": violations, "setup_slack_ns": worst["setup"], "hold_slack_ns": worst["hold"]}
    for corner in TIMING_CORNERS:
        figures[f"setup_slack_{corner}_ns"] = by_corner[corner]["setup"]
        figures[f"hold_slack_{corner}_ns"] = by_corner[corner]["hold"]
    figures.update({"power_mw": power, "cells": cells, "cell_area_um2": cell_area, "die_area_um2": die_area})
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow"))
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "figures.json").unlink(missing_ok=True)
    if not os.environ.get("FLOW_HOME"):
        print("FLOW_HOME is not set", file=sys.stderr)
        return 2

    started = time.time()
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    inputs = logic_power.digest()
    try:
        figures = run_flow(folder)
    except (OSError, RuntimeError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"power at {POWER_SOURCE}, {ACTIVITY}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime - start_cpu.ru_utime - start_cpu.ru_stime:.1f}")
    print(f"bench_wall_s = {time.time() - started:.1f}")

    record = dict(figures, clock_mhz=CLOCK_MHZ, power_corner=POWER_SOURCE, activity=ACTIVITY, digest=inputs)
    (folder / "figures.json").write_text(json.dumps(record, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
