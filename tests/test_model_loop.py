# ----------------------------------------------------------------------------
# test_model_loop.py   model runs that other benches call
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402
from model.plant import Parameters  # noqa: E402

TAPS = [(20 + 100 * index) * 1e-12 for index in range(8)]
STEP = 2e-9 / 6


def test_calibration_reads_back_the_tap_midpoints(tmp_path):
    lut, status = loop.calibrated_lut(TAPS, STEP, tmp_path)
    assert status & 8 and not status & 16
    midpoints = [10, 70, 170, 270]   # ps, the codes inside one coarse step
    expected = [value * 1e-12 / STEP * 256 for value in midpoints]
    assert np.abs(np.array(lut[:4]) - expected).max() <= 8
    assert all(np.diff(lut) >= 0)


def test_calibration_rejects_a_step_outside_the_range(tmp_path):
    with pytest.raises(ValueError):
        loop.calibrated_lut(TAPS, 1e-9, tmp_path)
    with pytest.raises(ValueError):
        loop.calibrated_lut(TAPS, 0.0, tmp_path)


def test_fine_codes_settle_on_the_plant_code(tmp_path):
    parameters = loop.calibration_plant(TAPS, 5)
    lut, _ = loop.calibrated_lut(TAPS, STEP, tmp_path)
    codes, enable = loop.fine_codes(parameters, 5, (0, 10), 160, 80, lut, 0.3, 200,
                                    tmp_path)
    assert len(codes) == 200 and enable > 0
    target = min(range(64), key=lambda fine: abs(parameters.period(0, fine) - 2e-9))
    assert abs(np.mean(codes[-50:]) - target) <= 1
    assert 10 in codes[:20]
    assert isinstance(parameters, Parameters)


def test_record_starts_at_the_ring_enable_with_the_preset(tmp_path):
    parameters = loop.calibration_plant(TAPS, 5)
    lut, _ = loop.calibrated_lut(TAPS, STEP, tmp_path)
    result = loop.trajectory(parameters, 5, (0, 10), 160, 80, lut, 0.3, 12, tmp_path)
    assert len(result["fine"]) == 12
    assert result["fine"][:3] == [10, 10, 10]
    assert 32 not in result["fine"]
