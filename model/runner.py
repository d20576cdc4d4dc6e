# ----------------------------------------------------------------------------
# runner.py   build the controller in Icarus and run a model job
# ----------------------------------------------------------------------------

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cocotb_tools.runner import get_runner

from benches.lib.rtl import KitError, cell_models, rtl_files

ROOT     = Path(__file__).resolve().parents[1]
TOP      = "rumflo_ctrl"
ENTRY    = "model.entry"
JOB      = "RUMFLO_MODEL_JOB"


class RunError(RuntimeError):
    """A model job that left no result."""


def sources(folder, rtl=None):
    """The controller's files, or RTL, and the kit's cell models in FOLDER."""
    try:
        return list(rtl or rtl_files()) + cell_models(folder)
    except KitError as error:
        raise RunError(str(error)) from error


def simulate(function, arguments, folder, name="job", rtl=None):
    """Run async FUNCTION ("module:name") with the controller as DUT.

    The function is called as FUNCTION(dut, **ARGUMENTS) inside the cocotb
    process and must return something JSON can hold, which is returned here.
    RTL replaces the controller sources, for a patched copy.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    build = folder / "icarus"
    job = folder / f"{name}.json"
    result = folder / f"{name}_result.json"
    result.unlink(missing_ok=True)
    job.write_text(json.dumps({"function": function, "arguments": arguments,
                               "result": str(result)}))

    runner = get_runner("icarus")
    runner.build(sources=sources(build / "cells", rtl), hdl_toplevel=TOP,
                 build_args=["-g2012"], timescale=("1ns", "1ps"),
                 build_dir=build, log_file=build / "build.log")
    path = os.pathsep.join([str(ROOT)] + sys.path)
    runner.test(test_module=ENTRY, hdl_toplevel=TOP, build_dir=build,
                test_dir=folder, seed=1,
                extra_env={JOB: str(job), "PYTHONPATH": path},
                log_file=folder / f"{name}.log")
    if not result.is_file():
        raise RunError(f"model job {function} left no result; see "
                       f"{folder / (name + '.log')}")
    return json.loads(result.read_text())


def simulate_beside(jobs, rtl=None):
    """Run each (function, arguments, folder, name) of JOBS as simulate() does.

    Every job builds and runs in its own folder and Icarus process, one job a
    thread, so the jobs take the wall time of the longest. Returns their
    results in the order of JOBS.
    """
    folders = [Path(folder).resolve() for _, _, folder, _ in jobs]
    if len(set(folders)) != len(folders):
        raise RunError("two model jobs share a folder")
    with ThreadPoolExecutor(max_workers=max(len(jobs), 1)) as pool:
        futures = [pool.submit(simulate, function, arguments, folder, name, rtl)
                   for function, arguments, folder, name in jobs]
        return [future.result() for future in futures]
