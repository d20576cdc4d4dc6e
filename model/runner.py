# ----------------------------------------------------------------------------
# runner.py   build the controller in Icarus and run a model job
# ----------------------------------------------------------------------------

import json
import os
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT     = Path(__file__).resolve().parents[1]
TOP      = "rumflo_ctrl"
ENTRY    = "model.entry"
JOB      = "RUMFLO_MODEL_JOB"


class RunError(RuntimeError):
    """A model job that left no result."""


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise RunError(f"no controller sources in {ROOT / 'rtl'}")
    return files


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
    runner.build(sources=list(rtl or sources()), hdl_toplevel=TOP,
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
