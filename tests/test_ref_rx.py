# ----------------------------------------------------------------------------
# test_ref_rx.py   known answers for the receiver bench measurements
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import ref_rx  # noqa: E402
from benches.lib.wave import WaveError, load  # noqa: E402

STEP = 1e-12


def clock(time, period, high, edge, delay=0.0, fall_delay=None):
    """0 to 1 V clock with linear edges. Edges start at DELAY and DELAY + HIGH
    of each period, the falling ones shifted by FALL_DELAY - DELAY."""
    fall_delay = delay if fall_delay is None else fall_delay
    points = [(0.0, 0.0)]
    for start in np.arange(0.0, time[-1] + period, period):
        rise, fall = start + delay, start + high + fall_delay
        points += [(rise, 0.0), (rise + edge, 1.0), (fall, 1.0), (fall + edge, 0.0)]
    at, level = zip(*points)
    return np.interp(time, at, level)


# ----------------------------------------------------------------------------
# Delay
# ----------------------------------------------------------------------------

def test_rise_and_fall_delays_are_told_apart():
    time = np.arange(0, 50e-9, STEP)
    source = clock(time, 10e-9, 5e-9, 0.5e-9)
    output = clock(time, 10e-9, 5e-9, 0.1e-9, delay=0.3e-9, fall_delay=0.5e-9)
    source_mid = 0.25e-9
    rise = ref_rx.edge_delays(time, source, output, 0.5, "rise")
    fall = ref_rx.edge_delays(time, source, output, 0.5, "fall")
    assert rise == pytest.approx(0.3e-9 + 0.05e-9 - source_mid, abs=2e-12)
    assert fall == pytest.approx(0.5e-9 + 0.05e-9 - source_mid, abs=2e-12)
    assert ref_rx.delay(time, source, output, 0.5) == pytest.approx(0.2e-9, abs=2e-12)


def test_delay_fails_without_output_edges():
    time = np.arange(0, 50e-9, STEP)
    source = clock(time, 10e-9, 5e-9, 0.5e-9)
    with pytest.raises(WaveError):
        ref_rx.delay(time, source, np.zeros_like(time), 0.5)


# ----------------------------------------------------------------------------
# Duty cycle
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("high", [3e-9, 7e-9])
def test_duty_is_high_share(high):
    time = np.arange(0, 60e-9, STEP)
    value = clock(time, 10e-9, high, 0.1e-9, delay=1e-9)
    assert ref_rx.duty(time, value, 0.5) == pytest.approx(high / 10e-9, abs=1e-3)


def test_duty_fails_on_a_flat_line():
    time = np.arange(0, 60e-9, STEP)
    with pytest.raises(WaveError):
        ref_rx.duty(time, np.ones_like(time), 0.5)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def unequal_edges(time, rise, fall, period=10e-9):
    """0 to 1 V clock whose linear rises take RISE and falls take FALL."""
    points = [(0.0, 0.0)]
    for start in np.arange(1e-9, time[-1], period):
        points += [(start, 0.0), (start + rise, 1.0),
                   (start + period / 2, 1.0), (start + period / 2 + fall, 0.0)]
    at, level = zip(*points)
    return np.interp(time, at, level)


@pytest.mark.parametrize("rise, fall", [(40e-12, 100e-12), (100e-12, 40e-12)])
def test_edges_are_timed_from_ten_to_ninety_percent(rise, fall):
    time = np.arange(0, 60e-9, STEP)
    value = unequal_edges(time, rise, fall)
    assert ref_rx.transition(time, value, 0.1, 0.9, "rise") == pytest.approx(0.8 * rise, abs=1e-12)
    assert ref_rx.transition(time, value, 0.1, 0.9, "fall") == pytest.approx(0.8 * fall, abs=1e-12)


def test_edges_fail_on_a_flat_line_or_swapped_levels():
    time = np.arange(0, 60e-9, STEP)
    with pytest.raises(WaveError):
        ref_rx.transition(time, np.zeros_like(time), 0.1, 0.9, "rise")
    value = unequal_edges(time, 40e-12, 100e-12)
    with pytest.raises(WaveError):
        ref_rx.transition(time, value, 0.9, 0.1, "fall")


# ----------------------------------------------------------------------------
# Thresholds
# ----------------------------------------------------------------------------

def schmitt(time, ramp, upper, lower):
    """Ideal Schmitt response of a ramp that rises then falls."""
    output, state = np.zeros_like(ramp), 0.0
    for index, level in enumerate(ramp):
        if level > upper:
            state = 1.0
        elif level < lower:
            state = 0.0
        output[index] = state
    return output


@pytest.mark.parametrize("upper, lower", [(0.66, 0.54), (0.70, 0.40)])
def test_thresholds_keep_their_order(upper, lower):
    time = np.linspace(0, 400e-9, 40001)
    ramp = np.where(time < 200e-9, time / 200e-9, 2 - time / 200e-9) * 1.2
    output = schmitt(time, ramp, upper, lower) * 1.2
    up, down = ref_rx.thresholds(time, ramp, output, 0.6)
    assert up == pytest.approx(upper, abs=1e-3)
    assert down == pytest.approx(lower, abs=1e-3)
    assert (up - down) * 1e3 == pytest.approx((upper - lower) * 1e3, abs=1)


def test_thresholds_fail_when_output_never_switches():
    time = np.linspace(0, 400e-9, 4001)
    ramp = np.where(time < 200e-9, time / 200e-9, 2 - time / 200e-9) * 1.2
    with pytest.raises(WaveError):
        ref_rx.thresholds(time, ramp, np.zeros_like(ramp), 0.6)


def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "timing.txt"
    path.write_text("time v(ref_in) v(ref_ck)\n0 0 0\n1e-9 0.5 x\n")
    with pytest.raises(WaveError):
        load(path)
