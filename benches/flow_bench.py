"""Sequencer flow bench"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN_SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = Path("sky130hd") / "wake_seq" / "base"
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$")


class ReportError(Exception):
    pass


def sections(report):
    """{title: body} of a report of ORFS's report_metrics."""
    found = {}
    lines = report.splitlines()
    for index, line in enumerate(lines):
        if re.fullmatch(r"=+", line.strip()) and index + 2 < len(lines) and re.fullmatch(r"-+", lines[index + 2].strip()):
            body = []
            for following in lines[index + 3:]:
                if re.fullmatch(r"=+", following.strip()):
                    break
                body.append(following)
            found[lines[index + 1].strip()] = "\n".join(body)
    return found


def section(report, title):
    found = sections(report)
    if title not in found:
        raise ReportError(f"the report has no section '{title}'")
    return found[title]


def worst_slack(slacks):
    """The least of the slacks, in ns."""
    slacks = list(slacks)
    if not slacks:
        raise ReportError("no slack to compare")
    return min(slacks)


def path_slacks(body):
    """The slack of every path in a report of report_checks."""
    slacks = []
    for line in body.splitlines():
        if "slack (" in line:
            match = SLACK.match(line)
            if not match:
                raise ReportError(f"can't read the slack line '{line.strip()}'")
            slacks.append(float(match[1]))
    if not slacks:
        raise ReportError("a path report holds no slack line")
    return slacks


def setup_slack(report):
    """Worst setup slack of the final report, over its corners and path groups."""
    summary = [line for line in section(report, "finish report_worst_slack").splitlines() if line.startswith("worst slack max")]
    if not summary:
        raise ReportError("the final report has no line 'worst slack max'")
    match = re.fullmatch(r"worst slack max (-?\d+(?:\.\d+)?)\s*", summary[-1])
    if not match:
        raise ReportError(f"can't read the line '{summary[-1].strip()}'")
    return worst_slack([float(match[1])] + path_slacks(section(report, "finish report_checks -path_delay max")))


def hold_slack(report):
    """Worst hold slack of the final report, over its corners and path groups."""
    return worst_slack(path_slacks(section(report, "finish report_checks -path_delay min")))


def last_count(log, tag, pattern, what):
    """The count in the last line of the log that carries the tag."""
    lines = [line for line in log.splitlines() if tag in line]
    if not lines:
        raise ReportError(f"the route log gives no {what}")
    match = re.fullmatch(pattern, lines[-1].strip())
    if not match:
        raise ReportError(f"can't read the {what} in '{lines[-1].strip()}'")
    return int(match[1])


def routing_violations(route_log, drc_report):
    """DRC violations left by the detailed router, from its last count and its report."""
    counted = last_count(route_log, "DRT-0199", r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "DRC count")
    listed = len(re.findall(r"^violation type:", drc_report, re.M))
    return max(counted, listed)


def antenna_violations(route_log):
    """Antenna violations of the check after detailed routing: violating pins, or nets if more."""
    nets = last_count(route_log, "ANT-0002", r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna net count")
    pins = last_count(route_log, "ANT-0001", r"\[INFO ANT-0001\] Found (\d+) pin violations\.", "antenna pin count")
    return max(nets, pins)


def check_derate(sdc):
    """Fail unless the final constraints derate early and late paths by 5 % at least."""
    for side, bound in DERATE.items():
        match = re.search(rf"^set_timing_derate -{side} (\S+)\s*$", sdc, re.M)
        if not match:
            raise ReportError(f"the final SDC has no {side} derate on cells and nets")
        factor = float(match[1])
        if (side == "early" and factor > bound) or (side == "late" and factor < bound):
            raise ReportError(f"the final SDC derates {side} paths by {factor}, not {bound}")


def check_corners(report_log):
    """Fail unless the final report read a Liberty file for every corner."""
    for corner in CORNERS:
        if not re.search(rf"^read_liberty -corner {corner} \S+\.lib\s*$", report_log, re.M):
            raise ReportError(f"the final report read no Liberty file for the {corner} corner")


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def run_flow(work, log_path):
    """Run the flow into work, log its output, and print each stage as it starts."""
    environment = dict(os.environ, NUM_CORES="2")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["bash", str(RUN_SCRIPT), str(work)], cwd=ROOT, env=environment,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            log.write(line)
            stage = re.match(r"Running (\S+), stage (\S+)", line)
            if stage:
                print(f"flow: stage {stage[2]}", flush=True)
        return process.wait()


def measure(work):
    reports, logs, results = (work / kind / DESIGN for kind in ("reports", "logs", "results"))
    route_log = read(logs / "5_2_route.log")
    drc_report = read(reports / "5_route_drc.rpt")
    read(reports / "drt_antennas.log")
    finish = read(reports / "6_finish.rpt")
    check_corners(read(logs / "6_report.log"))
    check_derate(read(results / "6_1_fill.sdc"))
    return {
        "routing": routing_violations(route_log, drc_report),
        "antenna": antenna_violations(route_log),
        "setup": setup_slack(finish),
        "hold": hold_slack(finish),
    }


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("Error: SIGNOFF_DIR is not set", flush=True)
        return 1
    work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"

    # start from an empty work folder, so that make reuses nothing
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log_path = work.parent / "flow.log"

    print(f"flow: running into {work}", flush=True)
    code = run_flow(work, log_path)
    if code != 0:
        print(f"Error: the flow stopped with exit code {code}; see {log_path}", flush=True)
        return 1

    try:
        figures = measure(work)
    except (ReportError, ValueError) as error:
        print(f"Error: {error}", flush=True)
        return 1

    print(f"flow: {figures['routing']} routing and {figures['antenna']} antenna violations", flush=True)
    print(f"violations = {figures['routing'] + figures['antenna']}")
    print(f"setup_slack = {figures['setup']:g}")
    print(f"hold_slack = {figures['hold']:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
