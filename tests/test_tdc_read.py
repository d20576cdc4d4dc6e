# ----------------------------------------------------------------------------
# test_tdc_read.py   known answers for the shared TDC read decode
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.lib import tdc_read  # noqa: E402
from benches.lib.wave import WaveError  # noqa: E402


# ----------------------------------------------------------------------------
# Levels at the read
# ----------------------------------------------------------------------------

def test_logic_levels_and_word_bit_order():
    time = np.array([0.0, 1.0, 2.0])
    bits = [[0.0, 1.2, 0.0], [1.2, 1.2, 0.0], [0.0, 0.0, 1.2]]
    levels = tdc_read.logic_levels(time, bits, 0.6, 3, "q")
    assert tdc_read.bits_at(levels, 1) == [1, 1, 0]
    assert tdc_read.word(tdc_read.bits_at(levels, 0)) == 2
    assert tdc_read.word(tdc_read.bits_at(levels, 1)) == 3
    assert tdc_read.word(tdc_read.bits_at(levels, 2)) == 4


def test_logic_levels_refuse_garbled_input():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(WaveError):
        tdc_read.logic_levels(time, [[0.0, 1.2]], 0.6, 1, "q")
    with pytest.raises(WaveError):
        tdc_read.logic_levels(time, [[0.0, np.nan, 1.2]], 0.6, 1, "q")
    with pytest.raises(WaveError):
        tdc_read.logic_levels(time, [[0.0, 1.2, 1.2]], 0.6, 2, "q")


def test_sample_index_is_the_last_sample_at_or_before():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert tdc_read.sample_index(time, 1.0) == 1
    assert tdc_read.sample_index(time, 1.9) == 1
    assert tdc_read.sample_index(time, -1.0) == 0


def test_read_instants_pair_each_fall_with_its_rise():
    time = np.arange(0.0, 40.0, 0.5)
    ref = np.where((time % 10) < 5, 1.2, 0.0)
    ref[time < 10] = 0.0
    pairs = tdc_read.read_instants(time, ref, 0.6, 0.0, 40.0)
    rises = [rise for rise, _ in pairs]
    reads = [read for _, read in pairs]
    assert rises == pytest.approx([9.75, 19.75, 29.75])
    assert reads == pytest.approx([14.75, 24.75, 34.75])
    assert len(tdc_read.read_instants(time, ref, 0.6, 20.0, 30.0)) == 1


# ----------------------------------------------------------------------------
# Decode
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("p, c", [([1, 0, 0, 0, 1, 1], 0), ([1, 1, 1, 0, 0, 0], 2),
                                  ([0, 0, 0, 1, 1, 1], 5), ([1, 0, 1, 0, 0, 1], 0)])
def test_coarse_code_is_the_lowest_run_end(p, c):
    assert tdc_read.coarse_code(p) == c


@pytest.mark.parametrize("p", [[0] * 6, [1] * 6])
def test_coarse_code_refuses_levels_without_a_run_end(p):
    with pytest.raises(WaveError):
        tdc_read.coarse_code(p)


@pytest.mark.parametrize("c, offset", [(0, 0), (1, 1), (2, 1), (3, 1), (4, 1), (5, 1)])
def test_count_offset_follows_the_decoder(c, offset):
    assert tdc_read.count_offset(c) == offset


def test_coarse_phase_wraps_the_count():
    assert tdc_read.coarse_phase(7, 0) == pytest.approx(7 + 1 / 6)
    assert tdc_read.coarse_phase(7, 2) == pytest.approx(6 + 3 / 6)
    assert tdc_read.coarse_phase(0, 5) == pytest.approx(15 + 6 / 6)
    assert tdc_read.coarse_phase(0, 0) == pytest.approx(1 / 6)


@pytest.mark.parametrize("t, code, good", [
    ([0] * 8, 0, True), ([1, 0, 0, 0, 0, 0, 0, 0], 1, True), ([1] * 5 + [0] * 3, 5, True),
    ([1] * 8, 8, True), ([0, 1, 0, 0, 0, 0, 0, 0], 1, False),
    ([1, 1, 0, 1, 0, 0, 0, 0], 3, False), ([0] * 7 + [1], 1, False)])
def test_fine_code_and_thermometer(t, code, good):
    assert tdc_read.fine_code(t) == code
    assert tdc_read.thermometer(t) == good


# ----------------------------------------------------------------------------
# Ring's own phase
# ----------------------------------------------------------------------------

def test_ring_phase_counts_rises_and_interpolates():
    rises = np.array([1.0, 2.0, 4.0])
    assert tdc_read.ring_phase(rises, 1.5) == pytest.approx(1.5)
    assert tdc_read.ring_phase(rises, 3.0) == pytest.approx(2.5)
    with pytest.raises(WaveError):
        tdc_read.ring_phase(rises, 0.5)
    with pytest.raises(WaveError):
        tdc_read.ring_phase(rises, 4.5)


# ----------------------------------------------------------------------------
# Step comparison
# ----------------------------------------------------------------------------

def test_step_misses_wrap_modulo_16():
    ring = [0.0, 5.3, 10.6, 15.9, 21.2]
    phases = [value % 16 for value in ring]
    assert tdc_read.step_misses(phases, ring) == pytest.approx([0, 0, 0, 0])
    assert tdc_read.wrong_steps(phases, ring) == (0, 4)


def test_step_misses_see_one_read_a_cycle_off():
    ring = [0.0, 5.3, 10.6, 15.9, 21.2]
    phases = [value % 16 for value in ring]
    phases[2] = (phases[2] + 1) % 16
    assert tdc_read.step_misses(phases, ring) == pytest.approx([0, 1, -1, 0])
    assert tdc_read.wrong_steps(phases, ring) == (2, 4)


@pytest.mark.parametrize("miss, wrong", [(0.49, 0), (-0.49, 0), (0.51, 1), (-0.51, 1)])
def test_wrong_steps_at_half_a_cycle(miss, wrong):
    assert tdc_read.wrong_steps([1.0, 6.3 + miss], [0.0, 5.3]) == (wrong, 1)


def test_step_misses_skip_an_undecoded_read():
    ring = [0.0, 5.3, 10.6, 15.9]
    phases = [0.0, 5.3, None, 15.9]
    assert tdc_read.step_misses(phases, ring)[1:] == [None, None]
    assert tdc_read.wrong_steps(phases, ring) == (0, 1)


def test_step_misses_refuse_unequal_lists():
    with pytest.raises(WaveError):
        tdc_read.step_misses([0.0, 5.3], [0.0, 5.3, 10.6])


# ----------------------------------------------------------------------------
# Capture
# ----------------------------------------------------------------------------

def test_capture_delays_in_both_orders():
    ref_rises = np.array([10e-9, 20e-9, 30e-9])
    reads = ref_rises + 5e-9
    captures = np.array([12e-9, 13.5e-9, 21e-9, 36e-9])
    assert tdc_read.capture_delays(captures, ref_rises, reads) == pytest.approx(
        [3.5e-9, 1e-9, None], nan_ok=True)
    captures = np.array([11e-9, 23.5e-9, 31e-9])
    delays = tdc_read.capture_delays(captures, ref_rises, reads)
    assert delays == pytest.approx([1e-9, 3.5e-9, 1e-9])
    assert max(delays) == pytest.approx(3.5e-9)
