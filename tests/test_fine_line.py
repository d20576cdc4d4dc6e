# ----------------------------------------------------------------------------
# test_fine_line.py   known answers for the TDC phase decode
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import fine_line  # noqa: E402
from benches.lib.wave import WaveError  # noqa: E402

# ideal line, taps every 90 ps from 10 ps, coarse step 333 ps
TAPS  = 10e-12 + 90e-12 * np.arange(8)
STEP  = 2e-9 / 6
LUT   = [int(round(value / STEP * 256)) for value in
         np.concatenate(([5e-12], 0.5 * (TAPS[:-1] + TAPS[1:]), [TAPS[-1] + 45e-12]))]


def ideal_tdc(x, offset=3, late_boundary=None):
    """Outputs of an ideal TDC for a reference at ring phase X (cycles).

    q counts n0 rises before the reference plus OFFSET, plus one for c 1 to
    5. A LATE_BOUNDARY in seconds lets the coarse code keep the old edge
    while the stop edge has already moved on, the disagreement to catch.
    """
    fraction = (x - np.floor(x)) * 6
    residue = (np.floor(fraction) + 1 - fraction) * STEP
    if late_boundary is not None:
        x = x - late_boundary / (6 * STEP)
    rises = int(np.floor(x)) + 1
    c = int(np.floor((x - np.floor(x)) * 6)) % 6
    ones = int(np.sum(TAPS < residue))
    q = (rises + offset + (1 if c >= 1 else 0)) % 16
    return q, c, ones


def sweep_phases(**kwargs):
    xs = 0.01 + np.arange(49) * (5 + 1 / 48)
    phis = []
    for x in xs:
        q, c, ones = ideal_tdc(x, **kwargs)
        phis.append(fine_line.phase(q, c, ones, LUT))
    return np.array(phis)


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def test_coarse_code_is_the_last_one_of_the_run():
    assert fine_line.coarse_code([1, 1, 1, 0, 0, 0]) == 2
    assert fine_line.coarse_code([0, 0, 1, 1, 1, 0]) == 4
    assert fine_line.coarse_code([1, 0, 0, 0, 1, 1]) == 0
    assert fine_line.coarse_code([0, 1, 1, 0, 0, 0]) == 2
    assert fine_line.coarse_code([0, 0, 0, 1, 1, 1]) == 5


def test_coarse_code_rejects_broken_runs():
    assert fine_line.coarse_code([1, 0, 1, 0, 1, 0]) is None
    assert fine_line.coarse_code([0, 0, 0, 0, 0, 0]) is None
    assert fine_line.coarse_code([1, 1, 1, 1, 1, 1]) is None
    with pytest.raises(WaveError):
        fine_line.coarse_code([1, 1, 0])


def test_thermometer_count():
    assert fine_line.thermometer_ones([1, 1, 1, 0, 0, 0, 0, 0]) == 3
    assert fine_line.thermometer_ones([0] * 8) == 0
    assert fine_line.thermometer_ones([1] * 8) == 8
    assert fine_line.thermometer_ones([0, 1, 1, 0, 0, 0, 0, 0]) is None


# ----------------------------------------------------------------------------
# Phase
# ----------------------------------------------------------------------------

def test_phase_subtracts_the_fine_term():
    lut = [0, 32, 64, 96, 128, 160, 192, 224, 256]
    assert fine_line.phase(6, 2, 0, lut) == pytest.approx(5 + 3 / 6)
    assert fine_line.phase(6, 2, 4, lut) == pytest.approx(5 + 2.5 / 6)
    assert fine_line.phase(6, 2, 4, lut) < fine_line.phase(6, 2, 2, lut)


def test_phase_takes_one_count_back_after_the_first_edge():
    lut = [0] * 9
    assert fine_line.phase(6, 3, 0, lut) == pytest.approx(5 + 4 / 6)
    assert fine_line.phase(6, 1, 0, lut) == pytest.approx(5 + 2 / 6)
    assert fine_line.phase(0, 5, 0, lut) == pytest.approx(15 + 1)
    assert fine_line.phase(6, 0, 0, lut) == pytest.approx(6 + 1 / 6)


def test_phase_rejects_codes_out_of_range():
    with pytest.raises(WaveError):
        fine_line.phase(16, 0, 0, LUT)
    with pytest.raises(WaveError):
        fine_line.phase(0, 6, 0, LUT)
    with pytest.raises(WaveError):
        fine_line.phase(0, 0, 9, LUT)


def test_steps_wrap_modulo_sixteen():
    errors = fine_line.phase_steps([15.9, 4.95, 10.0], 5.05)
    assert errors == pytest.approx([0.0, 0.0])
    with pytest.raises(WaveError):
        fine_line.phase_steps([1.0], 5.0)
    with pytest.raises(WaveError):
        fine_line.phase_steps([1.0, 2.0], 20.0)


def test_jump_is_the_largest_error_in_either_order():
    jump, monotonic = fine_line.jump_and_monotonic([0.01, 0.1, -0.01], 1 / 48)
    assert jump == pytest.approx(0.6)
    assert monotonic == 1
    jump, monotonic = fine_line.jump_and_monotonic([-0.01, 0.01, 0.1][::-1], 1 / 48)
    assert jump == pytest.approx(0.6)
    jump, monotonic = fine_line.jump_and_monotonic([0.05, -0.05], 1 / 48)
    assert monotonic == 0
    with pytest.raises(WaveError):
        fine_line.jump_and_monotonic([], 1 / 48)
    with pytest.raises(WaveError):
        fine_line.jump_and_monotonic([0.0, np.nan], 1 / 48)


# ----------------------------------------------------------------------------
# Whole sweep of an ideal TDC
# ----------------------------------------------------------------------------

def test_boundary_fall_within_one_lsb_is_quantisation():
    errors = [0.0, -0.03, 0.0]
    crossed = [False, True, False]
    assert fine_line.jump_and_monotonic(errors, 1 / 48, crossed, 0.02)[1] == 1
    assert fine_line.jump_and_monotonic(errors, 1 / 48, crossed, 0.005)[1] == 0
    assert fine_line.jump_and_monotonic(errors, 1 / 48, [True, False, True], 0.02)[1] == 0
    with pytest.raises(WaveError):
        fine_line.jump_and_monotonic(errors, 1 / 48, [True], 0.02)


def test_ideal_tdc_sweeps_monotonic_with_small_jumps():
    errors = fine_line.phase_steps(sweep_phases(), 5 + 1 / 48)
    jump, monotonic = fine_line.jump_and_monotonic(errors, 1 / 48)
    assert monotonic == 1
    assert jump < 0.4


def test_coarse_and_stop_disagreement_jumps_a_coarse_step():
    errors = fine_line.phase_steps(sweep_phases(late_boundary=40e-12), 5 + 1 / 48)
    jump, monotonic = fine_line.jump_and_monotonic(errors, 1 / 48)
    assert jump > 0.8
    assert monotonic == 0


def test_added_fine_term_is_not_monotonic():
    xs = 0.01 + np.arange(49) * (5 + 1 / 48)
    phis, codes = [], []
    for x in xs:
        q, c, ones = ideal_tdc(x)
        count = (q - (1 if c >= 1 else 0)) % 16
        phis.append(count + (c + 1 + LUT[ones] / 256) / 6)
        codes.append(c)
    errors = fine_line.phase_steps(phis, 5 + 1 / 48)
    crossed = np.diff(codes) != 0
    lsb = 90e-12 / (6 * STEP)
    assert fine_line.jump_and_monotonic(errors, 1 / 48)[1] == 0
    assert fine_line.jump_and_monotonic(errors, 1 / 48, crossed, lsb)[1] == 0


def test_missing_count_offset_is_a_whole_cycle():
    xs = 0.01 + np.arange(49) * (5 + 1 / 48)
    phis = []
    for x in xs:
        q, c, ones = ideal_tdc(x)
        phis.append(fine_line.phase((q - (1 if c >= 1 else 0)) % 16, c, ones, LUT))
    errors = fine_line.phase_steps(phis, 5 + 1 / 48)
    jump, _ = fine_line.jump_and_monotonic(errors, 1 / 48)
    assert jump > 5


# ----------------------------------------------------------------------------
# Residues at the ports
# ----------------------------------------------------------------------------

def edges(time, rises, width=5e-9):
    value = np.zeros_like(time)
    for rise in rises:
        value[(time >= rise) & (time < rise + width)] = 1.2
    return value


def test_residue_is_stop_minus_start():
    time = np.arange(0, 40e-9, 1e-12)
    waves = {"time": time,
             "v(start)": edges(time, [2e-9, 12e-9, 22e-9]),
             "v(stop)": edges(time, [2.3e-9, 12.05e-9, 22.4e-9])}
    assert fine_line.residues_ps(waves, 0.6) == pytest.approx([300, 50, 400], abs=2)
    waves["v(stop)"] = edges(time, [2.3e-9, 22.4e-9])
    with pytest.raises(WaveError):
        fine_line.residues_ps(waves, 0.6)


def test_residue_leaves_out_the_nodes_rising_at_the_start():
    time = np.arange(0, 40e-9, 1e-12)
    waves = {"time": time,
             "v(start)": edges(time, [0.016e-9, 12e-9, 22e-9], width=1e-9),
             "v(stop)": edges(time, [0.005e-9, 12.05e-9, 22.4e-9], width=1e-9)}
    assert fine_line.residues_ps(waves, 0.6) == pytest.approx([50, 400], abs=2)


# ----------------------------------------------------------------------------
# The bench's own slide
# ----------------------------------------------------------------------------

def bench_phases(start=0.01, late_boundary=None):
    """Phi of an ideal TDC read at the bench's reference phases.

    The taps and LUT are scaled to the bench's ring, whose coarse step is
    about 405 ps. A LATE_BOUNDARY in seconds keeps the old coarse code
    while the stop edge has moved on.
    """
    step = 1 / fine_line.RING_HZ / 6
    taps = TAPS * step / STEP
    phis = []
    for read in range(fine_line.STEPS + 1):
        x = start + read * (fine_line.RATIO + fine_line.SLIDE)
        fraction = (x - np.floor(x)) * 6
        residue = (np.floor(fraction) + 1 - fraction) * step
        if late_boundary is not None:
            x = x - late_boundary / (6 * step)
        c = int(np.floor((x - np.floor(x)) * 6)) % 6
        rises = int(np.floor(x)) + 1
        q = (rises + 3 + (1 if c >= 1 else 0)) % 16
        ones = int(np.sum(taps < residue))
        phis.append(fine_line.phase(q, c, ones, LUT))
    return np.array(phis)


def test_bench_slide_visits_every_offset_from_a_boundary():
    offsets = {round((read * fine_line.SLIDE * 60) % 10) for read in range(fine_line.STEPS)}
    assert offsets == set(range(10))


def test_ideal_tdc_at_the_bench_slide_is_monotonic_with_small_jumps():
    for start in (0.0, 0.004, 0.01, 0.013):
        errors = fine_line.phase_steps(bench_phases(start), fine_line.RATIO + fine_line.SLIDE)
        jump, monotonic = fine_line.jump_and_monotonic(errors, fine_line.SLIDE)
        assert monotonic == 1
        assert jump < 0.5


def test_bench_slide_catches_a_late_coarse_boundary_at_any_start():
    # the disagreement window is 40 ps, the reads land every 40.5 ps after a boundary
    for start in np.arange(0, 1 / 60, 1 / 600):
        errors = fine_line.phase_steps(bench_phases(start, late_boundary=40e-12),
                                       fine_line.RATIO + fine_line.SLIDE)
        jump, _ = fine_line.jump_and_monotonic(errors, fine_line.SLIDE)
        assert jump > 0.75


# ----------------------------------------------------------------------------
# Trim status
# ----------------------------------------------------------------------------

def test_trim_refuses_a_failed_or_unfinished_calibration(monkeypatch, tmp_path):
    lut = [1, 39, 111, 182, 238, 256, 256, 256, 256]
    monkeypatch.setattr(fine_line, "calibrated_lut",
                        lambda *args, **kwargs: (lut, fine_line.CAL_DONE))
    assert fine_line.trimmed_lut(TAPS, STEP, tmp_path) == lut
    for status in (0, fine_line.CAL_FAIL, fine_line.CAL_FAIL | fine_line.CAL_DONE):
        monkeypatch.setattr(fine_line, "calibrated_lut",
                            lambda *args, status=status, **kwargs: (lut, status))
        with pytest.raises(fine_line.tap_times.FineLineError, match="status"):
            fine_line.trimmed_lut(TAPS, STEP, tmp_path)
