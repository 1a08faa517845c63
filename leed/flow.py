import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "leed_logic"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
CORES = 1          # one worker, one core, beside the other benches of a signoff run
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
UNCONSTRAINED = 1e20  # ns, OpenSTA reports 1e30 where no path is timed

SLACK_LINE = re.compile(r"^(\S+)\s+(\S+)\s+(\S+)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", re.MULTILINE)


class FlowError(Exception):
    pass


# REPORTS
def parse_corner_slack(text):
    """Setup and hold slack in ns for each corner, from the lines 'CORNER CHECK SLACK'."""
    slack = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match or match[1] not in CORNERS or match[2] not in CHECKS:
            raise FlowError(f"corner slack line {number} is not 'CORNER CHECK SLACK': {line!r}")
        corner, check, value = match.groups()
        if not NUMBER.match(value):
            raise FlowError(f"corner slack line {number} has no number: {line!r}")
        value = float(value)
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED:
            raise FlowError(f"{check} slack at {corner} is {value:g}, so no path was timed there")
        if (corner, check) in slack:
            raise FlowError(f"{check} slack at {corner} is given twice")
        slack[corner, check] = value

    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise FlowError("corner slack report lacks " + ", ".join(missing))
    return slack


def worst_slack(slack, check):
    return min(slack[corner, check] for corner in CORNERS)


def parse_route_violations(text):
    """The detailed router's last violation count in its log."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise FlowError("the detailed route log holds no violation count (DRT-0199)")
    if not counts[-1].isdigit():
        raise FlowError(f"the detailed router's last violation count is not a number: {counts[-1]!r}")
    return int(counts[-1])


def read_report(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def read_figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    slack = parse_corner_slack(read_report(reports / "6_corner_slack.rpt"))
    violations = parse_route_violations(read_report(logs / "5_2_route.log"))
    return slack, violations


def figure_lines(slack, violations):
    lines = [f"setup_slack_ns = {worst_slack(slack, 'setup'):.4f}", f"hold_slack_ns = {worst_slack(slack, 'hold'):.4f}"]
    for check in CHECKS:
        for corner in CORNERS:
            lines.append(f"{check}_slack_{corner}_ns = {slack[corner, check]:.4f}")
    lines.append(f"route_violations = {violations}")
    return lines


# FLOW
def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder).resolve() if folder else ROOT / "build" / "flow"


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")

    # Stale reports must never stand in for this run's.
    work.mkdir(parents=True, exist_ok=True)
    for name in FLOW_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)

    log = work / "flow.log"
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"]
    with log.open("w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        for line in log.read_text(errors="replace").splitlines()[-30:]:
            print(line, file=sys.stderr)
        raise FlowError(f"the flow failed with status {result.returncode}, see {log}")


def main():
    work = work_folder()
    try:
        run_flow(work)
        slack, violations = read_figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for line in figure_lines(slack, violations):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
