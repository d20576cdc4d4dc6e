# ----------------------------------------------------------------------------
# test_loop_behavioural.py   figures and settings of the behavioural loop
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop_behavioural as loop                                # noqa: E402
from lib.wave import WaveError                                 # noqa: E402

VDD = 1.2


def clock(time, hertz, start=0.0):
    """Sine between 0 and VDD whose frequency may change along TIME."""
    hertz = np.broadcast_to(np.asarray(hertz, dtype=float), time.shape)
    phase = np.concatenate([[0.0], np.cumsum(hertz[1:] * np.diff(time))])
    return VDD / 2 * (1 + np.sin(2 * np.pi * (phase + start)))


def step(time, edges, low_first=True):
    """Logic level that toggles at EDGES, starting low."""
    level = np.zeros_like(time)
    for index, when in enumerate(edges):
        level[time >= when] = VDD if (index % 2 == 0) == low_first else 0.0
    return level


@pytest.fixture(scope="module")
def time():
    return np.arange(0.0, 700e-9, 2e-12)


# ----------------------------------------------------------------------------
# Settled error
# ----------------------------------------------------------------------------

def test_settled_error_reads_the_last_window_only(time):
    ref = clock(time, 100e6, start=0.3)
    ring_hz = np.where(time < 300e-9, 500e6 * 1.005, 500e6 * (1 + 300e-6))
    ring = clock(time, ring_hz)
    error = loop.settled_error_ppm(time, ref, ring, 5, VDD)
    assert error == pytest.approx(300, abs=3)


@pytest.mark.parametrize("ppm", [-700, 450])
def test_settled_error_sign(time, ppm):
    ref = clock(time, 100e6, start=0.1)
    ring = clock(time, 500e6 * (1 + ppm * 1e-6))
    assert loop.settled_error_ppm(time, ref, ring, 5, VDD) == pytest.approx(ppm, abs=3)


def test_settled_error_uses_n(time):
    ref = clock(time, 100e6)
    ring = clock(time, 600e6)
    assert loop.settled_error_ppm(time, ref, ring, 6, VDD) == pytest.approx(0, abs=3)
    assert loop.settled_error_ppm(time, ref, ring, 5, VDD) == pytest.approx(2e5, rel=1e-3)


def test_settled_error_needs_enough_reference(time):
    short = time[time < 250e-9]
    with pytest.raises(WaveError):
        loop.settled_error_ppm(short, clock(short, 100e6), clock(short, 500e6), 5, VDD)


def test_settled_error_needs_a_reference(time):
    with pytest.raises(WaveError):
        loop.settled_error_ppm(time, np.zeros_like(time), clock(time, 500e6), 5, VDD)


def test_settled_error_needs_the_ring_to_the_end(time):
    ring = clock(time, 500e6)
    ring[time > 600e-9] = 0.0
    with pytest.raises(WaveError):
        loop.settled_error_ppm(time, clock(time, 100e6), ring, 5, VDD)


def test_settled_error_rejects_garbage(time):
    ring = clock(time, 500e6)
    ring[1000] = np.nan
    with pytest.raises(WaveError):
        loop.settled_error_ppm(time, clock(time, 100e6), ring, 5, VDD)


# ----------------------------------------------------------------------------
# Lock flag and lock time
# ----------------------------------------------------------------------------

def test_lock_held(time):
    assert loop.lock_flag_held(time, step(time, [200e-9]), VDD) == 1


def test_lock_lost(time):
    assert loop.lock_flag_held(time, step(time, [200e-9, 400e-9]), VDD) == 0


def test_lock_regained_is_not_held(time):
    assert loop.lock_flag_held(time, step(time, [200e-9, 300e-9, 400e-9]), VDD) == 0


def test_lock_never(time):
    assert loop.lock_flag_held(time, np.zeros_like(time), VDD) == 0


def test_lock_time(time):
    enable = step(time, [100e-9])
    lock = step(time, [670e-9])
    assert loop.lock_time(time, enable, lock, VDD) == pytest.approx(570e-9, abs=5e-12)
    with pytest.raises(WaveError):
        loop.lock_time(time, enable, np.zeros_like(time), VDD)


# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

def test_lut_is_bin_middles():
    taps = [100.0 * (k + 1) for k in range(8)]
    assert loop.lut(taps, 400.0) == [32, 96, 160, 224, 288, 352, 416, 480, 544]
    assert loop.lut(taps, 200.0) == [64, 192, 320, 448, 576, 704, 832, 960, 1023]


def test_start_codes_offset_towards_the_middle():
    table = {band: (0.28e9 * 1.18 ** band, 0.0035) for band in range(8)}
    band, locked, preset = loop.start_codes(table, 500e6)
    assert band == 3
    assert locked == pytest.approx((500 / (280 * 1.18 ** 3) - 1) / 0.0035)
    assert preset == round(locked) + 32
    band, locked, preset = loop.start_codes({b: (0.42e9, 0.0035) for b in range(8)}, 500e6)
    assert preset == round(locked) - 32


def test_gains_follow_the_loop_gain():
    table = {band: (0.46e9, 0.0035) for band in range(8)}
    ki, kp = loop.gains(table, 3)
    slope = 0.46e9 * 0.0035 / 100e6
    assert kp == 2.0
    assert ki * slope / (1 + kp * slope) == pytest.approx(2 * np.pi * 0.01, rel=1e-9)


def test_tables_in_cases():
    table = loop.read_tuning(loop.TUNING)
    taps = loop.read_taps(loop.TAPS)
    assert len(table) == 8 and len(taps) == 8
    assert taps[1] - taps[0] == pytest.approx(100.0)


def test_bad_taps(tmp_path):
    path = tmp_path / "taps.csv"
    path.write_text("tap,delay_ps\n0,100\n1,90\n")
    with pytest.raises(ValueError):
        loop.read_taps(path)
