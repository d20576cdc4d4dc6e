# ----------------------------------------------------------------------------
# test_model_step.py   closed form against the controller's step response
# ----------------------------------------------------------------------------
# A fine-grained plant keeps the code's quantisation small against a step of
# about 19 LSB, so the pipeline delay of the closed form shows in the fit.

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import closed_form, runner  # noqa: E402
from model.plant import Parameters  # noqa: E402

N       = 5
KI      = 830      # 19.5 LSB a cycle
KP      = 425      # 10 LSB a cycle
STEP    = -0.012   # frequency step, under the four-cycle freeze
AFTER   = 150
CYCLES  = 300
PHASES  = (0.1, 0.35, 0.6, 0.85)


def fine_plant():
    """Bands 15% apart, band 4 centred on 500 MHz with a 4% fine span."""
    return Parameters({
        "corner": "tt", "vdd": 1.2, "reference_band": 4,
        "period0":  [2.04e-9 * (1 + 0.15 * (4 - band)) for band in range(8)],
        "period63": [1.96e-9 * (1 + 0.15 * (4 - band)) for band in range(8)],
        "bit_period": [2.0 ** bit for bit in range(6)],
        "supply_v": [1.08, 1.32], "supply_ratio": [1.0, 1.0],
        "edge_phase": [index / 6 for index in range(6)],
        "tap_s": [(40 + 55 * index) * 1e-12 for index in range(8)]})


def ideal_lut(parameters):
    step = 2e-9 / 6
    taps = parameters.tap_s
    middles = np.concatenate(([taps[0] / 2], (taps[:-1] + taps[1:]) / 2,
                              [taps[-1] + (taps[-1] - taps[0]) / 14]))
    return [int(round(value)) for value in middles / step * 256]


@pytest.fixture(scope="module")
def response(tmp_path_factory):
    parameters = fine_plant()
    runs = runner.simulate("model.runs:trajectories", {
        "parameters": parameters.as_dict(), "n": N, "preset": [4, 28],
        "ki": KI, "kp": KP, "lut": ideal_lut(parameters), "cycles": CYCLES,
        "start_phases": list(PHASES), "drift_step": STEP, "step_after": AFTER},
        tmp_path_factory.mktemp("step"), "step")
    codes = np.array([run["fine"] for run in runs], dtype=float)
    assert not np.any([run["frozen"] for run in runs]), "a droop rule froze the loop"
    deviation = codes - codes[:, AFTER - 30:AFTER].mean(axis=1, keepdims=True)
    k = closed_form.k_from_kdco(parameters.kdco_hz(4, 32))
    return deviation.mean(axis=0)[AFTER:], k


def misfit(measured, k, delay):
    predicted = closed_form.code_step(k, KI * closed_form.GAIN_UNIT,
                                      KP * closed_form.GAIN_UNIT, delay, STEP * N,
                                      len(measured))
    return np.sqrt(np.mean((measured - predicted) ** 2)), predicted


def test_closed_form_follows_the_controller(response):
    measured, k = response
    error, predicted = misfit(measured, k, closed_form.PIPELINE)
    assert predicted[-1] == pytest.approx(-STEP * N / k, rel=0.01)
    assert measured[-40:].mean() == pytest.approx(predicted[-1], rel=0.1)
    assert error < 0.05 * abs(predicted[-1])


def test_pipeline_delay_fits_best(response):
    measured, k = response
    errors = {delay: misfit(measured, k, delay)[0] for delay in range(1, 9)}
    assert min(errors, key=errors.get) == closed_form.PIPELINE
