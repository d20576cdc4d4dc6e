# ----------------------------------------------------------------------------
# flow.py   loop controller routed, timed and powered by the stock flow
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.lib.ngspice import background, cpu_s  # noqa: E402

SCRIPT  = ROOT / "flow" / "run.sh"
REPORTS = ROOT / "build" / "flow" / "reports" / "ihp-sg13g2" / "rumflo_ctrl" / "base"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    """A report that is missing, lacks a section or cannot be read."""


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def read(path):
    """Text of the report at PATH."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path.name} is missing")
    return path.read_text()


def section(text, title):
    """Body of the section TITLE in a corner report.

    A section is a ruled title line (a line of '=', the title, a line of
    '-') and everything up to the next one.
    """
    pattern = re.compile(rf"^=+\n{re.escape(title)}\n-+\n(.*?)(?=^=+\n|\Z)", re.M | re.S)
    found = pattern.findall(text)
    if len(found) != 1:
        raise FlowError(f"section '{title}' found {len(found)} times")
    return found[0]


def number(text, what):
    """TEXT as a number; a word such as INF or an empty field fails."""
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{what}: '{text}' is not a number")
    return float(text)


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
# The corner report lists the worst path of every path group, each ending in
# a slack line. A section with no path, or with a slack line that does not
# read, fails, because a clean-looking report with no path times nothing.

SLACK = re.compile(r"^\s*(\S+)\s+slack\s+\((MET|VIOLATED)\)\s*$", re.M)


def worst_slack(text, side):
    """Worst slack in ns over the paths of one side ('max' or 'min')."""
    body = section(text, f"report_checks -path_delay {side}")
    lines = [line for line in body.splitlines() if "slack" in line and "(" in line]
    matches = SLACK.findall(body)
    if not matches:
        raise FlowError(f"no path in report_checks -path_delay {side}")
    if len(matches) != len(lines):
        raise FlowError(f"unreadable slack line in report_checks -path_delay {side}")
    slacks = []
    for value, verdict in matches:
        slack = number(value, f"{side} slack")
        if (verdict == "VIOLATED") != (slack < 0):
            raise FlowError(f"{side} slack {value} marked {verdict}")
        slacks.append(slack)
    return min(slacks)


def constraint_warnings(text):
    """Lines that check_setup printed; a clean set-up prints none."""
    return [line for line in section(text, "check_setup").splitlines() if line.strip()]


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+", re.M)


def power_mw(text):
    """Total power in mW from the report_power table, which is in watts."""
    body = section(text, "report_power")
    found = TOTAL.findall(body)
    if len(found) != 1:
        raise FlowError(f"report_power has {len(found)} readable Total lines")
    internal, switching, leakage, total = (number(v, "power") for v in found[0])
    if abs(internal + switching + leakage - total) > 0.01 * abs(total) + 1e-12:
        raise FlowError("report_power's Total is not the sum of its parts")
    return total * 1e3


# ----------------------------------------------------------------------------
# Routing checks
# ----------------------------------------------------------------------------

def counted(text, title, label):
    """The count N on the one line 'LABEL N' of section TITLE."""
    body = section(text, title)
    found = re.findall(rf"^{re.escape(label)} (\S+)\s*$", body, re.M)
    if len(found) != 1:
        raise FlowError(f"section '{title}' has {len(found)} '{label}' lines")
    value = number(found[0], label)
    if value < 0 or value != int(value):
        raise FlowError(f"{label}: {found[0]} is not a count")
    return int(value)


def drc_violations(text):
    """Violations in the detailed router's DRC report.

    Every violation starts with a 'violation type:' line and carries
    indented detail lines. A clean route leaves the report empty.
    """
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace():
            raise FlowError(f"unreadable DRC report line: {line.strip()}")
    if count == 0 and text.strip():
        raise FlowError("DRC report has lines but no violation")
    return count


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(reports):
    """Every printed figure of the bench from the report folder REPORTS."""
    reports = Path(reports)
    slow = read(reports / "corner_slow.rpt")
    fast = read(reports / "corner_fast.rpt")
    typical = read(reports / "corner_typ.rpt")
    for name, text in (("slow", slow), ("fast", fast), ("typ", typical)):
        warnings = constraint_warnings(text)
        if warnings:
            raise FlowError(f"check_setup at {name}: {warnings[0]}")

    drc = drc_violations(read(reports / "5_route_drc.rpt"))
    unrouted = counted(typical, "unrouted nets", "unrouted nets")
    antenna = counted(typical, "check_antennas", "antenna violations")
    return {
        "route_violations":    drc + unrouted + antenna,
        "route_drc":           drc,
        "unrouted_nets":       unrouted,
        "antenna_violations":  antenna,
        "setup_slack_slow_ns": worst_slack(slow, "max"),
        "hold_slack_slow_ns":  worst_slack(slow, "min"),
        "setup_slack_fast_ns": worst_slack(fast, "max"),
        "hold_slack_fast_ns":  worst_slack(fast, "min"),
        "power_mw":            power_mw(typical),
    }


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    background()
    start = time.monotonic()
    status = subprocess.run(["sh", str(SCRIPT)], cwd=ROOT).returncode
    wall = time.monotonic() - start
    if status != 0:
        sys.exit(f"flow: {SCRIPT.name} failed with status {status}")
    try:
        found = figures(REPORTS)
    except FlowError as error:
        sys.exit(f"flow: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"wall_s = {wall:.1f}")
    print(f"cpu_s = {cpu_s():.1f}")


if __name__ == "__main__":
    main()
