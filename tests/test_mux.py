# ----------------------------------------------------------------------------
# test_mux.py   known answers for the clock mux bench measurements
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import mux  # noqa: E402
from benches.lib.output_path import output_path  # noqa: E402
from benches.lib.wave import WaveError  # noqa: E402

VDD  = 1.2
EDGE = 20e-12


def wave(levels, stop, step=1e-12):
    """Trapezoid through (time, level) corners, levels in shares of VDD."""
    time = np.arange(0.0, stop, step)
    points = [(0.0, levels[0][1])]
    for instant, level in levels:
        points += [(instant, points[-1][1]), (instant + EDGE, level)]
    at, value = zip(*points)
    return time, np.interp(time, at, value) * VDD


def clock_corners(period, start, stop, high=None):
    high = period / 2 if high is None else high
    corners = []
    for begin in np.arange(start, stop - period, period):
        corners += [(begin, 1.0), (begin + high, 0.0)]
    return corners


# ----------------------------------------------------------------------------
# Shortest pulse
# ----------------------------------------------------------------------------

def test_clean_clock_gives_its_half_period():
    time, value = wave([(0.0, 0.0)] + clock_corners(1.6e-9, 1e-9, 20e-9), 20e-9)
    assert mux.shortest_pulse(time, value, VDD, 0, 20e-9) == pytest.approx(0.8e-9, abs=2e-12)


@pytest.mark.parametrize("high, low", [(0.3e-9, 0.4e-9), (0.4e-9, 0.3e-9)])
@pytest.mark.parametrize("short_high_first", [True, False])
def test_shortest_of_a_cut_high_and_a_cut_low(short_high_first, high, low):
    period = 1.6e-9
    corners = [(0.0, 0.0)] + clock_corners(period, 1e-9, 9e-9)
    high_cut = [(10e-9, 1.0), (10e-9 + high, 0.0)]
    low_cut  = [(10e-9, 1.0), (10.8e-9, 0.0), (10.8e-9 + low, 1.0), (12e-9, 0.0)]
    first, second = (high_cut, low_cut) if short_high_first else (low_cut, high_cut)
    shift = 4e-9
    corners += first + [(t + shift, level) for t, level in second]
    corners += [(t + 2 * shift, level) for t, level in clock_corners(period, 10e-9, 20e-9)]
    time, value = wave(corners, 32e-9)
    assert mux.shortest_pulse(time, value, VDD, 0, 32e-9) == pytest.approx(0.3e-9, abs=2e-12)
    assert mux.runts(time, value, VDD) == 0


def test_runt_counts_as_zero_width():
    corners = [(0.0, 0.0)] + clock_corners(1.6e-9, 1e-9, 9e-9)
    corners += [(9e-9, 0.4), (9.5e-9, 0.0)]
    corners += [(t, level) for t, level in clock_corners(1.6e-9, 11e-9, 20e-9)]
    time, value = wave(corners, 20e-9)
    assert mux.runts(time, value, VDD) == 1
    assert mux.shortest_pulse(time, value, VDD, 0, 20e-9) == 0.0


def test_window_leaves_out_pulses_after_reset():
    corners = [(0.0, 0.0)] + clock_corners(1.6e-9, 1e-9, 12e-9) + [(12e-9, 1.0), (12.1e-9, 0.0)]
    time, value = wave(corners, 16e-9)
    assert mux.shortest_pulse(time, value, VDD, 0, 11.9e-9) == pytest.approx(0.8e-9, abs=2e-12)
    assert mux.shortest_pulse(time, value, VDD, 0, 16e-9) == pytest.approx(0.1e-9, abs=2e-12)


def test_flat_output_fails():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(WaveError):
        mux.shortest_pulse(time, np.zeros_like(time), VDD, 0, 10e-9)


# ----------------------------------------------------------------------------
# Relative phase and schedule
# ----------------------------------------------------------------------------

def test_turn_off_is_the_second_falling_edge_after_the_toggle():
    falls = np.array([1.0, 2.0, 3.0, 4.0])
    assert mux.turn_off(1.5, falls) == 3.0
    with pytest.raises(WaveError):
        mux.turn_off(3.5, falls)


def test_phase_counts_from_the_last_falling_edge():
    falls = np.array([0.0, 2.0, 4.0])
    assert mux.phase_after(2.5, falls, 2.0) == pytest.approx(0.25)
    assert mux.phase_after(3.5, falls, 2.0) == pytest.approx(0.75)
    with pytest.raises(WaveError):
        mux.phase_after(-1.0, falls, 2.0)


def test_coverage_rejects_a_shared_bin():
    assert mux.coverage([(k + 0.5) / 16 for k in range(16)]) == 16
    with pytest.raises(WaveError):
        mux.coverage([0.01, 0.05] + [(k + 0.5) / 16 for k in range(2, 16)])


def test_schedule_covers_every_bin_both_ways():
    toggles = mux.schedule()
    assert len(toggles) == 2 * mux.BINS
    assert [select for _, select, _ in toggles[:4]] == [1, 0, 1, 0]
    times = np.array([instant for instant, _, _ in toggles])
    assert np.all(np.diff(times) >= mux.GAP)
    for select in (0, 1):
        phases = [phase for _, s, phase in toggles if s == select]
        assert mux.coverage(phases) == mux.BINS


# ----------------------------------------------------------------------------
# Two runs
# ----------------------------------------------------------------------------

def test_source_delay_runs_the_clock_ahead():
    assert mux.source_delay(2.0, 0.5) == pytest.approx(1.5)
    assert mux.source_delay(2.0, 4.5) == pytest.approx(1.5)
    assert mux.source_delay(2.0, 4.0) == pytest.approx(0.0, abs=1e-12)


def test_clock_source_carries_its_delay():
    line = mux.clock_source("dco", VDD, 2e-9, 0.75e-9)
    fields = line[line.index("(") + 1:line.index(")")].split()
    assert float(fields[2]) == pytest.approx(0.75e-9)
    assert float(fields[6]) == pytest.approx(2e-9)


def test_split_keeps_every_switch_at_its_phase():
    toggles = mux.schedule()
    first, second = mux.split_runs(toggles)
    assert first["shift"] == 0 and not first["reset"] and second["reset"]
    assert len(first["toggles"]) % 2 == 0
    assert first["toggles"][0][1] == second["toggles"][0][1] == 1
    assert second["toggles"][0][0] == pytest.approx(mux.FIRST)
    rejoined = first["toggles"] + [(t + second["shift"], s, p) for t, s, p
                                   in second["toggles"]]
    assert np.allclose([t for t, _, _ in rejoined], [t for t, _, _ in toggles])
    assert [s for _, s, _ in rejoined] == [s for _, s, _ in toggles]
    periods = {0: mux.DCO_PERIOD, 1: mux.BYP_PERIOD}
    for run in (first, second):
        falls = {side: mux.source_falls(period, run["stop"],
                                        mux.source_delay(period, run["shift"]))
                 for side, period in periods.items()}
        for instant, new, phase in run["toggles"]:
            off = mux.turn_off(instant, falls[1 - new])
            assert mux.phase_after(off, falls[new], periods[new]) == pytest.approx(phase)
        assert run["end"] == pytest.approx(run["toggles"][-1][0] + mux.GAP)


@pytest.mark.parametrize("spacing, index, stops", [
    ((20, 100, 20, 20, 20, 20), 2, (132, 98)),
    ((20, 20, 20, 20, 20, 100), 4, (92, 138)),
])
def test_split_shortens_the_longer_run(spacing, index, stops):
    times = np.cumsum(spacing) * 1e-9
    toggles = [(t, (k + 1) % 2, 0.5) for k, t in enumerate(times)]
    first, second = mux.split_runs(toggles)
    assert len(first["toggles"]) == index
    assert first["stop"] == pytest.approx(stops[0] * 1e-9)
    assert second["stop"] == pytest.approx(stops[1] * 1e-9)


def test_split_rejects_an_odd_or_wrong_schedule():
    toggles = mux.schedule()
    with pytest.raises(WaveError):
        mux.split_runs(toggles[:-1])
    with pytest.raises(WaveError):
        mux.split_runs(toggles[1:-1])
    with pytest.raises(WaveError):
        mux.split_runs(toggles[:2])


def square(time, period, delay, edge=EDGE):
    """Clock of 50 % duty cycle rising at DELAY, levels 0 and VDD."""
    phase = np.mod(time - delay, period)
    return np.clip(np.minimum(phase, period / 2 + edge - phase) / edge, 0, 1) * VDD


def test_run_figures_read_a_switch_that_never_reaches_the_output():
    toggle, select = 10.25 * mux.DCO_PERIOD, 1
    falls = {0: mux.source_falls(mux.DCO_PERIOD, 40e-9),
             1: mux.source_falls(mux.BYP_PERIOD, 40e-9)}
    phase = mux.phase_after(mux.turn_off(toggle, falls[0]), falls[1], mux.BYP_PERIOD)
    time = np.arange(0.0, 40e-9, 1e-12)
    dco = square(time, mux.DCO_PERIOD, 0.0)
    waves = {"time": time, "v(ck_dco)": dco, "v(ck_out)": dco,
             "v(ck_byp)": square(time, mux.BYP_PERIOD, 0.0),
             "v(dco_on)": np.zeros_like(time)}
    run = {"shift": 0.0, "toggles": [(toggle, select, phase)], "end": 30e-9,
           "stop": 40e-9, "reset": False}
    phases, shortest, reset_ok = mux.run_figures(waves, run, VDD)
    assert phases[1] == [pytest.approx(phase, abs=0.01)] and phases[0] == []
    assert shortest == pytest.approx(mux.DCO_PERIOD / 2, abs=5e-12)
    assert reset_ok is None
    _, _, reset_ok = mux.run_figures(waves, {**run, "end": 20e-9, "reset": True}, VDD)
    assert reset_ok == 0
    del waves["v(ck_byp)"]
    with pytest.raises(KeyError):
        mux.run_figures(waves, run, VDD)


# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------

def test_reset_check_sees_a_late_pulse():
    corners = [(0.0, 0.0)] + clock_corners(1.6e-9, 1e-9, 6e-9)
    time, value = wave(corners, 12e-9)
    assert mux.stays_low(time, value, VDD, 7e-9) == 1
    time, value = wave(corners + [(10e-9, 1.0), (10.5e-9, 0.0)], 12e-9)
    assert mux.stays_low(time, value, VDD, 7e-9) == 0
    with pytest.raises(WaveError):
        mux.stays_low(time, value, VDD, 13e-9)


# ----------------------------------------------------------------------------
# Output path deck lines
# ----------------------------------------------------------------------------

def test_output_path_puts_the_driver_on_its_own_supply():
    lines = {line.split()[0]: line.split() for line in output_path("vddl").splitlines()
             if line and not line.startswith("*")}
    assert lines["xdrv"][:5] == ["xdrv", "ck_out", "lane", "vddl", "0"]
    assert lines["xmux"][5:9] == ["ck_out", "dco_on", "vdd", "0"]
    assert lines["rlane"][1:4] == ["lane", "far", "50"]
    assert lines["clane2"][1:4] == ["far", "0", "0.5p"]
