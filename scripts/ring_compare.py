#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring_compare.py   schematic and extracted DCO side by side
# ----------------------------------------------------------------------------
# make ring runs the ring bench of signoff/dco.toml at every corner on the
# schematic and on the extracted layout, each into build/ring_VIEW_CORNER.
# This script reads the figures that each run printed and writes them side
# by side into build/ring.md.

import math
import re
import sys
from pathlib import Path

BUILD   = Path("build")
CORNERS = ("tt", "ss", "ff")
VIEWS   = ("schematic", "extracted")
LINE    = re.compile(r"^(\w+) = (\S+)$")

# figures of the table, in its order, with their labels
FIGURES = [("f_low_ghz",       "range_low (GHz)"),
           ("f_high_ghz",      "range_high (GHz)"),
           ("overlap_pct",     "band overlap (%)"),
           ("band_step_ratio", "band step over fine span"),
           ("edge_step_pct",   "worst edge step off T/6 (%)"),
           ("power_f_ghz",     "power run frequency (GHz)"),
           ("power_mw",        "ring power (mW)")]
FIGURES += [(f"coarse_step{k}_pct", f"coarse step {k} off T/6 (%)") for k in range(6)]
FIGURES += [(f"band{b}_{end}_ghz", f"band {b} {end} end (GHz)")
            for b in range(8) for end in ("slow", "fast")]


class CompareError(RuntimeError):
    """A run of make ring that is missing or cannot be read."""


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def log_path(view, corner, build=BUILD):
    return build / f"ring_{view}_{corner}" / "spec" / "ring" / corner / "command.log"


def read_figures(path, view):
    """{name: value} of one run's printed figures, checked against its view."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CompareError(f"{path}: {error}") from None
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            raise CompareError(f"{path}: unread line '{line}'")
        try:
            value = float(match[2])
        except ValueError:
            value = float("nan")
        if not math.isfinite(value):
            raise CompareError(f"{path}: '{match[2]}' is not a number")
        figures[match[1]] = value
    missing = [name for name, _ in FIGURES if name not in figures]
    if missing or "drawn" not in figures:
        raise CompareError(f"{path}: no {', '.join(missing or ['drawn'])}")
    if figures["drawn"] != (view == "extracted"):
        raise CompareError(f"{path}: the run's DCO is not the {view}")
    return figures


def table(build=BUILD):
    """The figures of every corner and view as a Markdown table."""
    runs = {(view, corner): read_figures(log_path(view, corner, build), view)
            for corner in CORNERS for view in VIEWS}
    head = ["Figure"] + [f"{corner} {view}" for corner in CORNERS for view in VIEWS]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for name, label in FIGURES:
        cells = [f"{runs[(view, corner)][name]:.4g}" for corner in CORNERS for view in VIEWS]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main():
    try:
        text = table()
    except CompareError as error:
        sys.exit(f"ring_compare: {error}")
    (BUILD / "ring.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
