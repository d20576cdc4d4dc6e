# ----------------------------------------------------------------------------
# test_counter.py   known answers for the edge counter measurements
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import counter  # noqa: E402
from benches.lib import tuning  # noqa: E402
from benches.lib.wave import WaveError  # noqa: E402

PERIOD = 1e-9


def clock(cycles=200):
    """Clock rises at whole periods from 1 ns."""
    return (np.arange(cycles) + 1) * PERIOD


def capture_plan(offset=5):
    """Captures half a period after chosen rises, and the counts they hold."""
    rises = clock()
    cycles = np.array([3, 12, 15, 16, 30, 44, 45, 58, 73, 81])
    captures = rises[cycles] + 0.5 * PERIOD
    counts = (cycles + 1 + offset) % 16
    return rises, captures, counts


# ----------------------------------------------------------------------------
# Captured counts
# ----------------------------------------------------------------------------

def test_counts_that_follow_the_clock_have_no_error():
    rises, captures, counts = capture_plan()
    assert counter.count_errors(rises, captures, counts) == 0


def test_one_wrong_capture_is_one_error():
    rises, captures, counts = capture_plan()
    counts[4] = (counts[4] + 1) % 16
    assert counter.count_errors(rises, captures, counts) == 1
    counts = capture_plan()[2]
    counts[0] = (counts[0] - 3) % 16
    assert counter.count_errors(rises, captures, counts) == 1


def test_counting_both_edges_or_down_fails():
    rises, captures, counts = capture_plan()
    cycles = np.searchsorted(rises, captures)
    doubled = (2 * cycles) % 16
    down = (-cycles) % 16
    assert counter.count_errors(rises, captures, doubled) >= 5
    assert counter.count_errors(rises, captures, down) >= 5


def test_capture_one_edge_late_is_caught():
    rises, captures, counts = capture_plan()
    late = counts.copy()
    late[::2] = (late[::2] + 1) % 16
    assert counter.count_errors(rises, captures, late) == 5


def test_garbled_captures_fail():
    rises, captures, counts = capture_plan()
    with pytest.raises(WaveError):
        counter.count_errors(rises, captures, counts[:-1])
    with pytest.raises(WaveError):
        counter.count_errors(rises, captures[::-1], counts)
    with pytest.raises(WaveError):
        counter.count_errors(rises, captures, counts + 16)
    with pytest.raises(WaveError):
        counter.count_errors(rises, captures[:1], counts[:1])


def test_bits_read_least_significant_first():
    time = np.linspace(0, 10e-9, 101)
    high = np.full_like(time, 1.2)
    low = np.zeros_like(time)
    assert counter.sample_bits(time, [high, low, low, low], 5e-9, 0.6) == 1
    assert counter.sample_bits(time, [low, low, low, high], 5e-9, 0.6) == 8
    with pytest.raises(WaveError):
        counter.sample_bits(time, [high, low, low, low], 20e-9, 0.6)


def test_counts_are_read_just_before_the_next_capture():
    time = np.linspace(0, 30e-9, 3001)
    bit = np.where((time > 11e-9) & (time < 21e-9), 1.2, 0.0)
    zero = np.zeros_like(time)
    counts = counter.captured_counts(time, [bit, zero, zero, zero],
                                     np.array([10e-9, 20e-9]), 0.6, 0.2e-9)
    assert list(counts) == [1, 0]
    with pytest.raises(WaveError):
        counter.captured_counts(time, [bit, zero, zero, zero], np.array([]), 0.6, 0.2e-9)


# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------

def test_divider_every_eight_rises_is_ok():
    rises = clock()
    edges = rises[7::8] + 0.1 * PERIOD
    assert counter.divider_ok(rises, edges) == 1


def test_divider_by_eight_or_thirty_two_is_not():
    rises = clock()
    assert counter.divider_ok(rises, rises[3::4] + 0.1 * PERIOD) == 0
    assert counter.divider_ok(rises, rises[15::16] + 0.1 * PERIOD) == 0


def test_divider_that_stops_is_not_ok():
    rises = clock()
    edges = np.concatenate([rises[7:80:8], rises[150:151]]) + 0.1 * PERIOD
    assert counter.divider_ok(rises, edges) == 0


def test_divider_without_edges_fails():
    rises = clock()
    with pytest.raises(WaveError):
        counter.divider_ok(rises, rises[7:16:8])


# ----------------------------------------------------------------------------
# Ripple delay
# ----------------------------------------------------------------------------

def test_ripple_is_the_longest_delay_to_the_top_bit():
    time = np.linspace(0, 40e-9, 40001)
    ck = np.where(np.mod(time, PERIOD) < 0.5 * PERIOD, 1.2, 0.0)
    phase = np.floor((time - 0.2e-9) / (8 * PERIOD))
    top = np.where(np.mod(phase, 2) == 1, 1.2, 0.0)
    assert counter.ripple_ps(time, ck, top, 0.6) == pytest.approx(200, abs=2)
    late = np.where(time > 20e-9, top, 1.2 - top)
    assert counter.ripple_ps(time, ck, late, 0.6, after=20.5e-9) == pytest.approx(200, abs=2)
    top = np.zeros_like(time)
    with pytest.raises(WaveError):
        counter.ripple_ps(time, ck, top, 0.6)


# ----------------------------------------------------------------------------
# Capture window
# ----------------------------------------------------------------------------

def test_capture_window_is_the_least_setup_and_hold():
    edges = np.array([1.0, 1.2, 2.0, 2.1, 3.0]) * 1e-9
    captures = np.array([1.5, 2.6]) * 1e-9
    setup, hold = counter.capture_window_ps(edges, captures)
    assert setup == pytest.approx(300)
    assert hold == pytest.approx(400)
    setup, hold = counter.capture_window_ps(edges[::-1], captures)
    assert (setup, hold) == pytest.approx((300, 400))


def test_capture_window_needs_edges_on_both_sides():
    with pytest.raises(WaveError):
        counter.capture_window_ps(np.array([1e-9]), np.array([2e-9]))
    with pytest.raises(WaveError):
        counter.capture_window_ps(np.array([1e-9, 3e-9]), np.array([]))


# ----------------------------------------------------------------------------
# Capture enable
# ----------------------------------------------------------------------------

def enable_windows(text):
    """Open and close instants of the low-going enable PWL."""
    values = [float(word) for word in text[4:-1].split()]
    points = list(zip(values[0::2], values[1::2]))
    opens = [t for (t, v), (_, w) in zip(points, points[1:]) if v > 0.6 and w < 0.6]
    closes = [t for (t, v), (_, w) in zip(points, points[1:]) if v < 0.6 and w > 0.6]
    return np.array([t for t, _ in points]), np.array(opens), np.array(closes)


def test_each_enable_window_holds_exactly_one_clock_fall():
    period = 1 / 0.94e9
    times, opens, closes = enable_windows(counter.enable_source(period, 1.2))
    assert np.all(np.diff(times) > 0)
    assert len(opens) == len(closes) == len(counter.GAPS)
    falls = (np.arange(200) + 0.5) * period
    for start, end in zip(opens, closes):
        assert np.count_nonzero((falls > start) & (falls < end)) == 1
    assert np.all(opens[1:] > closes[:-1])


def test_clocks_are_the_ring_s_slowest_and_fastest_codes():
    assert counter.RANGE_CODES == ((0, 0), (tuning.BANDS - 1, tuning.FINE_MAX))


# ----------------------------------------------------------------------------
# Time step
# ----------------------------------------------------------------------------

class FakeCorner:
    vdd = 1.26

    def preamble(self):
        return "* models"


def tran_steps(text):
    """Print step and largest step of a deck's tran line."""
    line = next(line for line in text.splitlines() if line.startswith("tran "))
    words = line.split()
    return float(words[1]), float(words[4])


@pytest.mark.parametrize("frequency, step", [(1e9, 20e-12), (0.5e9, 40e-12),
                                             (0.215e9, 60e-12), (0.186e9, 60e-12)])
def test_time_step_is_a_fiftieth_of_a_cycle_within_one_edge(frequency, step):
    assert counter.time_step(1 / frequency) == pytest.approx(step, rel=1e-6)
    printed, largest = tran_steps(counter.deck(FakeCorner(), frequency, "run"))
    assert printed == pytest.approx(step, rel=1e-3)
    assert largest == pytest.approx(step, rel=1e-3)
