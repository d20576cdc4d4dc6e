# ----------------------------------------------------------------------------
# logic.py   controller scenarios in Icarus around the model's plant
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
SCENARIO = ROOT / "tests" / "logic"
sys.path[:0] = [str(ROOT), str(SCENARIO)]

from benches.lib import rtl  # noqa: E402
from benches.lib.ngspice import cpu_s  # noqa: E402
from catalogue import SCENARIOS  # noqa: E402
from checks import CheckError, read_verdicts  # noqa: E402

TOP = "rumflo_ctrl"


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------

def build(runner, folder):
    """Compile the controller once for every scenario; False on failure."""
    if not (ROOT / "rtl" / f"{TOP}.sv").is_file():
        return False
    try:
        sources = rtl.sources(folder / "cells")
        runner.build(sources=sources, hdl_toplevel=TOP,
                     build_dir=folder / "sim", build_args=["-g2012"],
                     timescale=("1ns", "1ps"), always=True,
                     log_file=folder / "build.log")
    except (SystemExit, Exception) as error:
        print(f"logic: build failed ({error}), see {folder / 'build.log'}",
              file=sys.stderr)
        return False
    return True


def run(runner, folder, name, verdicts):
    """Run one scenario in its own simulation; False when the simulator failed."""
    work = folder / name
    work.mkdir(exist_ok=True)
    paths = [str(SCENARIO), str(ROOT), os.environ.get("PYTHONPATH", "")]
    environment = {"LOGIC_VERDICTS": str(verdicts),
                   "PYTHONPATH": os.pathsep.join(path for path in paths if path)}
    try:
        runner.test(test_module="scenarios", hdl_toplevel=TOP,
                    test_filter=rf"\.{name}$", build_dir=folder / "sim",
                    test_dir=work, results_xml=str(work / "results.xml"), seed=1,
                    extra_env=environment, log_file=work / "run.log")
    except (SystemExit, Exception) as error:
        print(f"logic: {name} simulation failed ({error})", file=sys.stderr)
        return False
    return True


# ----------------------------------------------------------------------------
# Verdict lines
# ----------------------------------------------------------------------------

def line(name, record):
    """One printed line: scenario, verdict, and each figure it checked."""
    if record is None:
        return f"# {name}: FAIL, no verdict (the simulation stopped before it)"
    verdict = "pass" if record["passed"] else "FAIL"
    shown = []
    for figure, value, passed, limit in record.get("checks") or []:
        mark = "" if passed else " FAILED"
        shown.append(f"{figure} {value} ({limit}){mark}" if limit
                     else f"{figure} {value}{mark}")
    text = f"# {name}: {verdict}, " + (", ".join(shown) or "no figure checked")
    for extra in (record.get("failures") or []) + (record.get("notes") or []):
        text += "; " + extra
    return text


def tally(names, verdicts):
    """(failures, scenarios run, lines) from the verdicts of NAMES."""
    failures = run_count = 0
    lines = []
    for name in names:
        record = verdicts.get(name)
        if record is not None:
            run_count += 1
        if record is None or not record["passed"]:
            failures += 1
        lines.append(line(name, record))
    return failures, run_count, lines


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    verdicts = folder / "verdicts.jsonl"
    verdicts.write_text("")

    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    if not build(runner, folder):
        sys.exit("logic: the controller does not compile")

    crashed = [name for name, _, _ in SCENARIOS
               if not run(runner, folder, name, verdicts)]
    try:
        found = read_verdicts(verdicts)
    except CheckError as error:
        sys.exit(f"logic: {error}")

    failures, run_count, lines = tally([name for name, _, _ in SCENARIOS], found)
    for text in lines:
        print(text)
    print(f"failures = {failures}")
    print(f"scenarios = {run_count}")
    print(f"cpu_s = {cpu_s():.1f}")
    if crashed:
        sys.exit("logic: the simulation failed in " + ", ".join(crashed))


if __name__ == "__main__":
    main()
