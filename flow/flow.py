#!/usr/bin/env python3
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "cal_ctrl"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def last_number(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ReportError(f"no {what}")
    return float(found[-1])


def run_flow(work):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / PLATFORM / DESIGN, ignore_errors=True)
    command = [
        "make", "-C", os.environ["FLOW_HOME"],
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"WORK_HOME={work}",
        "NUM_CORES=2",
        "finish",
    ]
    start = time.monotonic()
    with open(work / "make.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow time: {usage.ru_utime + usage.ru_stime:.1f} s CPU, {wall:.1f} s wall")
    if result.returncode != 0:
        tail = (work / "make.log").read_text(errors="replace").splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise ReportError(f"flow failed with exit code {result.returncode}, see {work / 'make.log'}")


def routing_violations(logs, reports):
    route_log = read(logs / "5_2_route.log")
    drc = int(last_number(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", "DRT-0199 count in the route log"))
    listed = len(re.findall(r"^\s*violation type:", read(reports / "5_route_drc.rpt"), re.MULTILINE))
    antenna = int(last_number(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations", "ANT-0002 count in the route log"))
    return {"drc": max(drc, listed), "antenna": antenna}


def finish_violations(finish):
    counts = {}
    for name, label in (("slew", "max slew"), ("cap", "max cap"), ("fanout", "max fanout")):
        counts[name] = int(last_number(finish, rf"^{label} violation count (\d+)\s*$", f"{label} count in 6_finish.rpt"))
    return counts


def corner_slacks(text):
    blocks = {}
    heading = None
    for line in text.splitlines():
        match = re.match(r"^corner (\w+) (setup|hold)$", line.strip())
        if match:
            heading = match.groups()
            blocks[heading] = []
            continue
        match = re.match(r"^(\S+)\s+(-?\d+\.\d+)$", line.strip())
        if match and heading:
            blocks[heading].append(float(match.group(2)))
        elif line.strip() and heading and not re.match(r"^(Group\s+Slack|-+)$", line.strip()):
            raise ReportError(f"unparsed line in the corner report: {line!r}")
    slacks = {}
    for corner in CORNERS:
        values = []
        for check in ("setup", "hold"):
            if not blocks.get((corner, check)):
                raise ReportError(f"no {check} slack for corner {corner}")
            values += blocks[(corner, check)]
        slacks[corner] = min(values)
    return slacks


def cell_usage(text):
    match = re.search(r"^Cell type report:.*?\n((?:\s+.+\n)+?)\s+Total\s+(\d+)\s+([\d.]+)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ReportError("no cell type report in 6_report.log")
    rows = {}
    for line in match.group(1).splitlines():
        row = re.match(r"^\s+(.+?)\s+(\d+)\s+([\d.]+)$", line)
        if not row:
            raise ReportError(f"unparsed cell type row: {line!r}")
        rows[row.group(1)] = int(row.group(2))
    return int(match.group(2)) - rows.get("Fill cell", 0) - rows.get("Tap cell", 0)


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not target:
        raise ReportError("give a work folder or set SIGNOFF_DIR")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise ReportError(f"{name} is not set")
    work = Path(target).resolve()
    work.mkdir(parents=True, exist_ok=True)

    run_flow(work)

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    finish = read(reports / "6_finish.rpt")
    report_log = read(logs / "6_report.log")

    counts = routing_violations(logs, reports)
    counts.update(finish_violations(finish))
    slacks = corner_slacks(read(reports / "6_finish_corners.rpt"))
    area = last_number(report_log, r"^Design area ([\d.]+) um\^2", "design area in 6_report.log")
    cells = cell_usage(report_log)

    print("counted: " + ", ".join(f"{name} {value}" for name, value in counts.items()))
    print(f"violations = {sum(counts.values())}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slacks[corner]:.4f}")
    print(f"area_um2 = {area:g}")
    print(f"cells = {cells}")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        sys.stderr.write(f"flow: {error}\n")
        sys.exit(1)
