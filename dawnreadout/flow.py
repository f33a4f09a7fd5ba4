"""The sequencer through the kit's OpenROAD flow: worst slacks over both corners and violations.

Run by signoff as a command bench; prints its figures as 'name = value'.
"""

import os
import re
import shutil
import subprocess
import time

from .command import run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}
TIMEOUT = 3600           # s, for a run that takes a few minutes
CORES = 2

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing report {path}")
    with open(path) as handle:
        return handle.read()


def section(text, title):
    """Body of the report section whose header line is title, up to the next header."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.strip() == title:
            body = []
            for following in lines[index + 1:]:
                if following.startswith("====="):
                    break
                body.append(following)
            return "\n".join(body)
    raise FlowError(f"no section '{title}' in the final report")


def setup_slack(report):
    """Worst setup slack (ns) from the final report's report_worst_slack."""
    body = section(report, "finish report_worst_slack")
    values = re.findall(r"^worst slack max (\S+)\s*$", body, re.MULTILINE)
    if len(values) != 1:
        raise FlowError("no single 'worst slack max' line in the final report")
    if not re.fullmatch(NUMBER, values[0]):
        raise FlowError(f"garbled setup slack: {values[0]!r}")
    return float(values[0])


def hold_slack(report):
    """Worst hold slack (ns): the least of the min paths, one for each path group."""
    body = section(report, "finish report_checks -path_delay min")
    slacks = []
    for line in body.splitlines():
        if "slack (" not in line:
            continue
        match = re.fullmatch(rf"\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*", line)
        if not match:
            raise FlowError(f"garbled slack line: {line.strip()!r}")
        slacks.append(float(match.group(1)))
    if not slacks:
        raise FlowError("no min path in the final report")
    return min(slacks)


def corners_timed(report):
    """Both Liberty corners must appear among the final report's paths."""
    found = set(re.findall(r"^Corner: (\w+)\s*$", report, re.MULTILINE))
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise FlowError(f"the final report has no path at corner {', '.join(missing)}")


def derated(sdc):
    """The constraints of the final timing must carry the 5 % derate."""
    for edge, factor in DERATES.items():
        values = re.findall(rf"^set_timing_derate -{edge} ({NUMBER})\s*$", sdc, re.MULTILINE)
        if not values or any(abs(float(value) - factor) > 1e-6 for value in values):
            raise FlowError(f"the final constraints do not derate -{edge} by {factor}")


def drc_count(report):
    """Violations left by detailed routing; the clean report is empty."""
    return sum(1 for line in report.splitlines() if line.strip().startswith("violation type:"))


def antenna_count(log):
    """Net and pin violations of the last antenna check in the routing log."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations\.", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\S+) pin violations\.", log)
    if not nets or not pins:
        raise FlowError("no antenna check in the routing log")
    for value in (nets[-1], pins[-1]):
        if not value.isdigit():
            raise FlowError(f"garbled antenna count: {value!r}")
    return max(int(nets[-1]), int(pins[-1]))


def route_errors(*logs):
    """Errors reported by global or detailed routing."""
    return sum(len(re.findall(r"^\[ERROR ", log, re.MULTILINE)) for log in logs)


def figures(work):
    """The three figures from the flow's own reports under work."""
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")

    final = read(os.path.join(reports, "6_finish.rpt"))
    corners_timed(final)
    derated(read(os.path.join(results, "6_1_fill.sdc")))
    route_log = read(os.path.join(logs, "5_2_route.log"))
    violations = (drc_count(read(os.path.join(reports, "5_route_drc.rpt")))
                  + antenna_count(route_log)
                  + route_errors(read(os.path.join(logs, "5_1_grt.log")), route_log))
    return {
        "setup_slack_ns": setup_slack(final),
        "hold_slack_ns": hold_slack(final),
        "violations": violations,
    }


def flow(work):
    """Run the stock flow from an empty work folder; returns the wall time (s)."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isdir(flow_home):
        raise FlowError("FLOW_HOME does not name the OpenROAD flow")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}"]
    start = time.monotonic()
    with open(os.path.join(work, "make.log"), "w") as log:
        try:
            done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise FlowError(f"make: {error}")
    if done.returncode != 0:
        raise FlowError(f"the flow exited with {done.returncode}, see {work}/make.log")
    return time.monotonic() - start


def main():
    work = os.path.join(ROOT, "build", "flow")
    seconds = flow(work)
    print(f"flow run in {work}, {seconds / 60:.1f} min")
    result = figures(work)
    print(f"setup_slack_ns = {result['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.3f}")
    print(f"violations = {result['violations']}")


if __name__ == "__main__":
    run(main, "flow bench", FlowError)
