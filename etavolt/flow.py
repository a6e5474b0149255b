# Trim controller through the OpenROAD flow

import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from .cli import ArgumentParser, MeasurementError, print_figures, progress, run

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
LOGIC_BENCH = ROOT / "etavolt" / "logic.py"
DESIGN = Path("ihp-sg13g2") / "trim_ctrl" / "base"

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATES = {"early": 0.95, "late": 1.05}

# the flow's metrics round to about 1 ps
METRIC_TOLERANCE_NS = 0.002

SECTION = re.compile(r"^==== (\w+) (\w+)$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
STAGE = re.compile(r"^Running (\S+), stage (\S+)")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
DERATE = re.compile(r"^set_timing_derate -(early|late) (\d+(?:\.\d+)?)\s*$")

DRC_TYPE = re.compile(r"^violation type: \S.*$")
DRC_SOURCES = re.compile(r"^\s+srcs:( \S+)*\s*$")
DRC_BOX = re.compile(r"^\s+bbox = \(-?[\d.]+, -?[\d.]+\) - \(-?[\d.]+, -?[\d.]+\) on Layer \S+\s*$")

ANTENNA_NET = re.compile(r"^Net: \S+\s*$")
ANTENNA_DETAIL = re.compile(
    r"^\s+(Pin: .+"
    r"|Layer: \S+"
    r"|(Partial|Cumulative) area ratio:\s+-?[\d.]+"
    r"|Required ratio:\s+-?[\d.]+ \([\w ]+\)\s*(\(VIOLATED\))?)\s*$")


class FlowRun:
    """The report, log and result folders of one flow run."""

    def __init__(self, work):
        self.work = Path(work)
        self.reports = self.work / "reports" / DESIGN
        self.logs = self.work / "logs" / DESIGN
        self.results = self.work / "results" / DESIGN

    def read(self, path):
        if not path.is_file():
            raise MeasurementError(f"{path}: no such report")
        return path.read_text(errors="replace")

    def metrics(self, name):
        path = self.logs / name
        try:
            return json.loads(self.read(path))
        except json.JSONDecodeError as error:
            raise MeasurementError(f"{path}: not JSON ({error})")


def read_corner_slacks(text, corners=CORNERS):
    """Worst slack of each check at each corner from the finish stage's corner report."""
    paths = {}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        match = SECTION.match(line)
        if match:
            section = (match.group(1), match.group(2))
            if section[0] not in CHECKS:
                raise MeasurementError(f"line {number}: unknown check '{section[0]}'")
            if section in paths:
                raise MeasurementError(f"line {number}: {section[0]} at {section[1]} reported twice")
            paths[section] = []
            continue
        if "slack" not in line:
            continue

        # every slack line must give a number whose sign agrees with its verdict
        match = SLACK.match(line)
        if not match or section is None:
            raise MeasurementError(f"line {number}: unparsed slack line: {line.strip()}")
        slack = float(match.group(1))
        violated = match.group(2) == "VIOLATED"
        if (violated and slack > 0) or (not violated and slack < 0):
            raise MeasurementError(f"line {number}: slack {slack} marked {match.group(2)}")

        # A miss under half the last digit prints as -0.0000, so keep it below zero.
        if violated and slack == 0:
            slack = -10.0 ** -len(match.group(1).partition(".")[2])
        paths[section].append(slack)

    worst = {}
    for corner in corners:
        for check in CHECKS:
            slacks = paths.get((check, corner))
            if slacks is None:
                raise MeasurementError(f"no {check} section for the {corner} corner")
            if not slacks:
                raise MeasurementError(f"the {check} section for the {corner} corner holds no path")
            worst[(check, corner)] = min(slacks)
    return worst


def read_drc_report(text):
    """Number of violations in the detailed router's DRC report."""
    count = 0
    expect_box = False
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if DRC_TYPE.match(line):
            if expect_box:
                raise MeasurementError(f"line {number}: violation without a bounding box")
            count += 1
            expect_box = True
        elif DRC_SOURCES.match(line) and expect_box:
            continue
        elif DRC_BOX.match(line) and expect_box:
            expect_box = False
        else:
            raise MeasurementError(f"line {number}: unparsed DRC line: {line.strip()}")
    if expect_box:
        raise MeasurementError("the last violation has no bounding box")
    return count


def read_antenna_report(text):
    """Number of nets that break an antenna rule in the antenna check's report."""
    violating = set()
    net = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if ANTENNA_NET.match(line):
            net = line.split(":", 1)[1].strip()
            continue
        if net is None or not ANTENNA_DETAIL.match(line):
            raise MeasurementError(f"line {number}: unparsed antenna line: {line.strip()}")
        if "(VIOLATED)" in line:
            violating.add(net)
    return len(violating)


def read_derates(text):
    derates = {}
    for line in text.splitlines():
        match = DERATE.match(line)
        if match:
            derates[match.group(1)] = float(match.group(2))
    return derates


def metric(metrics, name, source):
    value = metrics.get(name)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise MeasurementError(f"{source} has no number for {name}")
    return float(value)


def judge(flow):
    """Slack, violations and size of a finished flow run."""
    figures = {}

    # slack at each corner, against the flow's own worst figures
    slacks = read_corner_slacks(flow.read(flow.reports / "6_finish_corners.rpt"))
    finish = flow.metrics("6_report.json")
    for check in CHECKS:
        worst = min(slacks[(check, corner)] for corner in CORNERS)
        reported = metric(finish, f"finish__timing__{check}__ws", "6_report.json")
        if abs(worst - reported) > METRIC_TOLERANCE_NS:
            raise MeasurementError(f"worst {check} slack {worst} ns over the corners, but the flow reports {reported} ns")
        figures[f"{check}_slack_ns"] = worst
        for corner in CORNERS:
            figures[f"{check}_slack_{corner}_ns"] = slacks[(check, corner)]

    # derate in the constraints the slack was timed with
    derates = read_derates(flow.read(flow.results / "6_final.sdc"))
    for edge, factor in DERATES.items():
        if derates.get(edge) is None or abs(derates[edge] - factor) > 1e-6:
            raise MeasurementError(f"the final constraints set no {edge} derate of {factor}")

    # routing and antenna violations, against the router's metrics
    route = flow.metrics("5_2_route.json")
    drc = read_drc_report(flow.read(flow.reports / "5_route_drc.rpt"))
    antenna = read_antenna_report(flow.read(flow.reports / "drt_antennas.log"))
    for count, name in ((drc, "detailedroute__route__drc_errors"), (antenna, "detailedroute__antenna__violating__nets")):
        if count != metric(route, name, "5_2_route.json"):
            raise MeasurementError(f"the reports give {count} where the router's {name} is {route[name]}")
    figures["drc_violations"] = drc
    figures["antenna_violations"] = antenna
    figures["violations"] = drc + antenna

    # size without fill
    figures["cells"] = metric(finish, "finish__design__instance__count__stdcell", "6_report.json")
    figures["area_um2"] = metric(finish, "finish__design__instance__area__stdcell", "6_report.json")
    return figures


def read_logic_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"the logic bench printed an unparsed figure: {line.strip()}")
    missing = [name for name in ("failures", "unknown_outputs") if name not in figures]
    if missing:
        raise MeasurementError(f"the logic bench printed no {', '.join(missing)}")
    return {"routed_failures": figures["failures"], "routed_unknown_outputs": figures["unknown_outputs"]}


def run_flow(work, log_path):
    progress(f"running the OpenROAD flow in {work} (log {log_path})")
    start = time.monotonic()
    with open(log_path, "w") as log:
        try:
            flow = subprocess.Popen([str(FLOW_SCRIPT), str(work)], cwd=ROOT, stdout=subprocess.PIPE,
                                    stderr=subprocess.STDOUT, text=True, errors="replace")
        except OSError as error:
            raise MeasurementError(f"cannot start {FLOW_SCRIPT}: {error}")
        for line in flow.stdout:
            log.write(line)
            match = STAGE.match(line)
            if match:
                progress(f"  {match.group(2)}")
        flow.wait()
    if flow.returncode != 0:
        raise MeasurementError(f"the flow exited with {flow.returncode}; see {log_path}")
    progress(f"flow finished in {time.monotonic() - start:.0f} s")


def simulate_routed(netlist, folder):
    # The gate-level run is the logic bench's own, on the routed netlist.
    if not LOGIC_BENCH.is_file():
        raise MeasurementError("etavolt/logic.py is missing, so the routed netlist was not simulated")
    if not netlist.is_file():
        raise MeasurementError(f"{netlist}: no routed netlist")
    folder.mkdir(parents=True, exist_ok=True)
    progress(f"simulating the routed netlist in {folder}")
    done = subprocess.run([sys.executable, "-m", "etavolt.logic", "--dir", str(folder), "--netlist", str(netlist)],
                          cwd=ROOT, capture_output=True, text=True)
    (folder / "logic.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasurementError(f"the logic bench exited with {done.returncode} on the routed netlist; "
                               f"see {folder / 'logic.log'}")
    return read_logic_figures(done.stdout)


def main(argv=None):
    parser = ArgumentParser(prog="python -m etavolt.flow",
                            description="Run the trim controller through the OpenROAD flow and judge its reports.")
    parser.add_argument("--dir", default=None, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--read", metavar="WORK", help="judge this flow work folder instead of running the flow")
    options = parser.parse_args(argv)

    # run the flow, or take a finished one
    if options.read:
        work = Path(options.read).resolve()
        if not work.is_dir():
            raise MeasurementError(f"{work}: no such folder")
        folder = work.parent
    else:
        folder = options.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasurementError("no --dir given and no $SIGNOFF_DIR set")
        folder = Path(folder).resolve()
        if not folder.is_dir():
            raise MeasurementError(f"{folder}: no such folder")
        work = folder / "flow"
        run_flow(work, folder / "flow.log")

    # read the reports
    flow = FlowRun(work)
    figures = judge(flow)
    progress(f"setup slack {figures['setup_slack_slow_ns']:.3f} ns slow, {figures['setup_slack_fast_ns']:.3f} ns fast; "
             f"hold slack {figures['hold_slack_slow_ns']:.3f} ns slow, {figures['hold_slack_fast_ns']:.3f} ns fast; "
             f"{figures['violations']:.0f} violations")

    # simulate the routed netlist, after printing what the flow gave
    try:
        figures.update(simulate_routed(flow.results / "6_final.v", folder / "routed_logic"))
    except MeasurementError:
        print_figures(figures)
        raise
    print_figures(figures)


if __name__ == "__main__":
    run(main)
