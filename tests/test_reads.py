# ----------------------------------------------------------------------------
# test_reads.py   known answers for the TDC read bench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import reads  # noqa: E402
from benches.lib.wave import WaveError  # noqa: E402

REF  = 100e6
HIGH = 1.2


# ----------------------------------------------------------------------------
# Synthetic record
# ----------------------------------------------------------------------------

def record(ring_hz=5.3 * REF, cycles=16, offset=lambda c: int(c != 0), capture=3e-9,
           p_order=range(6), garble_t=None, garble_p=None, step=10e-12):
    """The reads bench's vectors for a ring on n0 and the reference.

    The reference rises every 10 ns from 10 ns and falls 5 ns later. The
    ring runs at RING_HZ from the start, 5.3 times the reference, so that
    the reference visits every coarse code. At each rise the coarse code c
    is the last of six equally spaced edges passed, and p holds the
    after-edge levels 3 ns later, in P_ORDER. The capture net rises
    CAPTURE(index) after the rise, and q follows it 0.1 ns later with the
    n0 rises before the reference plus OFFSET(c), modulo 16. t holds a
    thermometer code of the residue 3 ns after the rise. GARBLE_T and
    GARBLE_P name a reference cycle whose t is not a thermometer code or
    whose p is all high.
    """
    delay = capture if callable(capture) else (lambda index: capture)
    time = np.arange(0.0, (cycles + 1) * 10e-9, step)
    phase = time * ring_hz + 0.37
    waves = {"time": time,
             "v(xcore.n0)": 0.6 * (1 + np.sin(2 * np.pi * phase)),
             "v(ref_ck)": np.where((time % 10e-9) < 5e-9, HIGH, 0.0)}
    waves["v(ref_ck)"][time < 10e-9] = 0.0
    q = np.zeros(len(time), dtype=int)
    p = np.zeros((6, len(time)), dtype=int)
    t = np.zeros((8, len(time)), dtype=int)
    captured = np.zeros(len(time))
    for index in range(1, cycles + 1):
        rise = index * 10e-9
        x = rise * ring_hz + 0.37
        sixths = (x - np.floor(x)) * 6
        c = int(np.floor(sixths)) % 6
        count = int(np.floor(x)) + offset(c)
        at = rise + delay(index)
        captured[(time >= at) & (time < at + 0.5e-9)] = HIGH
        q[time >= at + 0.1e-9] = count % 16
        later = time >= rise + 3e-9
        for edge in range(6):
            p[edge, later] = int((c - edge) % 6 < 3) or index == garble_p
        taps = int(round((1 - (sixths - np.floor(sixths))) * 4))
        for tap in range(8):
            t[tap, later] = int(tap < taps)
        if index == garble_t:
            t[:, later] = 0
            t[1, later] = 1
    waves[reads.CAPTURE] = captured
    for bit in range(4):
        waves[f"v(q{bit})"] = np.where(q >> bit & 1, HIGH, 0.0)
    for edge, source in enumerate(p_order):
        waves[f"v(p{edge})"] = np.where(p[source], HIGH, 0.0)
    for tap in range(8):
        waves[f"v(t{tap})"] = np.where(t[tap], HIGH, 0.0)
    return waves


def check(waves, **options):
    return reads.check_reads(waves, HIGH / 2, **options)


# ----------------------------------------------------------------------------
# Reads
# ----------------------------------------------------------------------------

def test_true_reads_are_right():
    found = check(record())
    assert found["compared"] == reads.READS - 1
    assert (found["missed"], found["garbled"], found["wrong"]) == (0, 0, 0)
    assert found["ring_hz"] == pytest.approx(5.3 * REF, rel=1e-4)
    assert found["capture"] == pytest.approx(3e-9, abs=20e-12)
    assert found["read"] == pytest.approx(5e-9, abs=20e-12)
    assert found["late"] == 0


def test_reads_skip_the_first_two_cycles():
    # the ring starts at 1.19 ns, so reads start at the third rise, 30 ns,
    # and a record that ends before the 12th read from there is too short
    found = check(record(cycles=14))
    assert found["compared"] == reads.READS - 1
    with pytest.raises(WaveError):
        check(record(cycles=13))


def test_reads_start_after_the_enable():
    # n0 follows the supply ramp before the enable, so the skipped cycles
    # start from the ring's first rise after 12 ns. The rises at 20 and 30 ns
    # are not read, and the 12th read is the fall after 150 ns.
    found = check(record(cycles=15), enable=12e-9)
    assert found["compared"] == reads.READS - 1
    with pytest.raises(WaveError):
        check(record(cycles=14), enable=12e-9)


def test_a_stale_count_is_wrong():
    # q captured after the read at the fall holds the read before's count
    found = check(record(capture=5.2e-9))
    assert found["wrong"] > 0
    assert found["late"] == reads.READS
    assert found["capture"] == pytest.approx(5.2e-9, abs=20e-12)
    found = check(record(capture=4.8e-9))
    assert (found["wrong"], found["late"]) == (0, 0)


def test_a_count_offset_by_one_edge_is_wrong():
    assert check(record(offset=lambda c: 0))["wrong"] > 0
    assert check(record(offset=lambda c: int(c >= 3)))["wrong"] > 0
    assert check(record(offset=lambda c: 1))["wrong"] > 0


@pytest.mark.parametrize("order", [range(5, -1, -1), [1, 2, 3, 4, 5, 0]])
def test_swapped_or_shifted_arbiter_levels_are_wrong(order):
    assert check(record(p_order=order))["wrong"] > 0


def test_a_ring_at_half_or_twice_the_rate_is_wrong():
    true = record()
    for factor in (0.5, 2.0):
        waves = dict(true)
        waves["v(xcore.n0)"] = record(ring_hz=5.3 * REF * factor)["v(xcore.n0)"]
        found = check(waves)
        assert found["wrong"] > 0
        assert found["ring_hz"] == pytest.approx(5.3 * REF * factor, rel=1e-3)


def test_a_garbled_fine_code_is_wrong():
    found = check(record(garble_t=6))
    assert (found["missed"], found["garbled"], found["wrong"]) == (0, 1, 1)
    assert found["compared"] == reads.READS - 1


def test_arbiter_levels_without_a_run_end_are_wrong():
    # the read is garbled, and neither step through it is compared
    found = check(record(garble_p=6))
    assert (found["missed"], found["garbled"], found["wrong"]) == (0, 1, 1)
    assert found["compared"] == reads.READS - 3


# ----------------------------------------------------------------------------
# Capture
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(3e-9, 4e-9), (4e-9, 3e-9)])
def test_latest_capture_in_both_orders(first, second):
    found = check(record(capture=lambda index: first if index % 2 else second))
    assert found["capture"] == pytest.approx(4e-9, abs=20e-12)
    assert found["wrong"] == 0


@pytest.mark.parametrize("first, second", [(4.5e-9, 5.5e-9), (5.5e-9, 4.5e-9)])
def test_captures_after_the_read_in_both_orders(first, second):
    found = check(record(capture=lambda index: first if index % 2 else second))
    assert found["capture"] == pytest.approx(5.5e-9, abs=20e-12)
    assert found["late"] == reads.READS // 2
    assert found["wrong"] > 0


@pytest.mark.parametrize("delays, worst", [
    ([1e-9, 3e-9, 2e-9], 3e-9), ([3e-9, 1e-9, 2e-9], 3e-9), ([2e-9, 1e-9, 3e-9], 3e-9),
    ([1e-9, None, 2e-9], None), ([None, 2e-9], None)])
def test_worst_capture_in_any_order(delays, worst):
    assert reads.worst_capture(delays) == worst


@pytest.mark.parametrize("first, second", [(3e-9, 4e-9), (4e-9, 3e-9)])
def test_latest_q_settle_in_both_orders(first, second):
    # q follows the capture net 0.1 ns later in the record
    found = check(record(capture=lambda index: first if index % 2 else second))
    assert found["settle"] == pytest.approx(4.1e-9, abs=20e-12)


def test_q_settle_counts_only_edges_up_to_the_read():
    reads_at = [(10e-9, 15e-9), (20e-9, 25e-9)]
    assert reads.settle_time([12e-9, 26e-9], reads_at) == pytest.approx(2e-9)
    assert reads.settle_time([16e-9, 23.5e-9], reads_at) == pytest.approx(3.5e-9)
    assert reads.settle_time([9e-9, 16e-9], reads_at) == 0.0
    with pytest.raises(WaveError):
        reads.settle_time([12e-9], [])


def next_rise_after(index, ring_hz=5.3 * REF):
    """Delay from reference rise INDEX of the record to the next n0 rise."""
    rise = index * 10e-9
    x = rise * ring_hz + 0.37
    return (np.floor(x) + 1 - 0.37) / ring_hz - rise


@pytest.mark.parametrize("first, second", [(0.8e-9, 1.2e-9), (1.2e-9, 0.8e-9)])
def test_chain_from_the_held_rise_in_both_orders(first, second):
    # q follows the capture 0.1 ns later, so the chain is the later delay
    # and 0.1 ns, and the bound adds five sixths of the ring's cycle
    delay = lambda index: next_rise_after(index) + (first if index % 2 else second)
    found = check(record(capture=delay))
    assert found["wrong"] == 0
    assert found["chain"] == pytest.approx(1.3e-9, abs=30e-12)
    assert found["bound"] == pytest.approx(5 / 6 / (5.3 * REF) + 1.3e-9, abs=30e-12)


def test_chain_needs_a_read_that_holds_the_next_rise():
    assert reads.rise_chain([12e-9], [5e-9, 11e-9], []) is None
    assert reads.rise_chain([12e-9, 14e-9], [5e-9, 11e-9], [(10e-9, 15e-9)]) == \
        pytest.approx(3e-9)
    with pytest.raises(WaveError):
        reads.rise_chain([12e-9], [5e-9], [(10e-9, 15e-9)])


def test_a_cycle_without_a_capture_is_latest():
    waves = record()
    waves[reads.CAPTURE] = np.where(waves["time"] < 60e-9, waves[reads.CAPTURE], 0.0)
    found = check(waves)
    assert found["capture"] is None
    assert found["late"] > 0
    with pytest.raises(WaveError):
        reads.worst_capture([])


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["time", "v(xcore.n0)", "v(ref_ck)", "v(p3)", "v(q0)",
                                  "v(t7)", reads.CAPTURE])
def test_a_missing_vector_fails(name):
    waves = record()
    del waves[name]
    with pytest.raises(WaveError):
        check(waves)


@pytest.mark.parametrize("name", ["v(xcore.n0)", "v(ref_ck)", "v(p3)", "v(q2)", "v(t0)",
                                  reads.CAPTURE])
def test_a_garbled_vector_fails(name):
    waves = record()
    waves[name] = waves[name].copy()
    waves[name][500] = np.nan
    with pytest.raises(WaveError):
        check(waves)
    waves = record()
    waves[name] = waves[name][:-1]
    with pytest.raises(WaveError):
        check(waves)


def test_too_few_reads_fail():
    with pytest.raises(WaveError):
        check(record(cycles=6))
    with pytest.raises(WaveError):
        check(record(), reads=20)


def test_a_stopped_ring_fails():
    waves = record()
    waves["v(xcore.n0)"] = np.zeros(len(waves["time"]))
    with pytest.raises(WaveError):
        check(waves)


def test_reads_that_never_decode_fail():
    waves = record()
    for edge in range(6):
        waves[f"v(p{edge})"] = np.full(len(waves["time"]), HIGH)
    with pytest.raises(WaveError):
        check(waves)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

class Corner:
    name    = "ss"
    vdd     = 1.14
    temp    = 125
    netlist = ROOT / "tests" / "cases" / "cells_dco_schematic.spice"

    def preamble(self):
        return "* corner\n"


@pytest.mark.parametrize("band, fine", reads.CODES)
def test_deck_holds_the_code_and_its_step(band, fine):
    text = reads.deck(Corner(), band, fine, "reads_test")
    period = reads.tuning.estimate_period(Corner(), Corner.vdd, band, fine)
    step = float(text.split("\ntran ")[1].split()[0])
    assert step == pytest.approx(period / reads.STEPS, rel=1e-3)
    assert " uic\n" in text and "set num_threads=1" in text and "method=trap" in text
    for bit in range(3):
        line = next(row for row in text.splitlines() if row.startswith(f"vcode_band_in{bit} "))
        assert line.endswith("pwl(0 0 5e-09 1.14)") == bool(band >> bit & 1)
    for bit in range(6):
        line = next(row for row in text.splitlines() if row.startswith(f"vcode_fine_in{bit} "))
        assert line.endswith("pwl(0 0 5e-09 1.14)") == bool(fine >> bit & 1)
    assert "xctrl" not in text


def test_the_run_holds_the_reads():
    # a ring that starts before the second reference rise leaves READS reads
    # and the reference rise after the last one inside the run
    first = reads.REF_DELAY + (1 + reads.SKIP) * reads.REF_PERIOD
    last_read = first + (reads.READS - 1) * reads.REF_PERIOD + reads.REF_PERIOD / 2
    assert reads.stop_time() > last_read + reads.REF_PERIOD / 2
