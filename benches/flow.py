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

from benches import logic  # noqa: E402
from benches.lib.gate_level import GateLevelError, cut_window, simulate  # noqa: E402
from benches.lib.netlist import NetlistError, clock_census  # noqa: E402
from benches.lib.ngspice import cpu_s  # noqa: E402
from checks import CheckError, read_verdicts  # noqa: E402

SCRIPT  = ROOT / "flow" / "run.sh"
WORK    = ROOT / "build" / "flow"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "rumflo_ctrl" / "base"
NETLIST = WORK / "routed.v"

# The gate-level run plays the logic bench's droop scenario, and its dump
# covers 30 reference cycles from the lock flag's rise, which end before
# the scenario's status clear and droop.
SCENARIO  = "droop"
WINDOW_NS = 300.0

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


ANNOTATION = re.compile(r"^(\S+)\s+(\S+)\s*$")


def annotation(text):
    """(pins with activity from the dump, their share of all pins in %).

    report_activity_annotation counts pins by the origin of their
    activity. A pin with no activity from the dump, unannotated or set by
    any other means, would make the power a guess, so it fails.
    """
    body = section(text, "report_activity_annotation")
    counts = {}
    for line in body.splitlines():
        if not line.strip():
            continue
        found = ANNOTATION.match(line)
        if not found:
            raise FlowError(f"unreadable activity line: {line.strip()}")
        origin, value = found.groups()
        count = number(value, origin)
        if count != int(count) or count < 0 or origin in counts:
            raise FlowError(f"activity line '{line.strip()}' is not a count")
        counts[origin] = int(count)
    if counts.get("vcd", 0) == 0:
        raise FlowError("no pin took its activity from the dump")
    share = 100.0 * counts["vcd"] / sum(counts.values())
    others = {origin: count for origin, count in counts.items()
              if origin != "vcd" and count > 0}
    if others:
        origin, count = next(iter(others.items()))
        raise FlowError(f"{count} pins have activity from '{origin}', not from the dump "
                        f"({share:.2f}% from the dump)")
    return counts["vcd"], share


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


def cell_area(text):
    """Cell area in um2 on the one 'cell area um2 A' line of the cells section."""
    body = section(text, "cells")
    found = re.findall(r"^cell area um2 (\S+)\s*$", body, re.M)
    if len(found) != 1:
        raise FlowError(f"section 'cells' has {len(found)} 'cell area um2' lines")
    area = number(found[0], "cell area")
    if area <= 0:
        raise FlowError(f"cell area {found[0]} is not an area")
    return area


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
    pins, share = annotation(typical)
    return {
        "route_violations":    drc + unrouted + antenna,
        "route_drc":           drc,
        "unrouted_nets":       unrouted,
        "antenna_violations":  antenna,
        "setup_slack_slow_ns": worst_slack(slow, "max"),
        "hold_slack_slow_ns":  worst_slack(slow, "min"),
        "setup_slack_fast_ns": worst_slack(fast, "max"),
        "hold_slack_fast_ns":  worst_slack(fast, "min"),
        "cells":               counted(typical, "cells", "cells"),
        "area_um2":            cell_area(typical),
        "annotated_pins":      pins,
        "annotated_share_pct": share,
        "power_mw":            power_mw(typical),
    }


# ----------------------------------------------------------------------------
# Netlist and gate-level run
# ----------------------------------------------------------------------------

def census(path):
    """Flip-flop counts by clock source of the netlist at PATH."""
    try:
        return clock_census(read(path))
    except NetlistError as error:
        raise FlowError(f"{Path(path).name}: {error}")


def verdict(path, scenario):
    """(failures, printed line) of SCENARIO's verdict in the file PATH.

    A run that stopped before its verdict fails the bench, because it has
    judged nothing.
    """
    try:
        found = read_verdicts(path)
    except CheckError as error:
        raise FlowError(str(error))
    if set(found) != {scenario}:
        raise FlowError(f"{Path(path).name} holds {sorted(found) or 'no verdict'}, "
                        f"not the verdict of {scenario} alone")
    failures, _, lines = logic.tally([scenario], found)
    return failures, lines[0]


def gate_level(netlist, folder):
    """The scenario on NETLIST; returns (failures, line, raw dump)."""
    try:
        verdicts, raw = simulate(netlist, folder, SCENARIO, WINDOW_NS)
    except GateLevelError as error:
        raise FlowError(str(error))
    failures, line = verdict(verdicts, SCENARIO)
    return failures, line, raw


def window(raw):
    """The dump RAW cut to its window; returns (dump, (start, end) in ns)."""
    dump = raw.with_name("window.vcd")
    try:
        return dump, cut_window(raw, dump)
    except GateLevelError as error:
        raise FlowError(str(error))


def script(*arguments):
    status = subprocess.run(["sh", str(SCRIPT), *arguments], cwd=ROOT).returncode
    if status != 0:
        raise FlowError(f"{' '.join([SCRIPT.name, *arguments])} failed with status {status}")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def show(found):
    for name, value in found.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


def main():
    # The flow keeps its normal priority, as the loop bench does, because
    # sign-off starts it last and CI waits for it. At the lower priority of
    # the other benches it ran for 17 minutes of CI's 44.
    start = time.monotonic()
    found = {}

    # A stage that fails ends the bench with its error, after the figures of
    # the stages before it, so a scenario that never locks still shows its
    # failure while the power it leaves unmeasured fails the bench.
    try:
        script()
        counts = census(NETLIST)
        found["flip_flops"]              = counts["flip_flops"]
        found["free_running_flip_flops"] = counts["free_running"]
        found["gated_flip_flops"]        = counts["gated"]
        found["divided_flip_flops"]      = counts["divided"]

        failures, line, raw = gate_level(NETLIST, WORK / "gate_level")
        print(line.replace("# ", "# gate level, ", 1))
        found["gate_level_failures"] = failures

        dump, (opened, closed) = window(raw)
        script("typ", str(dump))
        reports = figures(REPORTS)
    except FlowError as error:
        show(found)
        sys.exit(f"flow: {error}")
    wall = time.monotonic() - start

    found.update(reports)
    found["logic_power_mw"]        = found.pop("power_mw")
    found["power_window_start_ns"] = opened
    found["power_window_ns"]       = closed - opened

    print(f"# logic_power_mw at the typical corner with the routed parasitics, "
          f"every pin's activity from the gate-level {SCENARIO} run "
          f"from {opened:.1f} to {closed:.1f} ns, which opens at the lock flag's rise")
    show(found)
    print(f"wall_s = {wall:.1f}")
    print(f"cpu_s = {cpu_s():.1f}")


if __name__ == "__main__":
    main()
