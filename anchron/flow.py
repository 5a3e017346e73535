"""ORFS flow of the self-test logic: python3 -m anchron.flow."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
DESIGN = "ihp-sg13g2/anchron_selftest/base"
CORNERS = ("slow", "fast")
CORES = 2

SLACK_REPORT = "6_corner_slack.rpt"
DRC_REPORT = "5_route_drc.rpt"
ROUTE_LOG = "5_2_route.log"

NUMBER = r"-?\d+\.\d+"
GROUP = re.compile(r"(max_delay/setup|min_delay/hold) group (\S.*)")
ROW = re.compile(
    rf"(\S+) \((\S+)\)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)")
TABLE_HEADER = (
    re.compile(r"Required\s+Actual"),
    re.compile(r"Endpoint\s+Delay\s+Delay\s+Slack"),
    re.compile(r"-+"),
)
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."


class FlowError(Exception):
    """A flow step that failed, or a report that cannot be read."""


def read_corner_slack(text, corners=CORNERS):
    """Worst setup and hold slack (ns) of each corner from the corner slack report.

    The report holds, for each corner, OpenSTA's endpoint tables of every path
    group for max and min paths. Setup counts max paths (setup, recovery, max
    delay) and hold counts min paths (hold, removal).
    """
    slack = {}
    corner = check = None
    expect_header = 0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if expect_header:
            if not TABLE_HEADER[3 - expect_header].fullmatch(line):
                raise FlowError(f"line {number}: table header expected, got: {line}")
            expect_header -= 1
            continue

        if line.startswith("corner "):
            corner = line.split(" ", 1)[1]
            if corner not in corners:
                raise FlowError(f"line {number}: unknown corner {corner}")
            if corner in slack:
                raise FlowError(f"line {number}: corner {corner} reported twice")
            slack[corner] = {"setup": [], "hold": []}
            check = None
            continue

        group = GROUP.fullmatch(line)
        if group:
            if corner is None:
                raise FlowError(f"line {number}: path group outside a corner")
            check = "setup" if group.group(1).startswith("max") else "hold"
            expect_header = 3
            continue

        row = ROW.fullmatch(line)
        if not row:
            raise FlowError(f"line {number} cannot be parsed: {line}")
        if check is None:
            raise FlowError(f"line {number}: endpoint outside a path group")
        required, actual, value = (float(row.group(index)) for index in (3, 4, 5))
        margin = required - actual if check == "setup" else actual - required
        if abs(margin - value) > 0.0015:
            raise FlowError(f"line {number}: slack {value} does not match {required} and {actual}")
        if (row.group(6) == "MET") != (value >= 0):
            raise FlowError(f"line {number}: slack {value} marked {row.group(6)}")
        slack[corner][check].append(value)

    if expect_header:
        raise FlowError("the report ends inside a table header")
    missing = [name for name in corners if name not in slack]
    if missing:
        raise FlowError(f"no slack reported for corner {', '.join(missing)}")
    worst = {}
    for name in corners:
        for kind in ("setup", "hold"):
            if not slack[name][kind]:
                raise FlowError(f"corner {name} reports no {kind} path")
        worst[name] = {kind: min(values) for kind, values in slack[name].items()}
    return worst


def worst_slack(corner_slack, kind):
    """Worst slack of one kind over the corners."""
    return min(values[kind] for values in corner_slack.values())


def route_violations(drc_text, log_text):
    """Violations left by detailed routing, from its report and its log, which must agree."""
    if ROUTE_DONE not in log_text:
        raise FlowError("the route log does not show detail routing complete")
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise FlowError("the route log gives no violation count")

    entries = 0
    for number, line in enumerate(drc_text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            entries += 1
        elif not line[0].isspace():
            raise FlowError(f"route report line {number} cannot be parsed: {line}")
        elif entries == 0:
            raise FlowError(f"route report line {number} precedes every violation")
    if entries != int(counts[-1]):
        raise FlowError(f"the route report lists {entries} violations, the log {counts[-1]}")
    return entries


# running the flow

def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set")
    home = Path(home)
    if not (home / "Makefile").is_file() or not (home / "platforms/ihp-sg13g2").is_dir():
        raise FlowError(f"{home} holds no ORFS with the ihp-sg13g2 platform")
    return home


def run_flow(work):
    home = flow_home()
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    command = ["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"]
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"anchron.flow: {wall:.0f} s wall, {cpu:.0f} s CPU, see {work / 'flow.log'}",
          file=sys.stderr)
    if result.returncode != 0:
        raise FlowError(f"the flow failed ({result.returncode}), see {work / 'flow.log'}")


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow")
    try:
        run_flow(work)
        reports = work / "reports" / DESIGN
        corner_slack = read_corner_slack(read(reports / SLACK_REPORT))
        violations = route_violations(read(reports / DRC_REPORT),
                                      read(work / "logs" / DESIGN / ROUTE_LOG))
    except (FlowError, OSError) as problem:
        print(f"anchron.flow: {problem}", file=sys.stderr)
        return 1

    for name, values in corner_slack.items():
        print(f"anchron.flow: {name} corner: setup {values['setup']:.3f} ns, "
              f"hold {values['hold']:.3f} ns", file=sys.stderr)

    # signoff names them flow.setup_slack_ns, flow.hold_slack_ns and flow.route_violations
    print(f"setup_slack_ns = {worst_slack(corner_slack, 'setup'):.3f}")
    print(f"hold_slack_ns = {worst_slack(corner_slack, 'hold'):.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
