# ----------------------------------------------------------------------------
# test_model_figures.py   closed-form loop and run figures
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import closed_form, figures  # noqa: E402


# ----------------------------------------------------------------------------
# Closed form
# ----------------------------------------------------------------------------

def test_first_order_loop_matches_its_pole():
    gain = 0.063
    pole = 1 - gain
    omega = np.arccos((1 + pole ** 2 - 2 * gain ** 2) / (2 * pole))
    expected = omega / (2 * np.pi * closed_form.T_REF)
    hz, peaking = closed_form.bandwidth(1.0, gain, 0.0, 0)
    assert hz == pytest.approx(expected, rel=0.01)
    assert hz == pytest.approx(1.04e6, rel=0.02)
    assert peaking < 0.01


def test_pipeline_delay_raises_the_bandwidth():
    # Kdco Tref 0.0167, Ki 3.9 and Kp 2 give about 1.04 MHz without the
    # pipeline and 1.48 MHz with five cycles of it.
    without, _ = closed_form.bandwidth(0.0167, 3.9, 2.0, 0)
    with_delay, _ = closed_form.bandwidth(0.0167, 3.9, 2.0, 4)
    assert without == pytest.approx(1.04e6, rel=0.03)
    assert with_delay == pytest.approx(1.48e6, rel=0.03)


def test_large_gain_peaks_then_fails():
    _, peaking = closed_form.bandwidth(0.02, 10.0, 0.0, 4)
    assert peaking > 3
    with pytest.raises(closed_form.LoopError):
        closed_form.bandwidth(0.02, 300.0, 0.0, 4)


def test_code_step_settles_against_the_disturbance():
    steps = closed_form.code_step(0.0167, 3.9, 2.0, 4, 0.06, 400)
    assert steps[:5] == pytest.approx(0.0)
    assert steps[5] == pytest.approx(-0.06 * 5.9)
    assert steps[-1] == pytest.approx(-0.06 / 0.0167, rel=1e-3)


def test_bad_loop_fails():
    with pytest.raises(closed_form.LoopError):
        closed_form.bandwidth(0.0, 3.9, 2.0, 4)


# ----------------------------------------------------------------------------
# Run figures
# ----------------------------------------------------------------------------

def test_shortest_share_and_locked_period():
    rises = np.cumsum([2.0, 2.0, 2.0, 2.4, 1.9, 2.0, 2.0])
    locked = figures.locked_period(rises, 0.0, 6.5)
    assert locked == pytest.approx(2.0)
    assert figures.shortest_share(rises, locked, 7.0) == pytest.approx(95.0)
    assert figures.shortest_share(rises, locked, 10.5) == pytest.approx(100.0)


def test_worst_in_both_orders():
    assert figures.worst({"n4": 99.0, "n6": 97.0}) == ("n6", 97.0)
    assert figures.worst({"n6": 97.0, "n4": 99.0}) == ("n6", 97.0)
    assert figures.worst({"a": 1.2e-6, "b": 2.5e-6}, key=max) == ("b", 2.5e-6)
    assert figures.worst({"b": 2.5e-6, "a": 1.2e-6}, key=max) == ("b", 2.5e-6)


def test_lock_time_from_records():
    records = [{"time": 10e-9 * k, "lock": int(k >= 40)} for k in range(60)]
    assert figures.lock_time(records, 100e-9) == pytest.approx(300e-9)
    with pytest.raises(figures.FigureError):
        figures.lock_time(records[:30], 100e-9)


def test_dither_of_a_limit_cycle():
    codes = [24, 24, 25, 24, 25, 25]
    rises = np.cumsum([2.0e-9, 2.0e-9, 2.01e-9, 2.0e-9, 2.01e-9])
    spread, changes, jitter = figures.dither(codes, rises)
    assert (spread, changes) == (1, 3)
    assert jitter == pytest.approx(np.std([2.0, 2.0, 2.01, 2.0, 2.01]) * 1e-9)


@pytest.mark.parametrize("rises", [[], [1e-9], [2e-9, 1e-9], [1e-9, np.nan]])
def test_missing_or_garbled_edges_fail(rises):
    with pytest.raises(figures.FigureError):
        figures.shortest_share(rises, 1e-9, 0.0)
    with pytest.raises(figures.FigureError):
        figures.worst({})
