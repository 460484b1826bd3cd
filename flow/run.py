#!/usr/bin/env python3
"""Takes cal_fsm through the kit's stock OpenROAD flow (ORFS, sky130hd) and prints its figures.

With --reports-only it reads the reports of the last run in the run folder instead. Exits
non-zero when the flow fails or when any report or section that a figure needs is missing
or cannot be read.
"""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from vq import cpu  # noqa: E402

CORNERS = ("slow", "fast")
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
STAGE = "sky130hd/cal_fsm/base"
FLOW_MINUTES = 40


class FlowReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowReportError(f"missing {path}")
    return path.read_text()


def route_violations(route_log, drc_report):
    """Routing DRC count from the router's last pass, checked against its DRC report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counts:
        raise FlowReportError("the route log has no count of violations")
    count = int(counts[-1])
    listed = len(re.findall(r"^violation type:", drc_report, re.MULTILINE))
    if listed != count:
        raise FlowReportError(f"the router counted {count} violations and its report lists {listed}")
    return count


def antenna_violations(route_log):
    """Nets that break the antenna rule in the check after detailed routing."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log)
    if not nets:
        raise FlowReportError("the route log has no antenna check")
    return int(nets[-1])


def flow_slacks(metrics):
    """Worst setup and hold slack over every corner, from the flow's final metrics."""
    try:
        data = json.loads(metrics)
        return float(data["finish__timing__setup__ws"]), float(data["finish__timing__hold__ws"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowReportError(f"the final metrics have no worst slack: {error}") from error


def corner_slacks(sta_output):
    """Worst setup and hold slack at each corner, from report_checks -format slack_only."""
    slacks = {}
    for match in re.finditer(r"^== (setup|hold) (\w+)\n(.*?)(?=^== |\Z)", sta_output,
                             re.MULTILINE | re.DOTALL):
        check, corner, table = match.groups()
        values = re.findall(r"^\S+\s+(-?\d+\.\d+)\s*$", table, re.MULTILINE)
        if not values:
            raise FlowReportError(f"no slack for {check} at {corner}")
        slacks[(check, corner)] = min(float(value) for value in values)
    missing = [f"{check} {corner}" for check in ("setup", "hold") for corner in CORNERS
               if (check, corner) not in slacks]
    if missing:
        raise FlowReportError("no slack for " + ", ".join(missing))
    return slacks


def corner_power(finish_report):
    """Total power in watts at each corner, from the flow's final report_power section."""
    section = finish_report.split("finish report_power", 1)
    if len(section) != 2:
        raise FlowReportError("the final report has no report_power section")
    power = {}
    for match in re.finditer(r"^Corner: (\w+)\n(.*?)(?=^Corner: |^=====|\Z)", section[1],
                             re.MULTILINE | re.DOTALL):
        corner, table = match.groups()
        total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%", table, re.MULTILINE)
        if not total:
            raise FlowReportError(f"no total power at {corner}")
        try:
            internal, switching, leakage, whole = (float(value) for value in total.groups())
        except ValueError as error:
            raise FlowReportError(f"unreadable total power at {corner}") from error
        if abs(internal + switching + leakage - whole) > 0.02 * whole + 1e-9:
            raise FlowReportError(f"the power at {corner} does not add up")
        power[corner] = whole
    missing = [corner for corner in CORNERS if corner not in power]
    if missing:
        raise FlowReportError("no power at " + ", ".join(missing))
    return power


def cells_and_area(metrics):
    try:
        data = json.loads(metrics)
        return (int(data["finish__design__instance__count__stdcell"]),
                float(data["finish__design__instance__area__stdcell"]))
    except (ValueError, KeyError, TypeError) as error:
        raise FlowReportError(f"the final metrics have no cell count: {error}") from error


def run_flow(work):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", "NUM_CORES=2", "finish"]
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                              timeout=FLOW_MINUTES * 60)
    if done.returncode != 0:
        raise FlowReportError(f"the flow failed, see {work / 'flow.log'}")


def run_sta(work):
    results = work / "results" / STAGE
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    env = dict(os.environ, RESULTS=str(results), SLOW_LIB=str(library / LIBERTY["slow"]),
               FAST_LIB=str(library / LIBERTY["fast"]))
    done = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "corners.tcl")],
                          env=env, capture_output=True, text=True, timeout=600)
    (work / "corners.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowReportError(f"the corner timing failed, see {work / 'corners.log'}")
    return done.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        if "--reports-only" not in sys.argv:
            run_flow(work)
        logs = work / "logs" / STAGE
        reports = work / "reports" / STAGE
        route_log = read(logs / "5_2_route.log")
        metrics = read(logs / "6_report.json")
        drc = route_violations(route_log, read(reports / "5_route_drc.rpt"))
        antenna = antenna_violations(route_log)
        setup, hold = flow_slacks(metrics)
        slacks = corner_slacks(run_sta(work))
        for check, worst in (("setup", setup), ("hold", hold)):
            per_corner = min(slacks[(check, corner)] for corner in CORNERS)
            if abs(per_corner - worst) > 0.001:
                raise FlowReportError(f"worst {check} slack {worst:.4f} ns in the flow's metrics, "
                                      f"{per_corner:.4f} ns over the corners")
        power = corner_power(read(reports / "6_finish.rpt"))
        cells, area = cells_and_area(metrics)
    except (FlowReportError, subprocess.TimeoutExpired) as error:
        sys.stderr.write(f"flow: {error}\n")
        return 1
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    for corner in CORNERS:
        print(f"setup_slack_ns_{corner} = {slacks[('setup', corner)]:.4f}")
        print(f"hold_slack_ns_{corner} = {slacks[('hold', corner)]:.4f}")
        print(f"power_uw_{corner} = {power[corner] * 1e6:.1f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {drc + antenna}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"power_uw = {max(power.values()) * 1e6:.1f}")
    print(cpu.line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
