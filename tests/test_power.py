# ----------------------------------------------------------------------------
# test_power.py   known answers for the supply power average
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import power  # noqa: E402
from benches.lib.wave import WaveError  # noqa: E402


def supply(cycles=10, period=10e-9):
    """Supply current of 1 mA with a triangular 4 mA spike in each cycle.

    The spike fills the first fifth of the cycle, so the mean current is
    1.4 mA. The time grid is dense under the spikes, so a plain mean of the
    samples reads high.
    """
    coarse = np.linspace(0.0, cycles * period, cycles * 20 + 1)
    fine = np.concatenate([np.linspace(k * period, k * period + 0.2 * period, 81)
                           for k in range(cycles)])
    time = np.unique(np.round(np.concatenate([coarse, fine]) / period * 400) / 400 * period)
    phase = np.mod(time, period) / period
    spike = np.clip(1.0 - np.abs(phase - 0.1) / 0.1, 0.0, 1.0)
    current = -(1e-3 + 4e-3 * spike)
    return time, current


def test_mean_power_over_whole_cycles():
    time, current = supply()
    watts = power.mean_power(time, 1.2, current, 10e-9, 60e-9)
    assert watts == pytest.approx(1.68e-3, rel=1e-6)
    assert -1.2 * np.mean(current) > 1.2 * 1.68e-3


def test_mean_power_sign_and_supply():
    time, current = supply()
    assert power.mean_power(time, 1.2, -current, 10e-9, 60e-9) < 0
    assert power.mean_power(time, 0.6, current, 10e-9, 60e-9) == pytest.approx(0.84e-3, rel=1e-6)


def test_mean_power_partial_cycle_differs():
    time, current = supply()
    whole = power.mean_power(time, 1.2, current, 10e-9, 60e-9)
    partial = power.mean_power(time, 1.2, current, 10e-9, 52e-9)
    assert partial > 1.04 * whole


def test_cycle_window_picks_whole_cycles():
    edges = np.array([1.0, 2.0, 3.5, 4.0, 5.0, 7.0])
    assert power.cycle_window(edges, 1, 3) == (2.0, 5.0)
    assert power.cycle_window(edges, 2, 3) == (3.5, 7.0)
    with pytest.raises(WaveError):
        power.cycle_window(edges, 3, 3)


@pytest.mark.parametrize("start, stop", [(-1e-9, 50e-9), (10e-9, 200e-9), (50e-9, 10e-9)])
def test_mean_power_refuses_window_outside(start, stop):
    time, current = supply()
    with pytest.raises(WaveError):
        power.mean_power(time, 1.2, current, start, stop)


def test_mean_power_refuses_garbled_record():
    time, current = supply()
    with pytest.raises(WaveError):
        power.mean_power(time, 1.2, current[:-1], 10e-9, 60e-9)
    broken = current.copy()
    broken[5] = np.nan
    with pytest.raises(WaveError):
        power.mean_power(time, 1.2, broken, 10e-9, 60e-9)
    with pytest.raises(WaveError):
        power.mean_power(time[::-1], 1.2, current, 10e-9, 60e-9)
