# ----------------------------------------------------------------------------
# test_model_runner.py   model jobs run side by side
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import loop, runner  # noqa: E402

TAPS = [(20 + 100 * index) * 1e-12 for index in range(8)]
LUT  = [26, 102, 179, 256, 333, 410, 486, 563, 640]


def trajectory_job(folder, phase, fine):
    parameters = loop.calibration_plant(TAPS, 5).as_dict()
    return ("model.runs:trajectory", {
        "parameters": parameters, "n": 5, "preset": [0, fine], "ki": 160, "kp": 80,
        "lut": LUT, "start_phase": phase, "cycles": 60}, folder, "trajectory")


def test_jobs_beside_give_what_each_gives_alone(tmp_path):
    jobs = [trajectory_job(tmp_path / "early", 0.3, 10),
            trajectory_job(tmp_path / "late", 0.7, 50)]
    beside = runner.simulate_beside(jobs)
    alone = [runner.simulate(*trajectory_job(tmp_path / "alone", 0.3, 10)),
             runner.simulate(*trajectory_job(tmp_path / "alone", 0.7, 50))]
    assert beside == alone
    assert beside[0]["fine"][:5] != beside[1]["fine"][:5]


def test_jobs_sharing_a_folder_fail(tmp_path):
    with pytest.raises(runner.RunError):
        runner.simulate_beside([trajectory_job(tmp_path, 0.3, 10),
                                trajectory_job(tmp_path, 0.7, 50)])
