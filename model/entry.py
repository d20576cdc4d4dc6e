# ----------------------------------------------------------------------------
# entry.py   cocotb test that runs one model job
# ----------------------------------------------------------------------------

import importlib
import json
import os
from pathlib import Path

import cocotb

from model.runner import JOB


@cocotb.test()
async def job(dut):
    order = json.loads(Path(os.environ[JOB]).read_text())
    module, name = order["function"].split(":")
    function = getattr(importlib.import_module(module), name)
    result = await function(dut, **order["arguments"])
    Path(order["result"]).write_text(json.dumps(result))
