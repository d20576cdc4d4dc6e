# ----------------------------------------------------------------------------
# test_search.py   known answers for the band search bench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import search  # noqa: E402
from benches.loop import sample_code  # noqa: E402
from benches.lib import tdc_read  # noqa: E402
from benches.lib.wave import WaveError  # noqa: E402

HIGH      = 1.14
LEVEL     = HIGH / 2
STEP      = 0.1e-9
RECEIVER  = 0.7e-9     # ref_ck rise after the source's
SETTLE    = 0.3e-9     # codes after the ref_ck rise
ENABLE_AT = 2          # reference cycle of the ring's enable
RING_HZ   = 0.3e9      # the record's ring on n0
TDC_DELAY = 3e-9       # p and q after the ref_ck rise

# Four steps: band 4 from the start, 6, 5 and 4, and the neighbour step keeps 5
FOUR_BANDS = [4] * 10 + [6] * 7 + [5] * 7 + [4] * 8 + [5] * 2
FOUR_FINES = [32] * 32 + [16] * 2

# Three steps, ended at band 7 reading slow
THREE_BANDS = [4] * 10 + [6] * 7 + [7] * 8 + [7] * 2
THREE_FINES = [32] * 25 + [16] * 2


def ref_rise(cycle):
    return 3e-9 + RECEIVER + cycle * 1e-8


def tdc_bits(time, rises, stale=()):
    """q and p as the TDC sets them TDC_DELAY after each of RISES.

    The ring runs at RING_HZ on n0, rising at whole periods from zero. Each
    rise's coarse code c is the last of six equal edges passed, and q holds
    the n0 rises before it plus the decoder's offset for c. The reads whose
    index is in STALE keep the q before them.
    """
    q = np.zeros(len(time), dtype=int)
    p = np.zeros((6, len(time)), dtype=int)
    for index, rise in enumerate(rises):
        x = rise * RING_HZ
        c = int(np.floor((x - np.floor(x)) * 6)) % 6
        later = time >= rise + TDC_DELAY
        if index not in stale:
            q[later] = (int(np.floor(x)) + tdc_read.count_offset(c)) % 16
        for edge in range(6):
            p[edge, later] = int((c - edge) % 6 < 3)
    waves = {f"v(q{bit})": np.where(q >> bit & 1, HIGH, 0.0) for bit in range(4)}
    waves.update({f"v(p{edge})": np.where(p[edge], HIGH, 0.0) for edge in range(6)})
    return waves


def record(bands, fines, band_order=(0, 1, 2), inverted=False, stale=()):
    """Waves of a run whose codes hold BANDS and FINES, one a reference cycle
    from the enable, and the deck's log line of the search's end.

    BAND_ORDER names the code bit that each band net carries, and INVERTED
    drives every code bit low for a one. The TDC's reads in STALE, counted
    from the first reference rise, keep the q before them.
    """
    cycles = ENABLE_AT + len(bands) + 1
    time = np.arange(0, ref_rise(cycles), STEP)
    since = time - ref_rise(0)
    ref = np.where((since >= 0) & (np.mod(since, 1e-8) < 5e-9), HIGH, 0.0)
    n0 = np.where(np.mod(time, 1 / RING_HZ) < 0.5 / RING_HZ, HIGH, 0.0)
    enable = ref_rise(ENABLE_AT) + SETTLE
    waves = {"time": time, "v(ref_ck)": ref, "v(xcore.n0)": n0,
             "v(en_in)": np.where(time >= enable, HIGH, 0.0)}
    waves.update(tdc_bits(time, [ref_rise(cycle) for cycle in range(cycles)], stale))

    # codes from the enable's cycle, held at the first before it
    index = np.clip(np.floor((time - ref_rise(ENABLE_AT) - SETTLE) / 1e-8).astype(int),
                    0, len(bands) - 1)
    band = np.asarray(bands)[index]
    fine = np.asarray(fines)[index]
    for net, weight in enumerate(band_order):
        bit = (band >> weight) & 1
        waves[f"v(band_in{net})"] = HIGH * (1 - bit if inverted else bit)
    for weight in range(6):
        bit = (fine >> weight) & 1
        waves[f"v(fine_in{weight})"] = HIGH * (1 - bit if inverted else bit)

    # the deck's check, 5 ns after the source's rise, once the fine code has left 32
    left = np.nonzero(np.asarray(fines) != 32)[0]
    if len(left) == 0:
        return waves, ""
    seen = ref_rise(ENABLE_AT + left[0]) - RECEIVER + 5e-9
    return waves, f"search_ended {seen:.6e}\n"


# ----------------------------------------------------------------------------
# Band codes from waveforms
# ----------------------------------------------------------------------------

def test_band_codes_of_four_steps():
    waves, log = record(FOUR_BANDS, FOUR_FINES)
    found = search.search_reading(waves, LEVEL, log)
    assert found["tried"] == [4, 6, 5, 4]
    assert found["lengths"] == [10, 7, 7, 8]
    assert found["kept"] == 5
    assert found["end"] == 32
    assert list(found["bands"][:len(FOUR_BANDS)]) == FOUR_BANDS
    assert found["ended_s"] == pytest.approx(32e-8 + 2.5e-9 - SETTLE, abs=0.2e-9)


def test_band_codes_of_three_steps():
    waves, log = record(THREE_BANDS, THREE_FINES)
    found = search.search_reading(waves, LEVEL, log)
    assert found["tried"] == [4, 6, 7]
    assert found["kept"] == 7
    assert found["end"] == 25


def test_band_bits_decode_least_significant_first():
    waves, _ = record(FOUR_BANDS, FOUR_FINES)
    swapped, _ = record(FOUR_BANDS, FOUR_FINES, band_order=(2, 1, 0))
    instants = ref_rise(ENABLE_AT) + 2.5e-9 + np.array([0, 10, 17, 24, 32]) * 1e-8
    bits = [waves[f"v(band_in{bit})"] for bit in range(3)]
    assert list(sample_code(waves["time"], bits, LEVEL, instants)) == [4, 6, 5, 4, 5]
    bits = [swapped[f"v(band_in{bit})"] for bit in range(3)]
    assert list(sample_code(waves["time"], bits, LEVEL, instants)) == [1, 3, 5, 1, 5]


@pytest.mark.parametrize("order, inverted", [((2, 1, 0), False), ((1, 0, 2), False),
                                             ((0, 1, 2), True)])
def test_swapped_or_inverted_band_bits_fail(order, inverted):
    waves, log = record(FOUR_BANDS, FOUR_FINES, band_order=order, inverted=inverted)
    with pytest.raises(WaveError):
        search.search_reading(waves, LEVEL, log)


def test_deck_check_weighs_the_fine_bits_least_significant_first():
    text = search.search_check(HIGH)
    for bit in range(6):
        assert f"{2 ** bit} * (v(fine_in{bit})[last] gt 0.57)" in text
    assert "abs(code - 32) gt 0.5" in text
    assert f"while next lt {search.SEARCH_MAX}" in text


# ----------------------------------------------------------------------------
# Search end from the fine code
# ----------------------------------------------------------------------------

def test_search_ends_where_the_fine_code_leaves_32():
    steps = search.search_steps(FOUR_BANDS, FOUR_FINES)
    assert steps["end"] == 32 and steps["kept"] == 5
    later = search.search_steps(FOUR_BANDS[:32] + [4] * 2, FOUR_FINES)
    assert later["kept"] == 4


@pytest.mark.parametrize("bands, fines", [
    (FOUR_BANDS, [32] * len(FOUR_BANDS)),                     # never ended
    (FOUR_BANDS, [32] * 32 + [48] * 2),                       # not gain's first code
    (FOUR_BANDS, [31] + FOUR_FINES[1:]),                      # a preset start
    ([6] + FOUR_BANDS[1:], FOUR_FINES),                       # not from band 4
    ([4] * 10 + [6] * 6 + [5] * 8 + [4] * 8 + [5] * 2, FOUR_FINES),   # a short step
    ([4] * 10 + [6] * 7 + [5] * 7 + [4] * 7 + [5] * 3, FOUR_FINES),   # last step not one longer
    ([4] * 10 + [5] * 7 + [4] * 7 + [3] * 8 + [4] * 2, FOUR_FINES),   # not binary
    ([4] * 10 + [6] * 7 + [5] * 7 + [4] * 8 + [6] * 2, FOUR_FINES),   # kept neither
    ([4] * 10 + [6] * 7 + [5] * 7 + [3] * 8 + [5] * 2, FOUR_FINES),   # no neighbour
    ([4] * 10 + [6] * 7 + [5] * 8 + [5] * 2, [32] * 25 + [16] * 2),   # three steps short of 7
    (FOUR_BANDS[:-1], FOUR_FINES),                            # lengths differ
])
def test_search_steps_refuse_what_is_no_band_search(bands, fines):
    with pytest.raises(WaveError):
        search.search_steps(bands, fines)


# ----------------------------------------------------------------------------
# Kept band against the target
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slow, fast, holds", [
    (0.268e9, 0.312e9, False),
    (0.38e9, 0.43e9, True),
    (0.2e9, 0.21e9, False),
    (0.4e9, 0.42e9, True),
    (0.38e9, 0.4e9, True),
    (0.401e9, 0.45e9, False),
    (0.35e9, 0.399e9, False),
])
def test_kept_band_holds_or_misses_the_target(slow, fast, holds):
    assert search.holds_target(slow, fast) is holds


@pytest.mark.parametrize("slow, fast", [(0.43e9, 0.38e9), (np.nan, 0.43e9),
                                        (0.38e9, np.inf), (0.0, 0.43e9)])
def test_band_ends_out_of_order_or_garbled_fail(slow, fast):
    with pytest.raises(WaveError):
        search.holds_target(slow, fast)


def test_misses_counted_in_both_orders():
    assert search.band_misses([True, False]) == 1
    assert search.band_misses([False, True]) == 1
    assert search.band_misses([False, False]) == 2
    assert search.band_misses([True, True]) == 0
    with pytest.raises(WaveError):
        search.band_misses([])


# ----------------------------------------------------------------------------
# Missing, garbled and unfinished runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["v(band_in2)", "v(fine_in0)", "v(en_in)", "time"])
def test_missing_vector_fails(name):
    waves, log = record(FOUR_BANDS, FOUR_FINES)
    del waves[name]
    with pytest.raises(WaveError):
        search.search_reading(waves, LEVEL, log)


@pytest.mark.parametrize("name", ["v(band_in1)", "v(fine_in4)", "v(ref_ck)"])
def test_garbled_vector_fails(name):
    waves, log = record(FOUR_BANDS, FOUR_FINES)
    waves[name] = waves[name].copy()
    waves[name][len(waves[name]) // 2] = np.nan
    with pytest.raises(WaveError):
        search.search_reading(waves, LEVEL, log)
    waves, log = record(FOUR_BANDS, FOUR_FINES)
    waves[name] = waves[name][:-1]
    with pytest.raises(WaveError):
        search.search_reading(waves, LEVEL, log)


def test_run_at_its_time_limit_fails():
    waves, log = record(FOUR_BANDS, FOUR_FINES)
    with pytest.raises(WaveError):
        search.search_reading(waves, LEVEL, "")
    with pytest.raises(WaveError):
        search.search_reading(waves, LEVEL, log, limit=waves["time"][-1])
    with pytest.raises(WaveError):
        search.search_reading(waves, LEVEL, log + log)
    assert search.search_reading(waves, LEVEL, log, limit=waves["time"][-1] + 1e-9)["kept"] == 5


def test_deck_end_a_cycle_off_the_record_fails():
    waves, log = record(FOUR_BANDS, FOUR_FINES)
    seen = float(log.split()[1])
    for shift in (-1e-8, 1e-8):
        with pytest.raises(WaveError):
            search.search_reading(waves, LEVEL, f"search_ended {seen + shift:.6e}\n")


def test_search_that_never_ended_fails():
    waves, log = record(FOUR_BANDS, [32] * len(FOUR_BANDS))
    assert log == ""
    with pytest.raises(WaveError):
        search.search_reading(waves, LEVEL, "search_ended 3.5e-07\n")


# ----------------------------------------------------------------------------
# Count reads through the search
# ----------------------------------------------------------------------------

def test_true_reads_through_the_search_have_no_error():
    waves, log = record(FOUR_BANDS, FOUR_FINES)
    found = search.search_reading(waves, LEVEL, log)
    assert found["wrong_reads"] == 0
    # reads from READ_SKIP cycles after the enable to the search's end
    assert found["compared_reads"] == len(FOUR_BANDS) - 2 - search.READ_SKIP - 1


@pytest.mark.parametrize("stale", [ENABLE_AT + 5, ENABLE_AT + 20])
def test_a_stale_count_is_two_wrong_steps(stale):
    waves, log = record(FOUR_BANDS, FOUR_FINES, stale=(stale,))
    assert search.search_reading(waves, LEVEL, log)["wrong_reads"] == 2


def test_a_stale_count_after_the_search_is_not_read():
    waves, log = record(FOUR_BANDS, FOUR_FINES, stale=(ENABLE_AT + len(FOUR_BANDS) - 1,))
    assert search.search_reading(waves, LEVEL, log)["wrong_reads"] == 0


@pytest.mark.parametrize("name", ["v(q3)", "v(p0)"])
def test_missing_count_bit_fails(name):
    waves, log = record(FOUR_BANDS, FOUR_FINES)
    del waves[name]
    with pytest.raises(WaveError):
        search.search_reading(waves, LEVEL, log)
