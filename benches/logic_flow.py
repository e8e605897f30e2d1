"""Stock flow run of badc_logic on sky130hd: worst slack at the slow and fast corners, and route violations."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
REPORT_DIR = Path("logs/sky130hd/badc_logic/base")
RETIME = re.compile(r"^retime (\w+) (setup_slack_ns|hold_slack_ns|antenna_nets) (\S+)$", re.MULTILINE)
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class ReportError(Exception):
    pass


def parse_retime(text, corner):
    """Setup slack, hold slack (ns) and antenna nets of one corner's re-timing log."""
    found = {}
    for name, key, value in RETIME.findall(text):
        if name != corner:
            continue
        try:
            found[key] = float(value)
        except ValueError as error:
            raise ReportError(f"{corner}: unreadable {key} {value!r}") from error
        if not math.isfinite(found[key]):
            raise ReportError(f"{corner}: {key} is {value}")
    missing = {"setup_slack_ns", "hold_slack_ns", "antenna_nets"} - found.keys()
    if missing:
        raise ReportError(f"{corner}: no {', '.join(sorted(missing))} in the re-timing log")
    return found["setup_slack_ns"], found["hold_slack_ns"], int(found["antenna_nets"])


def route_violations(text):
    """Violations left by the detailed router's last iteration."""
    counts = ROUTE_VIOLATIONS.findall(text)
    if not counts:
        raise ReportError("the detailed route log gives no violation count")
    return int(counts[-1])


def summarise(retime_logs, route_log):
    """Worst setup and hold slack over the corners, and DRC plus antenna violations."""
    setup, hold, antenna = [], [], []
    for corner in CORNERS:
        if corner not in retime_logs:
            raise ReportError(f"no re-timing log for the {corner} corner")
        corner_setup, corner_hold, corner_antenna = parse_retime(retime_logs[corner], corner)
        setup.append(corner_setup)
        hold.append(corner_hold)
        antenna.append(corner_antenna)
    return min(setup), min(hold), route_violations(route_log) + max(antenna)


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    log = work / "run.log"
    with log.open("w") as output:
        done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], stdout=output,
                              stderr=subprocess.STDOUT, cwd=ROOT)
    if done.returncode != 0:
        print(f"logic_flow: flow/run.sh exited with {done.returncode}, see {log}", file=sys.stderr)
        return 1

    try:
        retime_logs = {corner: (work / f"retime_{corner}.log").read_text() for corner in CORNERS}
        route_log = (work / REPORT_DIR / "5_2_route.log").read_text()
        setup, hold, violations = summarise(retime_logs, route_log)
    except (OSError, ReportError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
