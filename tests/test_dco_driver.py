# ----------------------------------------------------------------------------
# test_dco_driver.py   known answers for the droop bench measurements
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import dco_driver  # noqa: E402
from benches.lib.wave import WaveError  # noqa: E402

PERIOD = 1 / 0.6e9
STEP_AT = 40e-9


def edges(before, after_periods):
    """Rising edges: BEFORE periods of PERIOD up to STEP_AT, then AFTER_PERIODS."""
    first = STEP_AT - before * PERIOD
    times = list(first + PERIOD * np.arange(before + 1))
    for period in after_periods:
        times.append(times[-1] + period)
    return np.array(times)


# ----------------------------------------------------------------------------
# Stretch
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("after", [
    [1.10, 1.20, 1.15, 1.50],
    [1.20, 1.10, 1.15, 1.50],
    [1.15, 1.10, 1.20, 1.50],
])
def test_stretch_takes_the_largest_of_three(after):
    rises = edges(20, [PERIOD * share for share in after])
    assert dco_driver.stretch(rises, STEP_AT) == pytest.approx(0.20, abs=1e-9)


def test_stretch_of_a_shortened_period_is_negative():
    rises = edges(20, [PERIOD * 0.9] * 4)
    assert dco_driver.stretch(rises, STEP_AT) == pytest.approx(-0.10, abs=1e-9)


def test_stretch_ignores_a_period_that_spans_the_step():
    # The period across the step grows by 30 %, the three after it by 5 %
    rises = edges(20, [PERIOD] * 4) - PERIOD / 2
    rises[20:] += np.array([0.0, 0.30, 0.35, 0.40, 0.45]) * PERIOD
    assert dco_driver.stretch(rises, STEP_AT) == pytest.approx(0.05, abs=1e-9)


def test_stretch_fails_with_too_few_periods():
    with pytest.raises(WaveError):
        dco_driver.stretch(edges(20, [PERIOD] * 2), STEP_AT)
    with pytest.raises(WaveError):
        dco_driver.stretch(edges(5, [PERIOD] * 4), STEP_AT)
    with pytest.raises(WaveError):
        dco_driver.stretch([], STEP_AT)


# ----------------------------------------------------------------------------
# Duty cycle
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("share", [0.45, 0.55])
def test_duty_is_high_share(share):
    rises = edges(20, [PERIOD] * 4)
    falls = rises + share * PERIOD
    assert dco_driver.duty(rises, falls, STEP_AT) == pytest.approx(share, abs=1e-9)


def test_duty_uses_only_cycles_before_the_step():
    rises = edges(20, [PERIOD * 1.2] * 4)
    falls = np.where(rises < STEP_AT, rises + 0.5 * PERIOD, rises + 0.2 * PERIOD)
    assert dco_driver.duty(rises, falls, STEP_AT) == pytest.approx(0.5, abs=1e-9)


def test_duty_fails_on_missing_falls():
    rises = edges(20, [PERIOD] * 4)
    with pytest.raises(WaveError):
        dco_driver.duty(rises, np.array([]), STEP_AT)
    with pytest.raises(WaveError):
        dco_driver.duty(rises[:5], rises[:5] + PERIOD / 2, STEP_AT)
