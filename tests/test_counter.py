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
# Capture window of each bit
# ----------------------------------------------------------------------------

def ripple(cycles=64, first=0.12e-9, hop=0.13e-9):
    """Clock rises and the edges of each inverted count bit of an ideal counter.

    The count starts at 0, and at each rise bit k moves FIRST and k HOPs
    after it when the carry reaches it.
    """
    rises = clock(cycles)
    edges = [[] for _ in range(4)]
    for count, rise in enumerate(rises):
        moved = count ^ ((count + 1) % 16)
        for k in range(4):
            if moved >> k & 1:
                edges[k].append(rise + first + k * hop)
    return rises, [np.array(e) for e in edges]


def strobes(rises, delay=0.35e-9, hop=0.07e-9, cycles=range(20, 36)):
    """Capture clock rises of each bit, DELAY after chosen rises and k HOPs on."""
    return [rises[list(cycles)] + delay + k * hop for k in range(4)]


def test_clocks_faster_than_the_ripple_leave_bit_3_the_least_setup():
    rises, edges = ripple()
    windows = counter.bit_windows_ps(edges, strobes(rises, hop=0.07e-9))
    # setup 230 ps less 60 ps a bit, hold the rest of the cycle
    assert [s for s, _ in windows] == pytest.approx([230, 170, 110, 50], abs=0.01)
    assert [h for _, h in windows] == pytest.approx([770, 830, 890, 950], abs=0.01)
    assert counter.capture_window_ps(edges, strobes(rises, hop=0.07e-9)) == \
        pytest.approx((50, 770), abs=0.01)


def test_clocks_slower_than_the_ripple_leave_bit_3_the_least_hold():
    rises, edges = ripple()
    windows = counter.bit_windows_ps(edges, strobes(rises, hop=0.17e-9))
    assert [s for s, _ in windows] == pytest.approx([230, 270, 310, 350], abs=0.01)
    assert [h for _, h in windows] == pytest.approx([770, 730, 690, 650], abs=0.01)
    assert counter.capture_window_ps(edges, strobes(rises, hop=0.17e-9)) == \
        pytest.approx((230, 650), abs=0.01)


def test_a_clock_just_before_its_bit_s_edge_reads_as_hold():
    rises, edges = ripple()
    # bit 3 moves 0.51 ns after the rise, its clock 0.56 ns after it
    after = counter.bit_windows_ps(edges, strobes(rises, delay=0.26e-9, hop=0.1e-9))[3]
    assert after[0] == pytest.approx(50, abs=0.01)
    # and 0.48 ns after it, so the setup is from the cycle before
    before = counter.bit_windows_ps(edges, strobes(rises, delay=0.18e-9, hop=0.1e-9))[3]
    assert before == pytest.approx((970, 30), abs=0.01)


def test_a_bit_paired_with_another_bit_s_clock_fails():
    rises, edges = ripple()
    clocks = strobes(rises)
    with pytest.raises(WaveError):
        counter.bit_windows_ps(edges, [clocks[0], clocks[2], clocks[1], clocks[3]])
    with pytest.raises(WaveError):
        counter.bit_windows_ps([edges[0], edges[2], edges[1], edges[3]], clocks)
    with pytest.raises(WaveError):
        counter.bit_windows_ps(edges[::-1], clocks[::-1])


def test_missing_or_garbled_bits_and_clocks_fail():
    rises, edges = ripple()
    clocks = strobes(rises)
    with pytest.raises(WaveError):
        counter.bit_windows_ps(edges[:3], clocks)
    with pytest.raises(WaveError):
        counter.bit_windows_ps(edges, clocks[:3] + [clocks[3][:-1]])
    with pytest.raises(WaveError):
        counter.bit_windows_ps(edges, [c[:0] for c in clocks])
    with pytest.raises(WaveError):
        counter.bit_windows_ps(edges, [])
    garbled = [edges[0], edges[1], np.append(edges[2], np.nan), edges[3]]
    with pytest.raises(WaveError):
        counter.bit_windows_ps(garbled, clocks)
    # bit 3 never moves after the last capture
    cut = [edges[0], edges[1], edges[2], edges[3][edges[3] < rises[36]]]
    with pytest.raises(WaveError):
        counter.bit_windows_ps(cut, clocks)


def test_capture_clocks_are_the_counter_s_own():
    assert [counter.capture_clock(k) for k in range(4)] == \
        ["v(xdut.rsc)", "v(xdut.rsc1)", "v(xdut.rsc2)", "v(xdut.rsc3)"]
    text = counter.deck(FakeCorner(), 0.5e9, "run")
    line = next(line for line in text.splitlines() if line.startswith("wrdata "))
    assert line.split()[2:] == counter.VECTORS
    for k in range(4):
        assert counter.capture_clock(k) in counter.VECTORS
        assert f"v(xdut.qb{k})" in counter.VECTORS


def test_delay_after_the_last_edge():
    delays = counter.delays_after([1e-9, 2e-9, 3e-9], [1.25e-9, 3.5e-9])
    assert delays == pytest.approx([0.25e-9, 0.5e-9])
    with pytest.raises(WaveError):
        counter.delays_after([1e-9, 2e-9], [0.5e-9])
    with pytest.raises(WaveError):
        counter.delays_after([2e-9, 1e-9], [3e-9])


# ----------------------------------------------------------------------------
# Capture plan and enable windows
# ----------------------------------------------------------------------------

def test_warm_up_capture_comes_before_the_plan():
    first = counter.capture_plan()[0][0]
    assert 0 < counter.WARM[0] < counter.WARM[1] < first
    assert first - counter.WARM[1] == counter.WARM[1] - counter.WARM[0] == counter.SPACING


def test_rise_captures_take_every_count():
    plan = counter.capture_plan()
    rises = [cycle for cycle, kind in plan if kind == "rise"]
    falls = [cycle for cycle, kind in plan if kind == "fall"]
    assert len(rises) == len(falls) == 16
    assert sorted(cycle % 16 for cycle in rises) == list(range(16))
    assert sorted(cycle % 16 for cycle in falls) == list(range(16))
    assert [kind for _, kind in plan] == ["rise", "fall"] * 16
    edges = counter.capture_edges()
    assert np.all(np.diff(edges) > 0)
    assert edges[:2] == pytest.approx([counter.START + 3, counter.START + 4.5])


def enable_windows(text):
    """Open and close instants of a high-going enable PWL."""
    values = [float(word) for word in text[4:-1].split()]
    points = list(zip(values[0::2], values[1::2]))
    opens = [t for (t, v), (_, w) in zip(points, points[1:]) if v < 0.6 and w > 0.6]
    closes = [t for (t, v), (_, w) in zip(points, points[1:]) if v > 0.6 and w < 0.6]
    return np.array([t for t, _ in points]), np.array(opens), np.array(closes)


def ring_edges(period, lag, cycles=120):
    """Rises and falls of a clock that rises at whole periods plus LAG."""
    rises = np.arange(cycles) * period + lag
    return rises, rises + period / 2


# the ring's fastest clock at ff and ss and slowest at ss, and the splitter's lag
@pytest.mark.parametrize("frequency, lag", [(1.312e9, 0.126e-9), (1.312e9, 0.03e-9),
                                            (0.64e9, 0.255e-9), (0.186e9, 0.255e-9),
                                            (0.186e9, 0.03e-9)])
def test_each_enable_window_holds_exactly_one_clock_rise(frequency, lag):
    period = 1 / frequency
    rises, falls = ring_edges(period, lag)
    edges = counter.capture_edges()
    for kind, gate in (("rise", (rises, falls)), ("fall", (falls, rises))):
        times, opens, closes = enable_windows(counter.enable_source(period, 1.2, kind))
        # the rise windows hold the warm-up captures' first
        windows = 16 + len(counter.WARM) * (kind == "rise")
        assert np.all(np.diff(times) > 0)
        assert len(opens) == len(closes) == windows
        assert list(counter.window_rises(opens, closes, rises)) == [1] * windows
        counter.check_windows(opens, closes, rises)
        # the gate's own input rises once a window and is low at its opening
        counter.check_windows(opens, closes, *gate)
        # and that rise is the capture's edge
        inside = [gate[0][(gate[0] > a) & (gate[0] < b)][0] for a, b in zip(opens, closes)]
        mine = [edge for edge, (_, k) in zip(edges, counter.capture_plan()) if k == kind]
        mine = list(counter.WARM) * (kind == "rise") + mine
        assert np.array(inside) == pytest.approx(np.array(mine) * period + lag)
    _, rise_opens, rise_closes = enable_windows(counter.enable_source(period, 1.2, "rise"))
    _, fall_opens, fall_closes = enable_windows(counter.enable_source(period, 1.2, "fall"))
    warm = len(counter.WARM)
    assert np.all(rise_opens[1:warm + 1] > rise_closes[:warm] + counter.EDGE)
    assert np.all(fall_opens > rise_closes[warm:] + counter.EDGE)
    assert np.all(rise_opens[warm + 1:] > fall_closes[:-1] + counter.EDGE)


def test_a_window_with_two_rises_or_none_is_caught():
    period = 1 / 0.5e9
    _, opens, closes = enable_windows(counter.enable_source(period, 1.2, "rise"))
    double, _ = ring_edges(period / 2, 0.05e-9, cycles=400)
    with pytest.raises(WaveError):
        counter.check_windows(opens, closes, double)
    half, _ = ring_edges(period * 2, 0.05e-9)
    with pytest.raises(WaveError):
        counter.check_windows(opens, closes, half)


def test_window_rises_known_answers():
    opens, closes = np.array([1.0, 3.0, 5.0]), np.array([2.0, 4.0, 6.0])
    assert list(counter.window_rises(opens, closes, [1.5, 3.2, 3.8, 7.0])) == [1, 2, 0]
    with pytest.raises(WaveError):
        counter.check_windows(opens, closes, [1.5, 3.2, 3.8, 5.5])
    with pytest.raises(WaveError):
        counter.check_windows(opens, closes, [1.5, 5.5])
    counter.check_windows(opens, closes, [1.5, 3.5, 5.5], [1.8, 3.8, 5.8])


def test_a_gate_input_high_at_an_opening_is_caught():
    opens, closes = np.array([1.0, 3.0, 5.0]), np.array([2.0, 4.0, 6.0])
    # high from 2.9 to 3.1, so the second gate fires at its opening
    with pytest.raises(WaveError):
        counter.check_windows(opens, closes, [1.5, 2.9, 3.5, 5.5], [1.8, 3.1, 3.8, 5.8])


def test_garbled_windows_fail():
    with pytest.raises(WaveError):
        counter.window_rises([1.0, 3.0], [2.0], [1.5])
    with pytest.raises(WaveError):
        counter.window_rises([1.0, 3.0], [3.5, 4.0], [1.5, 3.2])
    with pytest.raises(WaveError):
        counter.window_rises([3.0, 1.0], [4.0, 2.0], [1.5, 3.5])
    with pytest.raises(WaveError):
        counter.window_rises([1.0], [2.0], [np.nan])
    with pytest.raises(WaveError):
        counter.window_rises([], [], [1.5])


def test_clocks_are_the_ring_s_slowest_and_fastest_codes():
    assert counter.RANGE_CODES == ((0, 0), (tuning.BANDS - 1, tuning.FINE_MAX))


# ----------------------------------------------------------------------------
# Deck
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


@pytest.mark.parametrize("frequency, step", [(1.063e9, 10e-12), (0.5e9, 10e-12),
                                             (0.174e9, 10e-12), (4e9, 5e-12)])
def test_time_step_is_10_ps_or_a_fiftieth_of_a_cycle(frequency, step):
    assert counter.time_step(1 / frequency) == pytest.approx(step, rel=1e-6)
    printed, largest = tran_steps(counter.deck(FakeCorner(), frequency, "run"))
    assert printed == pytest.approx(step, rel=1e-3)
    assert largest == pytest.approx(step, rel=1e-3)


def test_strobe_comes_from_the_splitter_through_both_enables():
    text = counter.deck(FakeCorner(), 0.5e9, "run")
    lines = {line.split()[0]: line.split() for line in text.splitlines()
             if line.startswith("X")}
    assert lines["Xsplit"][1:4] == ["ck", "lvl0", "lvl3"]
    assert lines["Xsplit"][-1] == "tdc_coarse_split"
    assert lines["Xsr"][1:4] == ["arm_r", "lvl0", "en_r"]
    assert lines["Xsf"][1:4] == ["arm_f", "lvl3", "en_f"]
    assert lines["Xdut"][1:3] == ["ck", "ref_s"]


def test_a_record_without_the_capture_clocks_fails():
    waves = {name: np.zeros(10) for name in counter.VECTORS if name != "v(xdut.rsc2)"}
    waves["time"] = np.linspace(0, 1e-9, 10)
    with pytest.raises(WaveError, match="rsc2"):
        counter.measure(waves, 0.6, 1e9)
