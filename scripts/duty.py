#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# duty.py   duty cycle samples of make duty in one table
# ----------------------------------------------------------------------------

import csv
import re
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
BUILD   = Path("build")
ROW     = "duty_cycle"
BENCH   = "dco_driver"
FIGURE  = "duty_pct"
SAMPLES = 8
MIDDLE  = 50.0           # duty cycle of an ideal clock, in %


class DutyError(RuntimeError):
    """A record of make duty that is missing or cannot be read."""


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
# signoff sim --out build/duty_C leaves spec/values.csv, one line for each
# sample of a row, and each run's folder under spec/dco_driver, C for the run
# without mismatch and C_sample_N for sample N. What it printed goes to
# build/duty_C.txt.

def run_folder(corner, build=BUILD):
    return build / f"duty_{corner}"


def log_path(corner, build=BUILD):
    return build / f"duty_{corner}.txt"


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DutyError(f"{what}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise DutyError(f"{what}: '{text}' is not a finite number")
    return value


def sample_duties(corner, build=BUILD, samples=SAMPLES):
    """{sample: duty in %} of the row's lines in the run's values.csv."""
    path = run_folder(corner, build) / "spec" / "values.csv"
    try:
        with open(path, newline="") as source:
            table = list(csv.DictReader(source))
    except OSError as error:
        raise DutyError(f"{path}: {error}") from None
    where = re.compile(rf"^{re.escape(corner)} sample (\d+)$")
    duties = {}
    for line in table:
        if line.get("row") != ROW:
            continue
        match = where.match(line.get("where") or "")
        if not match:
            raise DutyError(f"{path}: {ROW} at '{line.get('where')}', "
                            f"not a sample at {corner}")
        sample = int(match.group(1))
        if sample in duties:
            raise DutyError(f"{path}: sample {sample} twice")
        if line.get("unit") != "%":
            raise DutyError(f"{path}: sample {sample} in '{line.get('unit')}', not %")
        duties[sample] = number(line.get("value"), f"{path}, sample {sample}")
    expected = set(range(1, samples + 1))
    if set(duties) != expected:
        missing = sorted(expected - set(duties))
        extra = sorted(set(duties) - expected)
        raise DutyError(f"{path}: samples missing {missing}, unexpected {extra}")
    return dict(sorted(duties.items()))


def printed(path):
    """{name: value} of the 'name = number' lines that a bench printed."""
    try:
        text = path.read_text()
    except OSError as error:
        raise DutyError(f"{path}: {error}") from None
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if equals:
            figures[name.strip()] = number(value.strip(), f"{path}, {name.strip()}")
    return figures


def bench_figure(corner, run, name, build=BUILD):
    """One figure that the bench printed in one run's folder."""
    path = run_folder(corner, build) / "spec" / BENCH / run / "command.log"
    figures = printed(path)
    if name not in figures:
        raise DutyError(f"{path}: no {name}")
    return figures[name]


def verdict(corner, build=BUILD):
    """Sign-off's own verdict line of the row, as signoff sim printed it."""
    path = log_path(corner, build)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise DutyError(f"{path}: {error}") from None
    lines = [line.strip() for line in text.splitlines()
             if line.strip().startswith(f"row {ROW},")]
    if len(lines) != 1:
        raise DutyError(f"{path}: {len(lines)} verdict lines of {ROW}, 1 expected")
    return lines[0]


# ----------------------------------------------------------------------------
# Worst
# ----------------------------------------------------------------------------

def worst(duties):
    """(sample, duty) farthest from MIDDLE, the lower sample on a tie."""
    if not duties:
        raise DutyError("no samples")
    return max(sorted(duties.items()), key=lambda item: abs(item[1] - MIDDLE))


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def gather(corners, build=BUILD, samples=SAMPLES):
    """Every corner's samples, worst, run without mismatch, CPU and verdict."""
    result = {}
    for corner in corners:
        duties = sample_duties(corner, build, samples)
        result[corner] = {
            "duties":  duties,
            "cpu":     {sample: bench_figure(corner, f"{corner}_sample_{sample}", "cpu_s", build)
                        for sample in duties},
            "nominal": bench_figure(corner, corner, FIGURE, build),
            "nominal_cpu": bench_figure(corner, corner, "cpu_s", build),
            "worst":   worst(duties),
            "verdict": verdict(corner, build),
        }
    return result


def table(result):
    """The gathered figures as a short Markdown table with its notes."""
    lines = ["# Duty cycle at the lane with mismatch (make duty)", "",
             "| Corner | Sample | duty_pct | CPU (s) |",
             "|---|---|---|---|"]
    total = 0.0
    for corner, figures in result.items():
        for sample, duty in figures["duties"].items():
            lines.append(f"| {corner} | {sample} | {duty:.2f} | {figures['cpu'][sample]:.1f} |")
        sample, duty = figures["worst"]
        lines.append(f"| {corner} | worst, sample {sample} | {duty:.2f} | |")
        lines.append(f"| {corner} | no mismatch | {figures['nominal']:.2f} "
                     f"| {figures['nominal_cpu']:.1f} |")
        total += sum(figures["cpu"].values()) + figures["nominal_cpu"]
    lines += ["", f"CPU of every run above: {total:.0f} s.", ""]
    lines += [f"- {corner}: {figures['verdict']}" for corner, figures in result.items()]
    return "\n".join(lines) + "\n"


def main(corners):
    if not corners:
        sys.exit("duty: name the corners")
    try:
        text = table(gather(corners, ROOT / BUILD))
    except DutyError as error:
        sys.exit(f"duty: {error}")
    path = ROOT / BUILD / "duty.md"
    path.write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main(sys.argv[1:])
