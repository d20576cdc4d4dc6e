# ----------------------------------------------------------------------------
# test_logic.py   known answers for the logic bench's measurements
# ----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "logic")]

import checks  # noqa: E402
from benches import logic  # noqa: E402
from checks import CheckError  # noqa: E402

TAPS = [50.0, 100.0, 150.0, 200.0, 250.0, 300.0, 350.0, 400.0]


# ----------------------------------------------------------------------------
# Flags
# ----------------------------------------------------------------------------

def test_first_rise_needs_the_whole_hold():
    samples = [0, 0, 1, 0, 1, 1, 1, 0]
    assert checks.first_rise(samples) == 2
    assert checks.first_rise(samples, hold=3) == 4
    assert checks.first_rise(samples, hold=4) is None


def test_longest_run_and_edges():
    assert checks.longest_run([1, 1, 0, 1, 1, 1, 0]) == 3
    assert checks.longest_run([0, 1, 1, 1, 0, 1, 1]) == 3
    assert checks.edges([1, 0, 1, 1, 0, 1]) == [2, 5]


@pytest.mark.parametrize("samples", [[], [0, 2, 1], [0, None]])
def test_flags_refuse_garbled_samples(samples):
    with pytest.raises(CheckError):
        checks.first_rise(samples)


# ----------------------------------------------------------------------------
# Ring phase
# ----------------------------------------------------------------------------

def test_per_cycle_error_sign_and_scale():
    fast = np.arange(6) * 5.05
    slow = np.arange(6) * 4.95
    assert checks.per_cycle_error(fast, 5) == pytest.approx([-76.8] * 5)
    assert checks.per_cycle_error(slow, 5) == pytest.approx([76.8] * 5)


def test_frequency_error_in_ppm():
    assert checks.frequency_error_ppm(np.arange(40) * 5 * (1 + 700e-6), 5) == pytest.approx(700.0)
    assert checks.frequency_error_ppm(np.arange(40) * 4 * (1 - 350e-6), 4) == pytest.approx(-350.0)


@pytest.mark.parametrize("values", [[1.0], [0.0, 5.0, 4.0], [0.0, float("nan")]])
def test_phases_refuse_garbled_input(values):
    with pytest.raises(CheckError):
        checks.per_cycle_error(values, 5)


# ----------------------------------------------------------------------------
# Fine line
# ----------------------------------------------------------------------------

def test_expected_lut_is_the_interval_midpoint():
    entries = checks.expected_lut(TAPS, 250.0)
    assert sorted(entries) == [0, 1, 2, 3, 4]
    assert entries[0] == pytest.approx(25.6)
    assert entries[4] == pytest.approx(230.4)


def test_expected_lut_cuts_the_last_interval_at_the_step():
    entries = checks.expected_lut(TAPS, 225.0)
    assert entries[4] == pytest.approx(256 * 212.5 / 225)
    assert checks.fine_lsb(TAPS, 250.0) == pytest.approx(51.2)
    assert checks.fine_lsb([5.0] + TAPS[1:], 250.0) == pytest.approx(256 * 395 / 7 / 250)


def test_first_tap_before_zero_leaves_code_0_unread():
    early = [-4.0] + TAPS[1:]
    entries = checks.expected_lut(early, 250.0)
    assert entries[0] == 0.0
    assert entries[1] == pytest.approx(256 * 50 / 250)
    assert entries[2] == pytest.approx(256 * 125 / 250)
    wide = [-4.0, 130.0] + TAPS[2:]
    assert checks.widest_code(wide, 250.0) == pytest.approx(256 * 130 / 250)
    assert checks.fine_lsb(early, 250.0) == pytest.approx(256 * 404 / 7 / 250)


def test_widest_code_inside_the_step():
    uneven = [50.0, 180.0, 200.0, 260.0, 300.0, 350.0, 400.0, 450.0]
    assert checks.widest_code(uneven, 250.0) == pytest.approx(256 * 130 / 250)
    late = [20.0, 40.0, 60.0, 190.0, 300.0, 350.0, 400.0, 450.0]
    assert checks.widest_code(late, 250.0) == pytest.approx(256 * 130 / 250)
    assert checks.widest_code(TAPS, 225.0) == pytest.approx(256 * 50 / 225)


def test_lut_misfit_finds_the_worst_code_in_both_orders():
    ideal = checks.expected_lut(TAPS, 250.0)
    readback = [ideal.get(code, 1023) for code in range(9)]
    one = list(readback)
    one[1] += 5
    one[3] -= 8
    assert checks.lut_misfit(one, TAPS, 250.0) == (pytest.approx(8), 3)
    two = list(readback)
    two[1] += 8
    two[3] -= 5
    assert checks.lut_misfit(two, TAPS, 250.0) == (pytest.approx(8), 1)


@pytest.mark.parametrize("taps", [TAPS[:7], [-20.0, 0.0] + TAPS[2:], TAPS[::-1],
                                  TAPS[:3] + [TAPS[2]] + TAPS[4:]])
def test_tap_times_refuse_garbled_input(taps):
    with pytest.raises(CheckError):
        checks.expected_lut(taps, 250.0)


def test_lut_misfit_refuses_a_short_readback():
    with pytest.raises(CheckError):
        checks.lut_misfit([0] * 8, TAPS, 250.0)


# ----------------------------------------------------------------------------
# Registers and monitor
# ----------------------------------------------------------------------------

def test_signed16():
    assert checks.signed16(0xFFFF) == -1
    assert checks.signed16(0x7FFF) == 32767
    assert checks.signed16(0xFF00) == -256
    with pytest.raises(CheckError):
        checks.signed16(1 << 16)


def test_monitor_misfit_in_both_orders():
    errors = [-20.0, 5.0, 130.0, 60.0]
    assert checks.monitor_misfit(-26, 131, errors) == pytest.approx(6)
    assert checks.monitor_misfit(-21, 136, errors) == pytest.approx(6)
    with pytest.raises(CheckError):
        checks.monitor_misfit(10, -10, errors)
    with pytest.raises(CheckError):
        checks.monitor_misfit(0, 1, [])


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

def test_verdict_shows_the_first_failed_check(tmp_path):
    verdict = checks.Verdict("droop", "condition")
    verdict.check("lock_cycles", 120, True, "at most 300")
    verdict.check("fine_moved", 3, False, "at most 1")
    verdict.check("band_moved", 2, False, "at most 0")
    record = verdict.record()
    assert not record["passed"]
    assert (record["figure"], record["value"]) == ("fine_moved", 3)
    verdict.write(tmp_path / "v.jsonl")
    assert checks.read_verdicts(tmp_path / "v.jsonl")["droop"]["passed"] is False


def test_verdict_without_checks_fails():
    assert not checks.Verdict("x", "c").passed


def test_read_verdicts_refuses_missing_garbled_and_doubled(tmp_path):
    with pytest.raises(CheckError):
        checks.read_verdicts(tmp_path / "none.jsonl")
    garbled = tmp_path / "garbled.jsonl"
    garbled.write_text('{"name": "a", "passed": true}\n{"name": "b"\n')
    with pytest.raises(CheckError):
        checks.read_verdicts(garbled)
    doubled = tmp_path / "doubled.jsonl"
    line = json.dumps({"name": "a", "passed": True})
    doubled.write_text(line + "\n" + line + "\n")
    with pytest.raises(CheckError):
        checks.read_verdicts(doubled)
    text = tmp_path / "text.jsonl"
    text.write_text(json.dumps({"name": "a", "passed": "yes"}) + "\n")
    with pytest.raises(CheckError):
        checks.read_verdicts(text)


def test_tally_counts_a_missing_verdict_as_a_failure_not_a_run():
    found = {"a": {"name": "a", "passed": True, "checks": [["f", 1, True, "at most 2"]]},
             "b": {"name": "b", "passed": False, "checks": [["f", 1, True, ""],
                                                             ["g", 3, False, "at most 2"]]}}
    failures, run_count, lines = logic.tally(["a", "b", "c"], found)
    assert (failures, run_count) == (2, 2)
    assert lines[0] == "# a: pass, f 1 (at most 2)"
    assert lines[1] == "# b: FAIL, f 1, g 3 (at most 2) FAILED"
    assert "no verdict" in lines[2]


# ----------------------------------------------------------------------------
# Disturbances
# ----------------------------------------------------------------------------

def test_step_moves_the_supply_by_its_share():
    supply = checks.step(1.2, -0.05, 100e-9)
    assert supply(np.array([99e-9, 100.5e-9, 300e-9])) == pytest.approx([1.2, 1.17, 1.14])
    assert checks.step(1.2, 0.10, 0.0)(np.array([5e-9])) == pytest.approx([1.32])


def test_ramp_shape_and_length():
    shape, cycles = checks.ramp(0.05, 0.01 / 1e-6, 1e-6)
    times = np.array([0.5e-6, 3.5e-6, 6e-6, 11e-6, 16e-6, 22e-6])
    assert shape(times) == pytest.approx([0.0, 0.025, 0.05, 0.0, -0.05, 0.0])
    assert cycles == 2000


def test_depth_for_error_on_a_linear_gain():
    def gain(vdd):
        return 1 - 1.9 * (1 - vdd / 1.2)
    assert checks.depth_for_error(gain, 1.2, 0.038) == pytest.approx(0.02, rel=1e-6)
    assert checks.depth_for_error(lambda v: 2 * gain(v), 1.2, 0.019) == pytest.approx(0.01, rel=1e-6)
    with pytest.raises(CheckError):
        checks.depth_for_error(gain, 1.2, 0.9)
    with pytest.raises(CheckError):
        checks.depth_for_error(gain, 1.2, -0.01)
