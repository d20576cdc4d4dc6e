# ----------------------------------------------------------------------------
# test_ngspice.py   failed runs read from ngspice logs
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.lib import ngspice  # noqa: E402
from benches.lib.ngspice import failed_lines  # noqa: E402

CLEAN = """Warning: redefinition of .subckt sg13g2_inv_1, ignored
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
code_high           =  5.900000e+01 at=  1.037651e-07
Note: Simulation executed from .control section
"""


def test_a_clean_log_has_no_failure():
    assert failed_lines(CLEAN) == []


def test_an_aborted_transient_fails():
    text = CLEAN + ("doAnalyses: TRAN:  Timestep too small; time = 1.46745e-07, "
                    "timestep = 7.8125e-23: cause unrecorded.\n\nsimulation aborted\n")
    assert len(failed_lines(text)) == 2


def test_errors_and_failed_measurements_fail():
    text = CLEAN + "Error: no such vector v(x)\nmeas tran span failed!\n"
    assert len(failed_lines(text)) == 2


def test_an_allowed_measurement_may_fail_and_no_other():
    stop = ("Error: measure  ring_stop  when(WHEN) : out of interval\n"
            " .meas tran ring_stop when v(n0)=0.6 rise=9 failed!\n")
    assert failed_lines(CLEAN + stop, allowed=("ring_stop",)) == []
    assert len(failed_lines(CLEAN + stop)) == 2
    other = "Error: measure  span  when(WHEN) : out of interval\nmeas tran span failed!\n"
    assert len(failed_lines(CLEAN + stop + other, allowed=("ring_stop",))) == 2
    lost = "Error: measure limited to tran, dc, sp, or ac analysis\n"
    assert len(failed_lines(CLEAN + lost, allowed=("ring_stop",))) == 1
    assert len(failed_lines(CLEAN + "meas tran ring_stop_late failed!\n",
                            allowed=("ring_stop",))) == 1


def test_background_lowers_the_priority_of_the_bench_and_its_runs():
    script = ("import os, subprocess, sys\n"
              "from benches.lib import ngspice\n"
              "before = os.nice(0)\n"
              "ngspice.background()\n"
              "child = subprocess.run([sys.executable, '-c', 'import os; print(os.nice(0))'],\n"
              "                       capture_output=True, text=True).stdout\n"
              "print(before, os.nice(0), int(child))\n")
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                          cwd=ROOT, check=True)
    before, after, child = map(int, done.stdout.split())
    assert after == min(before + ngspice.BACKGROUND_NICE, 19)
    assert child == after
