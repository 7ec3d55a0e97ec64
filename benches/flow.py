# ----------------------------------------------------------------------------
# flow.py  trim search routed and timed by the stock flow
# ----------------------------------------------------------------------------
"""Command bench 'flow' of signoff/pintail.toml.

Runs flow/run.sh on rtl/pc_search.sv in a folder of its own, then reads the
detailed router's log and the two corner timing reports that the script
leaves.  Prints route_violations, slack_slow_ns and slack_fast_ns, each slack
being the smaller of the worst setup and the worst hold slack at that corner.
"""
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
STAGE = pathlib.PurePosixPath("ihp-sg13g2", "pc_search", "base")
CORNERS = ("slow", "fast")

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.")
SLACK = re.compile(r"^(setup|hold)_slack_ns = (\S+)\s*$")
CORNER = re.compile(r"^corner = (\S+)\s*$")


class FlowError(Exception):
    """The flow failed, or one of its reports is missing or unreadable."""


# ---------------------------------------------------------------- parsing
def route_violations(text):
    """Violations left by the last detailed-routing iteration in a route log."""
    counts = []
    done = False
    for line in text.splitlines():
        match = VIOLATIONS.match(line)
        if match:
            if not match.group(1).isdigit():
                raise FlowError(f"unreadable violation count: {line.strip()}")
            counts.append(int(match.group(1)))
            done = False
        elif ROUTE_DONE.match(line):
            done = True
    if not counts:
        raise FlowError("route log has no violation count")
    if not done:
        raise FlowError("route log ends before detailed routing completes")
    return counts[-1]


def corner_slack(text, corner):
    """Smaller of the worst setup and worst hold slack in a corner's timing report, in ns."""
    corners = [match.group(1) for match in map(CORNER.match, text.splitlines()) if match]
    if corners != [corner]:
        raise FlowError(f"timing report is for {corners or 'no corner'}, not {corner}")
    slacks = {}
    for line in text.splitlines():
        match = SLACK.match(line)
        if not match:
            continue
        kind, value = match.groups()
        if kind in slacks:
            raise FlowError(f"{kind} slack given twice at {corner}")
        try:
            slacks[kind] = float(value)
        except ValueError:
            raise FlowError(f"unreadable {kind} slack at {corner}: {value}") from None
        if not math.isfinite(slacks[kind]):
            raise FlowError(f"{kind} slack at {corner} is {value}")
    missing = {"setup", "hold"} - slacks.keys()
    if missing:
        raise FlowError(f"timing report at {corner} lacks {', '.join(sorted(missing))} slack")
    return min(slacks.values())


def read_report(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise FlowError(f"missing report {path}: {error.strerror}") from None


# ---------------------------------------------------------------- run
def run_flow(work):
    work.mkdir(parents=True, exist_ok=True)
    log = work / "run.log"
    with open(log, "w") as output:
        result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)],
                                cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        raise FlowError("flow/run.sh failed:\n" + "\n".join(tail))


def figures(work):
    """The bench's three figures from the reports in a finished work folder."""
    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE
    values = {"route_violations": route_violations(read_report(logs / "5_2_route.log"))}
    for corner in CORNERS:
        values[f"slack_{corner}_ns"] = corner_slack(read_report(reports / f"timing_{corner}.rpt"), corner)
    return values


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    run_flow(work)
    values = figures(work)
    print(f"route_violations = {values['route_violations']}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {values[f'slack_{corner}_ns']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
