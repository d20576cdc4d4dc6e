# ----------------------------------------------------------------------------
# gate_level.py   routed netlist in Icarus with a logic scenario
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path

from cocotb_tools.runner import Icarus

from .rtl import cell_models

ROOT     = Path(__file__).resolve().parents[2]
SCENARIO = ROOT / "tests" / "logic"
WINDOW   = ROOT / "flow" / "activity_window.v"
TOP      = "rumflo_ctrl"


class GateLevelError(Exception):
    """A gate-level run that did not finish, or a dump that cannot be read."""


# ----------------------------------------------------------------------------
# Simulator
# ----------------------------------------------------------------------------
# The cocotb runner passes vvp '-none' unless it adds an FST dump of the
# whole run, and '-none' mutes every $dumpvars. It is swapped for '-vcd',
# so the window module alone decides what is written.

class DumpingIcarus(Icarus):
    """Icarus runner whose $dumpvars writes VCD."""

    def _test_command(self):
        return [["-vcd" if part == "-none" else part for part in command]
                for command in super()._test_command()]


def build(runner, netlist, folder):
    """Compile NETLIST with the kit's cell models and the window module."""
    sources = [Path(netlist), WINDOW] + cell_models(folder / "cells")
    try:
        runner.build(sources=sources, hdl_toplevel=TOP,
                     build_dir=folder / "sim", build_args=["-s", "activity_window"],
                     timescale=("1ns", "1ps"), always=True,
                     log_file=folder / "build.log")
    except (SystemExit, Exception) as error:
        raise GateLevelError(f"the netlist does not compile ({error}), "
                             f"see {folder / 'build.log'}")


def simulate(netlist, folder, scenario, window_ns):
    """Run SCENARIO on NETLIST in FOLDER; returns (verdicts file, raw dump).

    The dump covers WINDOW_NS from the lock flag's first rise.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / scenario
    work.mkdir(exist_ok=True)
    verdicts = folder / "verdicts.jsonl"
    verdicts.write_text("")
    dump = work / "window_raw.vcd"
    dump.unlink(missing_ok=True)

    runner = DumpingIcarus()
    build(runner, netlist, folder)
    paths = [str(SCENARIO), str(ROOT), os.environ.get("PYTHONPATH", "")]
    environment = {"LOGIC_VERDICTS": str(verdicts),
                   "PYTHONPATH": os.pathsep.join(path for path in paths if path)}
    try:
        runner.test(test_module="scenarios", hdl_toplevel=TOP,
                    test_filter=rf"\.{scenario}$", build_dir=folder / "sim",
                    test_dir=work, results_xml=str(work / "results.xml"), seed=1,
                    plusargs=[f"+window_vcd={dump}", f"+window_ns={window_ns}"],
                    extra_env=environment, log_file=work / "run.log")
    except (SystemExit, Exception) as error:
        raise GateLevelError(f"the {scenario} simulation failed ({error}), "
                             f"see {work / 'run.log'}")
    return verdicts, dump


# ----------------------------------------------------------------------------
# Activity window
# ----------------------------------------------------------------------------
# Icarus opens the dump with the time of $dumpvars, and $dumpoff follows
# the time of the window's end. Everything from $dumpoff on is cut.

UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}


def timescale(header):
    """The time unit in ns of a dump's HEADER."""
    found = re.search(r"\$timescale\s+(\d+)\s*(fs|ps|ns|us)\s+\$end", header)
    if not found:
        raise GateLevelError("the dump has no readable timescale")
    return int(found.group(1)) * UNITS[found.group(2)]


def cut_window(raw, cut):
    """Copy the dump RAW up to its $dumpoff into CUT; returns (start, end) in ns."""
    raw, cut = Path(raw), Path(cut)
    if not raw.is_file():
        raise GateLevelError(f"{raw.name} is missing: the lock flag never rose")
    unit = None
    start = end = None
    header = []
    closed = False
    with open(raw) as source, open(cut, "w") as out:
        for line in source:
            word = line.strip()
            if word.startswith("$dumpoff"):
                closed = True
                break
            if word.startswith("#"):
                time = word[1:]
                if not time.isdigit():
                    raise GateLevelError(f"{raw.name}: '{word}' is not a time")
                end = int(time)
            elif word.startswith("$dumpvars"):
                start = end
            elif header is not None:
                header.append(word)
                if word.startswith("$enddefinitions"):
                    unit = timescale(" ".join(header))
                    header = None
            out.write(line)
    if unit is None:
        raise GateLevelError(f"{raw.name} has no header")
    if start is None:
        raise GateLevelError(f"{raw.name} has no $dumpvars with a time")
    if not closed:
        raise GateLevelError(f"{raw.name} has no $dumpoff: the run ended inside the window")
    if end <= start:
        raise GateLevelError(f"{raw.name}: the window is empty")
    return start * unit, end * unit
