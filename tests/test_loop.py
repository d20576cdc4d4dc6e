# ----------------------------------------------------------------------------
# test_loop.py   known answers for the closed-loop measurements
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import loop  # noqa: E402
from benches.lib import core_deck  # noqa: E402
from benches.lib.wave import WaveError  # noqa: E402
from model.loop import fine_codes  # noqa: E402

REF = 100e6


def ring_edges(frequencies, durations):
    """Rising edges of a ring that runs at each frequency for each duration."""
    edges, now = [0.0], 0.0
    for frequency, duration in zip(frequencies, durations):
        stop = now + duration
        while edges[-1] + 1 / frequency <= stop + 1e-18:
            edges.append(edges[-1] + 1 / frequency)
        now = stop
    return np.array(edges)


# ----------------------------------------------------------------------------
# Settled error
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ppm", [700.0, -700.0])
def test_settled_error_is_absolute(ppm):
    ring = ring_edges([5 * REF * (1 + ppm * 1e-6)], [1.2e-6])
    ref = np.arange(3, 120) * 1e-8 + 0.3e-9
    assert loop.settled_error_ppm(ring, ref, 5) == pytest.approx(700.0, abs=0.5)


def test_settled_error_uses_the_last_32_cycles():
    # Ring 2 % slow for 0.5 us, then exactly five times the reference
    ring = ring_edges([5 * REF * 0.98, 5 * REF], [0.5e-6, 0.7e-6])
    ref = np.arange(1, 120) * 1e-8
    assert loop.settled_error_ppm(ring, ref, 5) == pytest.approx(0.0, abs=1.0)
    assert loop.settled_error_ppm(ring, ref, 5, cycles=80) > 1000.0


def test_settled_error_ratio_and_reference_period():
    ring = ring_edges([6 * REF], [1.0e-6])
    ref = np.arange(1, 90) * 1e-8
    assert loop.settled_error_ppm(ring, ref, 6) == pytest.approx(0.0, abs=1.0)
    assert loop.settled_error_ppm(ring, ref, 5) == pytest.approx(2e5, rel=1e-4)
    slow_ref = np.arange(1, 90) * 1.001e-8
    assert loop.settled_error_ppm(ring, slow_ref, 6) == pytest.approx(1000.0, abs=1.0)


def test_settled_error_drops_reference_edges_past_the_ring():
    ring = ring_edges([5 * REF], [0.5e-6])
    ref = np.arange(1, 60) * 1e-8 + 0.5e-9
    assert loop.settled_error_ppm(ring, ref, 5) == pytest.approx(0.0, abs=1.0)


@pytest.mark.parametrize("ring, ref", [
    (ring_edges([5 * REF], [0.2e-6]), np.arange(1, 60) * 1e-8),
    (np.array([1e-9]), np.arange(1, 60) * 1e-8),
    (ring_edges([5 * REF], [1e-6]), np.array([])),
])
def test_settled_error_refuses_short_records(ring, ref):
    with pytest.raises(WaveError):
        loop.settled_error_ppm(ring, ref, 5)


# ----------------------------------------------------------------------------
# Lock flag
# ----------------------------------------------------------------------------

def flag(levels, step=10e-9):
    """Flag that holds each level for one step, with 0.1 ns edges."""
    time, value = [], []
    for index, level in enumerate(levels):
        time += [index * step + 0.1e-9, (index + 1) * step]
        value += [level, level]
    return np.array(time), np.array(value, dtype=float)


@pytest.mark.parametrize("levels, held", [
    ([0, 0, 1.2, 1.2, 1.2], 1),
    ([0, 0, 0, 0, 0], 0),
    ([0, 1.2, 0, 1.2, 1.2], 0),
    ([0, 1.2, 1.2, 1.2, 0], 0),
    ([1.2, 1.2, 1.2, 1.2, 1.2], 0),
    ([0, 0.5, 0.5, 0.5, 0.5], 0),
])
def test_lock_flag_held(levels, held):
    time, value = flag(levels)
    assert loop.lock_flag_held(time, value, 0.6) == held


def test_lock_flag_held_with_a_freeze():
    time, value = flag([0, 0, 1.2, 1.2, 1.2, 1.2])
    _, before = flag([0, 1.2, 0, 0, 0, 0])
    _, after = flag([0, 0, 0, 1.2, 0, 0])
    _, at_end = flag([0, 0, 0, 0, 0, 1.2])
    assert loop.lock_flag_held(time, value, 0.6, before) == 1
    assert loop.lock_flag_held(time, value, 0.6, after) == 0
    assert loop.lock_flag_held(time, value, 0.6, at_end) == 0
    assert loop.lock_flag_held(time, value, 0.6, np.zeros(len(time))) == 1
    with pytest.raises(WaveError):
        loop.lock_flag_held(time, value, 0.6, after[:-1])


def test_lock_flag_refuses_garbled_input():
    time, value = flag([0, 1.2, 1.2])
    with pytest.raises(WaveError):
        loop.lock_flag_held(time[:-1], value, 0.6)
    value[2] = np.nan
    with pytest.raises(WaveError):
        loop.lock_flag_held(time, value, 0.6)


# ----------------------------------------------------------------------------
# Code samples and settling
# ----------------------------------------------------------------------------

def test_sample_code_bit_order():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    bit0 = np.array([1.2, 1.2, 0.0, 0.0])
    bit1 = np.array([0.0, 0.0, 1.2, 1.2])
    bit2 = np.array([0.0, 1.2, 1.2, 1.2])
    codes = loop.sample_code(time, [bit0, bit1, bit2], 0.6, [0.0, 2.5])
    assert list(codes) == [1, 6]
    with pytest.raises(WaveError):
        loop.sample_code(time, [bit0[:-1]], 0.6, [0.0])


def test_settle_time_of_a_decay():
    # Code falls from 40 to 8 with a time constant of 16 samples
    instants = np.arange(200) * 10e-9
    codes = np.round(8 + 32 * np.exp(-np.arange(200) / 16.0))
    last_outside = np.nonzero(np.abs(codes - 8) > 2)[0][-1]
    assert last_outside == 40
    assert loop.settle_time(instants, codes) == pytest.approx(410e-9)
    assert loop.settle_time(instants, codes, tolerance=1) > 410e-9


def test_settle_time_rising_and_falling_steps_agree():
    instants = np.arange(100) * 10e-9
    up = np.where(np.arange(100) < 30, 10, 42)
    down = np.where(np.arange(100) < 30, 74, 42)
    assert loop.settle_time(instants, up) == pytest.approx(300e-9)
    assert loop.settle_time(instants, down) == pytest.approx(300e-9)


def test_settle_time_dither_inside_band():
    instants = np.arange(100) * 10e-9
    codes = 20 + (np.arange(100) % 2)
    assert loop.settle_time(instants, codes) == 0.0


def test_settle_time_refuses_unsettled_or_short():
    instants = np.arange(100) * 10e-9
    codes = np.full(100, 20)
    codes[-1] = 30
    with pytest.raises(WaveError):
        loop.settle_time(instants, codes)
    with pytest.raises(WaveError):
        loop.settle_time(instants[:10], codes[:10])
    with pytest.raises(WaveError):
        loop.settle_time(instants, codes[:50])


def test_settle_time_around_a_given_final():
    # Dither between 23 and 24 is inside +-2 of 22.7 and the last 25 is not
    instants = np.arange(40) * 10e-9
    codes = np.array([40] * 10 + [25] * 5 + [23, 24] * 10 + [24] * 5)
    assert loop.settle_time(instants, codes, final=22.7) == pytest.approx(150e-9)
    assert loop.settle_time(instants, codes, final=25.0) == pytest.approx(100e-9)
    # A final far from the tail leaves the last code outside
    with pytest.raises(WaveError):
        loop.settle_time(instants, codes, final=19.0)
    # A given final needs no tail of 32
    assert loop.settle_time(instants[:3], [30, 23, 23], final=23.0) == pytest.approx(10e-9)


def test_band_check_centres_its_band_on_the_locked_code():
    lines = loop.band_check(1.2, 22.7)
    assert "code_high lt 24.710" in lines and "code_low gt 20.690" in lines
    assert f"now gt enabled + {(loop.HOLD_CYCLES + 1) * 10e-9:.4g}" in lines
    assert "break" in lines


# ----------------------------------------------------------------------------
# Loop settings
# ----------------------------------------------------------------------------

def band_table(band=4, slope_hz=1.5e6, middle_hz=0.5e9, codes=(0, 32, 63)):
    return {(band, fine): middle_hz + (fine - 32) * slope_hz for fine in codes}


def test_locked_code_interpolates_within_the_band():
    table = band_table()
    table.update({(5, fine): 0.6e9 + fine * 1e6 for fine in (0, 63)})
    code, step = core_deck.locked_code(table, 4, 0.5e9 + 12 * 1.5e6)
    assert code == pytest.approx(44.0)
    assert step == pytest.approx(1.5e6)


def test_locked_code_uses_the_local_slope():
    table = {(2, 0): 0.40e9, (2, 40): 0.48e9, (2, 44): 0.488e9, (2, 63): 0.50e9}
    code, step = core_deck.locked_code(table, 2, 0.484e9)
    assert code == pytest.approx(42.0)
    assert step == pytest.approx(2e6)
    code, step = core_deck.locked_code(table, 2, 0.42e9)
    assert code == pytest.approx(10.0)
    assert step == pytest.approx(2e6)


@pytest.mark.parametrize("target", [0.45e9, 0.56e9])
def test_locked_code_refuses_a_target_outside_the_band(target):
    with pytest.raises(WaveError):
        core_deck.locked_code(band_table(), 4, target)


def test_locked_code_refuses_a_falling_band():
    with pytest.raises(WaveError):
        core_deck.locked_code(band_table(slope_hz=-1e6), 4, 0.5e9)


def test_nearest_band_by_ratio():
    table = {(3, 32): 0.40e9, (4, 32): 0.47e9, (5, 32): 0.56e9, (4, 10): 0.50e9}
    assert core_deck.nearest_band(table, 0.50e9) == 4
    assert core_deck.nearest_band(table, 0.52e9) == 5
    assert core_deck.nearest_band(table, 0.30e9) == 3
    with pytest.raises(WaveError):
        core_deck.nearest_band({(4, 10): 0.5e9}, 0.5e9)


@pytest.mark.parametrize("ratio, code", [(1.0, 32), (1.003 ** 10, 42), (1.003 ** -10, 22),
                                         (2.0, 63), (0.5, 0)])
def test_first_guess_steps_both_ways_and_clamps(ratio, code):
    assert core_deck.first_guess(0.5e9, 0.5e9 * ratio) == code


def test_table_hz_interpolates_and_refuses_outside():
    table = {(2, 10): 0.40e9, (2, 20): 0.42e9, (3, 15): 0.9e9}
    assert loop.table_hz(table, 2, 12.5) == pytest.approx(0.405e9)
    with pytest.raises(WaveError):
        loop.table_hz(table, 2, 21)


def test_preset_end_is_the_last_sample_at_the_preset():
    instants = np.arange(10) * 10e-9
    assert loop.preset_end(instants, [50, 50, 50, 49, 48, 50, 50, 50, 50, 50]) == 20e-9
    assert loop.preset_end(instants, [12, 12, 13, 14, 15, 16, 17, 18, 19, 20]) == 10e-9
    with pytest.raises(WaveError):
        loop.preset_end(instants, [7] * 10)
    with pytest.raises(WaveError):
        loop.preset_end(instants, [7, 8] * 5)


@pytest.mark.parametrize("locked, preset", [(43.86, 12), (20.4, 52), (31.4, 63), (32.0, 0)])
def test_preset_code_steps_towards_the_middle(locked, preset):
    assert loop.preset_code(locked) == preset


def test_loop_gains_follow_the_controllers_rule():
    # Kdco Tref Ki = 0.049036 and Kp = Ki / 2
    ki, kp = loop.loop_gains(0.0143)
    assert ki == pytest.approx(3.4291, rel=1e-4)
    assert kp == pytest.approx(1.7145, rel=1e-4)
    assert loop.loop_gains(0.0286)[0] == pytest.approx(ki / 2)
    with pytest.raises(WaveError):
        loop.loop_gains(-0.01)
    with pytest.raises(WaveError):
        loop.loop_gains(0.0)


def test_status_highs():
    time = np.arange(5) * 1e-9
    waves = {"time": time, "v(a)": np.array([0, 0, 1.2, 0, 0]),
             "v(b)": np.zeros(5), "v(c)": np.array([1.2, 1.2, 0, 0, 0])}
    assert loop.status_highs(waves, ["v(a)", "v(b)", "v(c)"], 0.6) == {
        "v(a)": True, "v(b)": False, "v(c)": True}
    with pytest.raises(KeyError):
        loop.status_highs(waves, ["v(d)"], 0.6)


# ----------------------------------------------------------------------------
# Figures of a whole record
# ----------------------------------------------------------------------------

def ring_and_reference(time, ring_hz):
    """Time, a 100 MHz reference and a ring at RING_HZ, as 1.2 V sines."""
    phase = np.concatenate([[0.0], np.cumsum(ring_hz[1:] * np.diff(time))])
    return {"time":        time,
            "v(ref_ck)":   0.6 * (1 + np.sin(2 * np.pi * REF * (time - 3e-9))),
            "v(xcore.n0)": 0.6 * (1 + np.sin(2 * np.pi * phase))}


def record(lock_fall=None, enable=(100e-9,)):
    """A 1.2 us loop record on a 20 ps grid with known figures.

    The ring is enabled at 100 ns, runs 1 % slow until 300 ns and at exactly
    five times the reference after it, the fine code steps from 12 to 44 at
    300 ns, band 4 is held, and the lock flag rises at 800 ns.
    """
    time = np.arange(0.0, 1.2e-6, 20e-12)
    ring_hz = np.where(time < 300e-9, 0.99, 1.0) * 5 * REF
    high = lambda on: np.where(on, 1.2, 0.0)  # noqa: E731
    waves = {
        **ring_and_reference(time, ring_hz),
        "v(lock)":     high((time > 800e-9) & (time < (lock_fall or 1.0))),
        "v(en_in)":    high(np.sum([time > edge for edge in enable], axis=0) % 2 == 1),
    }
    code = np.where(time < 300e-9, 12, 44)
    for bit in range(6):
        waves[f"v(fine_in{bit})"] = high(code >> bit & 1)
    for bit in range(3):
        waves[f"v(band_in{bit})"] = high(np.full(time.shape, 4 >> bit & 1))
    return waves


def test_figures_of_a_known_record():
    found = loop.figures(record(), 0.6)
    assert found["enable_ns"] == pytest.approx(100.0, abs=0.01)
    assert found["final_fine"] == 44
    assert found["preset_fine"] == 12
    assert found["preset_end_s"] == pytest.approx(295.5e-9)
    assert found["preset_hz"] == pytest.approx(0.99 * 5 * REF, rel=1e-4)
    assert found["bands"] == [4]
    assert found["instants"][0] == pytest.approx(5.5e-9, abs=0.02e-9)


def test_figures_refuse_an_enable_that_toggles():
    with pytest.raises(WaveError):
        loop.figures(record(enable=(100e-9, 150e-9, 200e-9)), 0.6)
    with pytest.raises(WaveError):
        loop.figures(record(enable=()), 0.6)


def test_figures_refuse_a_missing_or_garbled_record():
    waves = record()
    del waves["v(fine_in3)"]
    with pytest.raises(KeyError):
        loop.figures(waves, 0.6)
    waves = record()
    waves["v(xcore.n0)"][1000] = np.nan
    with pytest.raises(WaveError):
        loop.figures(waves, 0.6)


# ----------------------------------------------------------------------------
# Lock run
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("locked, preset", [(22.4, 27), (22.0, 26), (41.6, 37), (42.0, 38),
                                            (31.4, 36), (32.0, 28)])
def test_lock_preset_lies_4_lsb_towards_the_middle(locked, preset):
    assert loop.lock_preset(locked) == preset
    assert abs(preset - locked) >= 4


@pytest.mark.parametrize("locked", [60.5, 2.5])
def test_lock_preset_refuses_a_distance_beyond_the_band(locked):
    assert loop.lock_preset(locked, distance=2) in (58, 5)
    with pytest.raises(WaveError):
        loop.lock_preset(locked, distance=70)


def steps(*runs):
    """Codes of (code, count) runs, one a reference cycle."""
    return [code for code, count in runs for _ in range(count)]


# Preset 27 held 8 cycles, 25 for 8, 23 for 20 while the integrator creeps,
# then the lock dither 22 22 23. Sample 37 is the first whose last 12 hold
# two 22s, but its mean, 22.83, is 0.5 below the 12 before. Sample 38 holds
# 22.83 against 23.17, under 0.5 apart.
SETTLING = steps((27, 8), (25, 8), (23, 20)) + [22, 22, 23] * 20


def test_settled_index_of_a_step_into_its_dither():
    flags = np.arange(len(SETTLING)) >= 12
    assert loop.settled_index(SETTLING, flags, 27) == 38
    assert loop.settled_index(SETTLING, flags, 27, drift=0.3) == 39
    assert loop.settled_index(SETTLING, flags, 27, least=3) == 39
    assert loop.settled_index(SETTLING, flags, 27, cycles=8) == 37


def test_settled_index_waits_for_the_flag():
    flags = np.arange(len(SETTLING)) >= 60
    assert loop.settled_index(SETTLING, flags, 27) == 60


def test_settled_index_of_a_rising_step():
    codes = steps((18, 8), (20, 8), (22, 20)) + [23, 23, 22] * 20
    assert loop.settled_index(codes, np.ones(len(codes), dtype=bool), 18) == 38


def test_settled_index_refuses_a_code_that_never_moves():
    # A dead loop at its preset raises the flag and holds its code
    codes = [27] * 96
    with pytest.raises(WaveError, match="never moves"):
        loop.settled_index(codes, np.arange(96) >= 12, 27)


def test_settled_index_refuses_the_settling_tail():
    # Cut at sample 37, the record ends on the integrator's creep through 23
    flags = np.arange(len(SETTLING)) >= 12
    with pytest.raises(WaveError, match="never settles"):
        loop.settled_index(SETTLING[:38], flags[:38], 27)
    # A steady code is no settled code, however long it holds
    codes = steps((27, 8), (25, 8), (23, 80))
    with pytest.raises(WaveError, match="never settles"):
        loop.settled_index(codes, np.arange(96) >= 12, 27)
    # Nor is a code that still steps between three values
    codes = steps((27, 8)) + [26, 25, 24] * 30
    with pytest.raises(WaveError, match="never settles"):
        loop.settled_index(codes, np.arange(98) >= 12, 27)


def test_settled_index_refuses_garbled_input():
    flags = np.ones(len(SETTLING), dtype=bool)
    with pytest.raises(WaveError):
        loop.settled_index(SETTLING, flags[:-1], 27)
    with pytest.raises(WaveError):
        loop.settled_index([], [], 27)
    with pytest.raises(WaveError, match="not at its preset"):
        loop.settled_index(SETTLING, flags, 25)


def transistor_lock_run():
    """Codes and flags of a lock run on transistors at tt, from tests/cases."""
    rows = {}
    for line in (ROOT / "tests" / "cases" / "lock_run_tt.txt").read_text().splitlines():
        if line and not line.startswith("#"):
            name, *words = line.split()
            rows[name] = np.array([int(word) for word in words])
    return rows["codes"], rows["flags"].astype(bool)


def test_settled_index_of_a_transistor_lock_run():
    # The flag rises at sample 41 while the code creeps through 23 from
    # sample 29 to 48, 750 ppm off. The dither 22 and 23 starts at 49, and
    # sample 55 is the first whose last 12 hold two 22s.
    codes, flags = transistor_lock_run()
    assert int(np.argmax(flags)) == 41
    assert loop.settled_index(codes, flags, 27) == 55
    with pytest.raises(WaveError, match="never settles"):
        loop.settled_index(codes[:55], flags[:55], 27)


def test_shorter_windows_settle_the_transistor_lock_run_no_sooner():
    # The second 22 of the dither, at sample 55, binds every window from 8
    # up, and with 6 the two 22s at 55 and 56 must both lie in the window.
    codes, flags = transistor_lock_run()
    assert loop.settled_index(codes, flags, 27, cycles=8) == 55
    assert loop.settled_index(codes, flags, 27, cycles=6) == 56
    # With one 22 enough, 8 and 8 would call the creep's end at sample 49
    assert loop.settled_index(codes, flags, 27, cycles=8, least=1) == 49


def lock_record(codes, flag_from, lock_point, lsb=0.003, stop_after=None, frozen=(),
                step=20e-12):
    """A lock run's record on a grid of STEP with known figures.

    The reference rises at 3 ns and every 10 ns after it, and the ring's
    enable at 30.5 ns, so the first code sample is the one at 35.5 ns.
    Sample j holds CODES[j] from 0.1 ns after its reference rise, the ring
    runs at five times the reference and LSB more for each code above
    LOCK_POINT, and the flag is up from sample FLAG_FROM. The record stops
    STOP_AFTER after the rise of the last sample, by default 5 ns, as the
    lock run's deck stops. FROZEN holds (start, stop) pulses of the freeze.
    """
    first = 33e-9
    stop = first + (len(codes) - 1) * 10e-9 + (5e-9 if stop_after is None else stop_after)
    time = np.arange(0.0, stop, step)
    index = np.clip(np.floor((time - first - 0.1e-9) / 10e-9).astype(int), 0, len(codes) - 1)
    code = np.asarray(codes)[index]
    ring_hz = 5 * REF * (1 + (code - lock_point) * lsb)
    high = lambda on: np.where(on, 1.2, 0.0)  # noqa: E731
    waves = {
        **ring_and_reference(time, ring_hz),
        "v(en_in)":    high(time > 30.5e-9),
        "v(lock)":     high(time > first + flag_from * 10e-9 + 0.1e-9),
        "v(frozen)":   high(np.any([(time > a) & (time < b) for a, b in frozen], axis=0)
                            if frozen else np.zeros(time.shape, dtype=bool)),
    }
    for bit in range(6):
        waves[f"v(fine_in{bit})"] = high(code >> bit & 1)
    for bit in range(3):
        waves[f"v(band_in{bit})"] = high(np.full(time.shape, 5 >> bit & 1))
    return waves


# Settled at sample 38, the run stops 33 cycles later, at sample 71. The
# last 32 cycles, samples 39 to 70, hold ten 23s and twenty-two 22s, a mean
# of 22.3125.
SETTLED = SETTLING[:72]


def test_lock_reading_of_a_known_record():
    # The lock point 0.1 LSB of 0.3 % below the window's mean code. The
    # window's ends fall inside ring cycles whose code changes, which the
    # count between edges reads to within 10 ppm.
    waves = lock_record(SETTLED, 12, 22.2125)
    found = loop.lock_reading(waves, 0.6, 27, 22.4)
    assert found["settled_error_ppm"] == pytest.approx(300.0, abs=10.0)
    assert found["lock_flag_held"] == 1
    assert found["settle_ns"] == pytest.approx(38 * 10 + 5.0, abs=0.01)
    assert found["flag_ns"] == pytest.approx(12 * 10 + 2.6, abs=0.05)
    assert found["window_ns"][0] == pytest.approx(39 * 10 + 2.5, abs=0.05)
    assert found["window_ns"][1] == pytest.approx(71 * 10 + 2.5, abs=0.05)
    assert found["stop_ns"] == pytest.approx(71 * 10 + 7.5, abs=0.05)
    assert found["window_fine"] == pytest.approx(22.3125)
    assert found["move_lsb"] == pytest.approx(22.3125 - 27)
    assert found["move_right"] == 1
    assert found["final_fine"] == 23


def test_lock_reading_sees_the_error_of_a_slow_ring():
    waves = lock_record(SETTLED, 12, 22.4125)
    assert loop.lock_reading(waves, 0.6, 27, 22.4)["settled_error_ppm"] == \
        pytest.approx(300.0, abs=10.0)
    waves = lock_record(SETTLED, 12, 22.1125)
    assert loop.lock_reading(waves, 0.6, 27, 22.4)["settled_error_ppm"] == \
        pytest.approx(600.0, abs=10.0)


def test_lock_reading_of_a_move_the_wrong_way():
    # The same record, read against a table's code above the preset
    found = loop.lock_reading(lock_record(SETTLED, 12, 22.3), 0.6, 27, 31.0)
    assert found["move_lsb"] == pytest.approx(22.3125 - 27)
    assert found["move_right"] == 0
    codes = (steps((18, 8), (20, 8), (22, 20)) + [23, 23, 22] * 20)[:72]
    found = loop.lock_reading(lock_record(codes, 12, 22.7), 0.6, 18, 22.4)
    assert (found["move_lsb"], found["move_right"]) == (pytest.approx(22.6875 - 18), 1)


def test_lock_reading_refuses_a_code_that_never_moves():
    waves = lock_record([27] * 80, 12, 27.0)
    with pytest.raises(WaveError, match="never moves"):
        loop.lock_reading(waves, 0.6, 27, 22.4)


def test_lock_reading_refuses_a_window_on_the_settling_tail():
    # Stopped on the integrator's creep through 23, 25 cycles after the flag
    with pytest.raises(WaveError, match="never settles"):
        loop.lock_reading(lock_record(SETTLING[:38], 12, 22.3), 0.6, 27, 22.4)
    # Stopped 32 cycles after the flag, so the last 32 start before the settled sample
    with pytest.raises(WaveError, match="before the code settled"):
        loop.lock_reading(lock_record(SETTLING[:45], 12, 22.3), 0.6, 27, 22.4)
    # Stopped 24 cycles after the settled sample
    with pytest.raises(WaveError, match="before the code settled"):
        loop.lock_reading(lock_record(SETTLING[:63], 12, 22.3), 0.6, 27, 22.4)


def test_lock_reading_sees_a_freeze_after_the_flag():
    waves = lock_record(SETTLED, 12, 22.3, frozen=[(600e-9, 700e-9)])
    assert loop.lock_reading(waves, 0.6, 27, 22.4)["lock_flag_held"] == 0
    waves = lock_record(SETTLED, 12, 22.3, frozen=[(60e-9, 90e-9)])
    assert loop.lock_reading(waves, 0.6, 27, 22.4)["lock_flag_held"] == 1


def test_lock_reading_refuses_a_missing_or_garbled_record():
    waves = lock_record(SETTLED, 12, 22.3)
    del waves["v(frozen)"]
    with pytest.raises(KeyError):
        loop.lock_reading(waves, 0.6, 27, 22.4)
    waves = lock_record(SETTLED, 12, 22.3)
    waves["v(lock)"][5000] = np.nan
    with pytest.raises(WaveError):
        loop.lock_reading(waves, 0.6, 27, 22.4)
    waves = lock_record(SETTLED, 12, 22.3)
    waves["v(lock)"] = waves["v(lock)"][:-1]
    with pytest.raises(WaveError):
        loop.lock_reading(waves, 0.6, 27, 22.4)


def test_lock_check_stops_by_the_same_rule():
    lines = loop.lock_check(1.2, 27)
    assert "abs(code - 27) gt 0.5" in lines
    assert "sample ge 23" in lines
    assert "mean(codes[sample - 11, sample])" in lines
    assert "mean(codes[sample - 23, sample - 12])" in lines
    assert "maximum(codes[sample - 11, sample])" in lines
    assert "(span gt 0.5) & (span lt 1.5) & (lows gt 1.5) & (highs gt 1.5)" in lines
    assert "abs(newer - older) lt 0.5" in lines
    assert "let next = now + 3.3e-07" in lines
    assert "let flag = v(lock)[last]" in lines and "(flag gt 0.6)" in lines
    assert "32 * (v(fine_in5)[last] gt 0.6)" in lines
    assert lines.startswith(f"let next = {loop.REF_DELAY + loop.CHECK_PHASE:.4g}")


# ----------------------------------------------------------------------------
# Model against transistors
# ----------------------------------------------------------------------------

def decay(preset, final, tau, hold=8, cycles=120, lead=()):
    """Codes that hold PRESET, then decay to FINAL with TAU cycles."""
    steps = np.arange(cycles - hold)
    moving = np.round(final + (preset - final) * np.exp(-(steps + 1) / tau)).astype(int)
    return list(lead) + [preset] * hold + list(moving)


def test_settle_after_move_times_from_the_first_move():
    # 32 LSB decaying with 8 cycles leaves +-2 after 8 ln(32 / 2.5) = 20.4 cycles
    codes = decay(50, 18, 8.0)
    outside = [index for index, code in enumerate(codes[8:]) if abs(code - 18) > 2]
    assert loop.settle_after_move(codes, 50) == pytest.approx((outside[-1] + 1) * 10e-9)
    assert loop.settle_after_move(codes, 50) == pytest.approx(200e-9)
    # A code before the preset lands does not count as the move
    assert loop.settle_after_move(decay(50, 18, 8.0, lead=[32, 32]), 50) == \
        pytest.approx(200e-9)


def test_settle_after_move_refuses_bad_input():
    with pytest.raises(WaveError):
        loop.settle_after_move(decay(50, 18, 8.0), 49)
    with pytest.raises(WaveError):
        loop.settle_after_move([50] * 100, 50)
    with pytest.raises(WaveError):
        loop.settle_after_move(decay(50, 18, 8.0, cycles=30), 50)


def test_step_agreement_in_both_orders():
    slow, fast = decay(50, 18, 12.0), decay(50, 18, 8.0)
    share, transistor, model = loop.step_agreement_pct(slow, fast, 50)
    assert (transistor, model) == (pytest.approx(300e-9), pytest.approx(200e-9))
    assert share == pytest.approx(100 / 3)
    share, transistor, model = loop.step_agreement_pct(fast, slow, 50)
    assert share == pytest.approx(50.0)
    assert loop.step_agreement_pct(slow, slow, 50)[0] == 0.0


def test_step_agreement_around_the_locked_code_in_both_orders():
    # Both settle to 18, and the band around 18.4 takes in 16 to 20 alike
    slow, fast = decay(50, 18, 12.0), decay(50, 18, 8.0)
    share, transistor, model = loop.step_agreement_pct(slow, fast, 50, 18.4)
    assert (transistor, model) == (pytest.approx(300e-9), pytest.approx(200e-9))
    assert share == pytest.approx(100 / 3)
    share, transistor, model = loop.step_agreement_pct(fast, slow, 50, 18.4)
    assert share == pytest.approx(50.0)
    # A transistor record cut after a short hold in band gives the same time
    assert loop.step_agreement_pct(slow[:50], fast, 50, 18.4)[0] == pytest.approx(100 / 3)


def test_step_agreement_of_a_rising_step():
    up, upper = decay(12, 44, 8.0), decay(12, 44, 16.0)
    share, transistor, model = loop.step_agreement_pct(upper, up, 12)
    assert model < transistor
    assert share > 20


# A tt set-up as the loop bench measured it: band 5, codes 8 to 50, the
# middle codes of the other bands and the fine line's thresholds.
TT_TABLE = {(5, 8): 483.64e6, (5, 13): 491.66e6, (5, 19): 501.60e6, (5, 24): 510.18e6,
            (5, 32): 524.57e6, (5, 50): 560.11e6, (0, 32): 279.7e6, (1, 32): 308.5e6,
            (2, 32): 344.0e6, (3, 32): 388.7e6, (4, 32): 446.5e6, (6, 32): 635.7e6,
            (7, 32): 806.1e6}
TT_LEVELS = np.array([6.0, 124.2, 237.3, 352.6, 465.9, 581.8, 697.7, 814.1]) * 1e-12
TT_LUT = [2, 50, 139, 227, 314, 402, 491, 581, 670]


def test_fitted_plant_reproduces_the_table():
    corner = type("Corner", (), {"name": "tt", "vdd": 1.2})()
    plant = loop.fitted_plant(corner, TT_TABLE, 5, TT_LEVELS)
    for (band, fine), hz in TT_TABLE.items():
        assert 1 / plant.period(band, fine) == pytest.approx(hz, rel=2e-3)
    assert plant.kdco_hz(5, 18) == pytest.approx(1.66e6, rel=0.03)


def test_a_loop_gain_off_by_half_fails_the_agreement(tmp_path):
    # The same start on the same plant with the loop gain 1.5 times larger
    corner = type("Corner", (), {"name": "tt", "vdd": 1.2})()
    plant = loop.fitted_plant(corner, TT_TABLE, 5, TT_LEVELS)
    ki, kp = loop.loop_gains(0.01657)
    runs = {}
    for scale in (1.0, 1.5):
        codes, _ = fine_codes(plant, 5, (5, 50), loop.gain_code(ki * scale, "ki"),
                                   loop.gain_code(kp * scale, "kp"), TT_LUT, 0.3, 100,
                                   tmp_path)
        runs[scale] = codes
    assert loop.step_agreement_pct(runs[1.0], runs[1.0], 50)[0] == 0.0
    assert loop.step_agreement_pct(runs[1.0], runs[1.5], 50)[0] > 20
    assert loop.step_agreement_pct(runs[1.5], runs[1.0], 50)[0] > 20
    # The same around the table's locked code, as the CI form times it
    locked, _ = core_deck.locked_code(TT_TABLE, 5, 5 * REF)
    assert loop.step_agreement_pct(runs[1.0], runs[1.5], 50, locked)[0] > 20
    assert loop.step_agreement_pct(runs[1.5], runs[1.0], 50, locked)[0] > 20


# ----------------------------------------------------------------------------
# Count and correction on transistors, and the model's settling run
# ----------------------------------------------------------------------------

def tdc_record(ring_hz=5.3 * REF, cycles=12, offset=lambda c: int(c != 0), skip=None,
               q_delay=3e-9, step=10e-12):
    """A ring on n0, the reference, and the TDC's q and p as the controller reads them.

    The reference rises every 10 ns and falls 5 ns later. At each rise the
    coarse code c is the last of six equally spaced edges passed, p holds
    the after-edge levels, set 3 ns after the rise, and q, set Q_DELAY after
    the rise, holds the n0 rises before the reference plus OFFSET(c), modulo
    16. With SKIP that read's q is one high. The ring runs at RING_HZ, 5.3 times the reference, so that
    the reference visits every coarse code.
    """
    time = np.arange(0.0, cycles * 10e-9 + 10e-9, step)
    phase = time * ring_hz + 0.37
    n0 = 0.6 * (1 + np.sin(2 * np.pi * phase))
    ref = np.where((time % 10e-9) < 5e-9, 1.2, 0.0)
    ref[time < 10e-9] = 0.0
    q = np.zeros(len(time), dtype=int)
    p = np.zeros((6, len(time)), dtype=int)
    for index in range(1, cycles + 1):
        rise = index * 10e-9
        x = rise * ring_hz + 0.37
        c = int(np.floor((x - np.floor(x)) * 6)) % 6
        count = int(np.floor(x)) + offset(c) + int(index == skip)
        q[time >= rise + q_delay] = count % 16
        later = time >= rise + 3e-9
        for edge in range(6):
            p[edge, later] = int((c - edge) % 6 < 3)
    q_bits = [np.where(q >> bit & 1, 1.2, 0.0) for bit in range(4)]
    p_bits = [np.where(p[edge], 1.2, 0.0) for edge in range(6)]
    return time, n0, ref, q_bits, p_bits


def test_count_errors_of_a_true_count():
    time, n0, ref, q_bits, p_bits = tdc_record()
    assert loop.count_errors(time, n0, ref, q_bits, p_bits, 0.6, 10e-9, time[-1]) == (0, 11)


@pytest.mark.parametrize("skip", [3, 8])
def test_count_errors_sees_a_read_one_edge_off(skip):
    # one read one high makes two steps wrong, the one into it and out of it
    time, n0, ref, q_bits, p_bits = tdc_record(skip=skip)
    assert loop.count_errors(time, n0, ref, q_bits, p_bits, 0.6, 10e-9, time[-1]) == (2, 11)


def test_count_errors_see_the_old_offset_of_the_late_half():
    time, n0, ref, q_bits, p_bits = tdc_record(offset=lambda c: int(c >= 3))
    assert loop.count_errors(time, n0, ref, q_bits, p_bits, 0.6, 10e-9, time[-1])[0] > 0


def test_count_errors_see_a_ring_at_half_the_rate():
    time, n0, ref, q_bits, p_bits = tdc_record()
    slow = tdc_record(ring_hz=5.3 * REF / 2)[1]
    assert loop.count_errors(time, slow, ref, q_bits, p_bits, 0.6, 10e-9, time[-1])[0] > 0


def test_count_errors_see_swapped_bits():
    time, n0, ref, q_bits, p_bits = tdc_record()
    q_bits[0], q_bits[1] = q_bits[1], q_bits[0]
    assert loop.count_errors(time, n0, ref, q_bits, p_bits, 0.6, 10e-9, time[-1])[0] > 0
    time, n0, ref, q_bits, p_bits = tdc_record()
    assert loop.count_errors(time, n0, ref, q_bits, p_bits[::-1], 0.6, 10e-9, time[-1])[0] > 0


def test_count_errors_read_at_the_reference_fall():
    # a q captured after the fall is read a cycle late beside a fresh p
    time, n0, ref, q_bits, p_bits = tdc_record(q_delay=4.9e-9)
    assert loop.count_errors(time, n0, ref, q_bits, p_bits, 0.6, 10e-9, time[-1]) == (0, 11)
    time, n0, ref, q_bits, p_bits = tdc_record(q_delay=5.1e-9)
    assert loop.count_errors(time, n0, ref, q_bits, p_bits, 0.6, 10e-9, time[-1])[0] > 5


def test_count_errors_refuses_garbled_input():
    time, n0, ref, q_bits, p_bits = tdc_record()
    with pytest.raises(WaveError):
        loop.count_errors(time, n0, ref, [bit[:-1] for bit in q_bits], p_bits, 0.6, 10e-9,
                          time[-1])
    with pytest.raises(WaveError):
        loop.count_errors(time, n0, ref, q_bits, p_bits[:5], 0.6, 10e-9, time[-1])
    with pytest.raises(WaveError):
        loop.count_errors(time, n0, ref, q_bits, p_bits, 0.6, 10e-9, 25e-9)
    with pytest.raises(WaveError):
        loop.count_errors(time, n0, ref[:-1], q_bits, p_bits, 0.6, 10e-9, time[-1])
    q_bits[2][100] = np.nan
    with pytest.raises(WaveError):
        loop.count_errors(time, n0, ref, q_bits, p_bits, 0.6, 10e-9, time[-1])
    time, n0, ref, q_bits, p_bits = tdc_record()
    for bit in p_bits:
        bit[:] = 0.0
    with pytest.raises(WaveError):
        loop.count_errors(time, n0, ref, q_bits, p_bits, 0.6, 10e-9, time[-1])


@pytest.mark.parametrize("ppm, preset, last, right", [
    (-3000, 20, 21, 1), (-3000, 20, 19, 0), (3000, 20, 19, 1), (3000, 20, 21, 0),
    (3000, 20, 20, 0), (-3000, 20, 20, 0)])
def test_correction_right_by_sign(ppm, preset, last, right):
    ring = np.arange(0, 600) / (5 * REF * (1 + ppm * 1e-6))
    assert loop.correction_right(ring, 5, 10e-9, 1.0e-6, preset, last) == right


@pytest.mark.parametrize("flags, held", [
    ([0, 0, 1, 1, 1], 1), ([0, 1, 0, 1, 1], 0), ([0, 0, 0, 0, 0], 0),
    ([0, 0, 1, 1, 0], 0), ([1, 1, 1, 1, 1], 1)])
def test_flag_held(flags, held):
    assert loop.flag_held(flags) == held


def test_flag_held_refuses_garbled_input():
    with pytest.raises(WaveError):
        loop.flag_held([])
    with pytest.raises(WaveError):
        loop.flag_held([0, 2, 1])


def test_model_error_of_a_dithering_code():
    plant = loop.fitted_plant(type("Corner", (), {"name": "tt", "vdd": 1.2})(),
                              TT_TABLE, 5, TT_LEVELS)
    hz = [1 / plant.period(5, code) for code in (18, 19)]
    mean = (hz[0] + hz[1]) / 2
    expected = abs(mean * 10e-9 / 5 - 1) * 1e6
    assert loop.model_error_ppm(plant, 5, [18, 19] * 16, 5) == pytest.approx(expected)
    assert loop.model_error_ppm(plant, 5, [18] * 32, 5) == \
        pytest.approx(abs(hz[0] * 10e-9 / 5 - 1) * 1e6)
    assert loop.model_error_ppm(plant, 5, [18] * 32, 6) > 1e5
    with pytest.raises(WaveError):
        loop.model_error_ppm(plant, 5, [], 5)


# ----------------------------------------------------------------------------
# Lock transient plot
# ----------------------------------------------------------------------------

sys.path.insert(0, str(ROOT / "doc" / "plots"))
import plot_lock  # noqa: E402

NOTES = """lock run fine code a reference cycle from enable: 27 27 26 25
lock run flag a reference cycle from enable: 0 0 1 1
flag rise           150.0     120.5
settled             495.5     465.0
window              503.0     472.5 to 792.5
settled error   300.0 ppm over the last 32 cycles
lock model fine code a reference cycle from enable: 32 27 27 26 25
step run fine code a reference cycle from enable: 54 54 50
step model fine code a reference cycle from enable: 32 54 54 51 48 46
"""


def test_plot_reads_both_runs_and_their_models():
    codes = plot_lock.read_codes(NOTES)
    assert codes[("lock", "transistors")] == [27, 27, 26, 25]
    assert codes[("lock", "model")] == [32, 27, 27, 26]
    assert codes[("step", "model")] == [32, 54, 54]
    assert plot_lock.read_times(NOTES) == (120.5, 465.0, 472.5, 792.5)


@pytest.mark.parametrize("line", ["lock model fine code", "step run fine code", "window  "])
def test_plot_refuses_a_missing_record(line):
    text = "\n".join(row for row in NOTES.splitlines() if not row.startswith(line))
    with pytest.raises(ValueError):
        plot_lock.read_codes(text)
        plot_lock.read_times(text)


def test_plot_refuses_a_garbled_record():
    with pytest.raises(ValueError):
        plot_lock.read_codes(NOTES.replace("26 25\n", "26 2x\n", 1))
    with pytest.raises(ValueError):
        plot_lock.read_codes(NOTES.replace("32 27 27 26 25", "32 27"))
    with pytest.raises(ValueError):
        plot_lock.read_times(NOTES.replace("465.0", "n/a"))


def test_unknown_argument_stops_the_bench(monkeypatch):
    for arguments in (["--full"], ["--lock"], ["--serial", "--lock"], ["--serial", "--serial"]):
        monkeypatch.setattr(sys, "argv", ["loop.py", *arguments])
        with pytest.raises(SystemExit, match="takes only --serial"):
            loop.main()


# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

class FakeCorner:
    name   = "tt"
    vdd    = 1.2

    def __init__(self, folder):
        self.folder = folder


def fake_set_up(monkeypatch, tmp_path, serial):
    """set_up with its decks replaced by calls that are logged in order."""
    calls = []
    table = {(5, fine): 500e6 * (1 + (fine - 22.4) * 0.00333) for fine in (14, 19, 25, 30, 32)}

    def tune(corner, target_hz, name, decks=1):
        calls.append(("tune", decks))
        return dict(table), 5, 22.4, 1.665e6

    def thresholds(corner, folder, name="", rough=False, decks=1):
        calls.append(("thresholds", decks))
        return [10e-12 * (tap + 1) for tap in range(8)]

    def measure(corner, codes, folder, vdd=None, name=""):
        calls.append(("measure", tuple(codes)))
        return {code: 559e6 for code in codes}

    monkeypatch.setattr(loop.core_deck, "tune", tune)
    monkeypatch.setattr(loop.tap_times, "thresholds", thresholds)
    monkeypatch.setattr(loop.tuning, "measure", measure)
    corner = FakeCorner(tmp_path)
    notes = loop.Notes(tmp_path / "notes.txt")
    setup = loop.set_up(corner, loop.Progress(tmp_path), notes, serial)
    return calls, setup, corner, notes


@pytest.mark.parametrize("serial, decks", [(False, 2), (True, 1)])
def test_set_up_leaves_the_step_preset_out(monkeypatch, tmp_path, serial, decks):
    calls, setup, _, _ = fake_set_up(monkeypatch, tmp_path, serial)
    assert sorted(calls) == [("thresholds", decks), ("tune", decks)]
    assert (setup["lock_preset"], setup["preset"]) == (27, 54)
    assert (5, 54) not in setup["table"]


def test_serial_set_up_runs_the_fine_line_after_the_dco(monkeypatch, tmp_path):
    calls, _, _, _ = fake_set_up(monkeypatch, tmp_path, True)
    assert calls == [("tune", 1), ("thresholds", 1)]


def test_step_preset_adds_its_code_to_the_table(monkeypatch, tmp_path):
    calls, setup, corner, notes = fake_set_up(monkeypatch, tmp_path, False)
    loop.step_preset(corner, setup, loop.Progress(tmp_path), notes)
    assert calls[-1] == ("measure", ((5, 54),))
    assert setup["table"][(5, 54)] == 559e6
    assert notes[-1] == "step preset MHz 54:559.00"
