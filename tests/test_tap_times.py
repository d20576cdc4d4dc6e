# ----------------------------------------------------------------------------
# test_tap_times.py   fine line tap times, span and LUT helpers
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.lib import tap_times                             # noqa: E402
from benches.lib.tap_times import FineLineError               # noqa: E402

CASES = ROOT / "tests" / "cases"
PS    = 1e-12

# uneven spacing, so a swapped or shifted tap shows
LEVELS = np.array([12, 95, 190, 301, 400, 488, 590, 700]) * PS


def sweep(levels, residues):
    """Codes an ideal line with LEVELS gives at RESIDUES."""
    residues = np.asarray(residues, dtype=float)
    codes = (residues[:, None] > np.asarray(levels)[None, :]).astype(int)
    return residues, codes


# ----------------------------------------------------------------------------
# Thresholds from runs
# ----------------------------------------------------------------------------

def test_thresholds_of_a_fine_sweep():
    residues, codes = sweep(LEVELS, np.arange(-50, 800, 1.0) * PS)
    found = tap_times.thresholds_from_runs(residues, codes)
    assert np.allclose(found, LEVELS, atol=0.6 * PS)


def test_run_order_does_not_matter():
    residues, codes = sweep(LEVELS, np.arange(-50, 800, 1.0) * PS)
    forward = tap_times.thresholds_from_runs(residues, codes)
    backward = tap_times.thresholds_from_runs(residues[::-1], codes[::-1])
    assert np.array_equal(forward, backward)


def test_threshold_is_midpoint_of_last_zero_and_first_one():
    residues, codes = sweep(LEVELS, [0, 10 * PS, 14 * PS, 900 * PS] +
                            list(np.arange(20, 800, 3) * PS))
    found = tap_times.thresholds_from_runs(residues, codes)
    assert found[0] == pytest.approx(12 * PS, abs=1e-15)


def test_code_that_is_not_a_thermometer_fails():
    residues, codes = sweep(LEVELS, np.arange(-50, 800, 5.0) * PS)
    codes[40] = [1, 0, 1, 0, 0, 0, 0, 0]
    with pytest.raises(FineLineError, match="thermometer"):
        tap_times.thresholds_from_runs(residues, codes)


def test_reversed_thermometer_fails():
    residues, codes = sweep(LEVELS, np.arange(-50, 800, 5.0) * PS)
    with pytest.raises(FineLineError, match="thermometer"):
        tap_times.thresholds_from_runs(residues, codes[:, ::-1])


def test_tap_that_never_flips_fails():
    residues, codes = sweep(LEVELS, np.arange(-50, 650, 5.0) * PS)
    with pytest.raises(FineLineError, match="tap 7 never flips"):
        tap_times.thresholds_from_runs(residues, codes)


def test_late_zero_beyond_noise_fails():
    residues, codes = sweep(LEVELS, np.arange(-50, 800, 5.0) * PS)
    residues = np.append(residues, 250 * PS)
    codes = np.vstack([codes, [1, 1, 0, 0, 0, 0, 0, 0]])
    with pytest.raises(FineLineError, match="tap 2 reads one"):
        tap_times.thresholds_from_runs(residues, codes)


def test_reversal_within_noise_is_averaged():
    residues, codes = sweep(LEVELS, np.arange(-50, 800, 5.0) * PS)
    residues = np.append(residues, [12.3 * PS, 13.0 * PS])
    codes = np.vstack([codes, [1, 0, 0, 0, 0, 0, 0, 0], [0] * 8])
    found = tap_times.thresholds_from_runs(residues, codes)
    assert found[0] == pytest.approx(12.65 * PS, abs=1e-15)
    assert found[1] == pytest.approx(97.5 * PS, abs=1e-15)


def test_residue_that_is_not_a_number_fails():
    residues, codes = sweep(LEVELS, np.arange(-50, 800, 5.0) * PS)
    residues[7] = np.nan
    with pytest.raises(FineLineError, match="not a number"):
        tap_times.thresholds_from_runs(residues, codes)


def test_levels_that_are_not_levels_fail():
    residues, codes = sweep(LEVELS, np.arange(-50, 800, 5.0) * PS)
    codes[3, 0] = 2
    with pytest.raises(FineLineError, match="neither"):
        tap_times.thresholds_from_runs(residues, codes)


# ----------------------------------------------------------------------------
# Run record
# ----------------------------------------------------------------------------

def test_record_of_a_run_gives_its_thresholds():
    residues, codes = tap_times.parse_runs((CASES / "tap_times_runs.log").read_text())
    assert len(residues) == 9
    assert residues[2] == pytest.approx(200.92 * PS)
    found = tap_times.thresholds_from_runs(residues, codes)
    expected = np.array([80, 160.5, 240.5, 320, 400, 480, 560, 640]) * PS - 0.08 * PS
    assert np.allclose(found, expected, atol=0.1 * PS)


def test_record_with_a_garbled_line_fails():
    text = (CASES / "tap_times_runs.log").read_text()
    with pytest.raises(FineLineError, match="garbled"):
        tap_times.parse_runs(text.replace("1.1992e-10 1", "1.1992e-10 high"))


def test_record_with_a_short_line_fails():
    text = (CASES / "tap_times_runs.log").read_text()
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("fl_run"))
    lines[index] = " ".join(lines[index].split()[:-1])
    with pytest.raises(FineLineError, match="garbled"):
        tap_times.parse_runs("\n".join(lines))


def test_unfinished_record_fails():
    text = (CASES / "tap_times_runs.log").read_text()
    with pytest.raises(FineLineError, match="did not finish"):
        tap_times.parse_runs(text.replace("fl_done", ""))


def test_empty_record_fails():
    with pytest.raises(FineLineError):
        tap_times.parse_runs("fl_done\n")


# ----------------------------------------------------------------------------
# Hold check
# ----------------------------------------------------------------------------

TWO  = "1 1 0 0 0 0 0 0"
SIX  = "1 1 1 1 1 1 0 0"
FIVE = "1 1 1 1 1 0 0 0"


def hold_record(*reads):
    return "fl_hold " + " ".join(reads)


HOLD = hold_record(TWO, TWO, SIX, SIX, TWO)


def test_hold_record_of_a_run_passes():
    tap_times.check_hold((CASES / "tap_times_runs.log").read_text())


def test_hold_check_writes_both_ways():
    codes = tap_times.HOLD_CODES
    assert any(later > earlier for earlier, later in zip(codes, codes[1:]))
    assert any(later < earlier for earlier, later in zip(codes, codes[1:]))


def test_code_lost_before_next_measurement_fails():
    with pytest.raises(FineLineError, match="code 2 was not held"):
        tap_times.check_hold(hold_record(TWO, "1 0 0 0 0 0 0 0", SIX, SIX, TWO))
    with pytest.raises(FineLineError, match="code 6 was not held"):
        tap_times.check_hold(hold_record(TWO, TWO, SIX, FIVE, TWO))


def test_low_code_not_rewritten_high_fails():
    with pytest.raises(FineLineError, match="measurement 2 after code 2 read 11000000"):
        tap_times.check_hold(hold_record(TWO, TWO, TWO, TWO, TWO))


def test_high_code_not_rewritten_low_fails():
    with pytest.raises(FineLineError, match="measurement 3 after code 6 read 11111100"):
        tap_times.check_hold(hold_record(TWO, TWO, SIX, SIX, SIX))


def test_first_measurement_with_wrong_code_fails():
    with pytest.raises(FineLineError, match="measurement 1 read 11111000"):
        tap_times.check_hold(hold_record(FIVE, FIVE, SIX, SIX, TWO))


def test_missing_or_short_hold_record_fails():
    with pytest.raises(FineLineError, match="no complete record"):
        tap_times.check_hold("fl_done\n")
    with pytest.raises(FineLineError, match="no complete record"):
        tap_times.check_hold(HOLD[:-2])
    with pytest.raises(FineLineError, match="no complete record"):
        tap_times.check_hold(HOLD + "\n" + HOLD)


def test_garbled_hold_record_fails():
    with pytest.raises(FineLineError, match="garbled"):
        tap_times.check_hold(HOLD[:-1] + "x")
    with pytest.raises(FineLineError, match="garbled"):
        tap_times.check_hold(HOLD[:-1] + "0.6")


def test_hold_deck_moves_stop_for_every_code():
    lines = "\n".join(tap_times._hold_lines())
    assert lines.count("$&vhigh $&fall") == len(tap_times.HOLD_CODES)
    assert "let r1 = (hi[5] + lo[6]) / 2" in lines
    assert "let r2 = (hi[1] + lo[2]) / 2" in lines
    assert lines.count("fl_hold") == 1


# ----------------------------------------------------------------------------
# Span and LUT
# ----------------------------------------------------------------------------

def test_span_in_picoseconds():
    assert tap_times.span_ps(LEVELS) == pytest.approx(688.0)


def test_span_of_unordered_levels_fails():
    with pytest.raises(FineLineError):
        tap_times.span_ps(LEVELS[::-1])
    with pytest.raises(FineLineError):
        tap_times.span_ps(LEVELS[:7])


def test_ideal_lut_of_even_taps():
    levels = np.arange(20, 800, 100) * PS
    lut = tap_times.ideal_lut(levels, 400 * PS)
    # midpoints 10, 70, 170 ... 670 and 770 ps of a 400 ps step, times 256
    assert lut == [6, 45, 109, 173, 237, 301, 365, 429, 493]


def test_ideal_lut_follows_uneven_taps_and_bits():
    lut = tap_times.ideal_lut(LEVELS, 278 * PS, bits=6)
    middles = np.array([6, 53.5, 142.5, 245.5, 350.5, 444, 539, 645, 700 + 688 / 14])
    assert lut == [int(round(m / 278 * 64)) for m in middles]
    assert lut[0] < lut[1] < lut[-1]


def test_ideal_lut_rejects_bad_input():
    with pytest.raises(FineLineError):
        tap_times.ideal_lut(LEVELS, 0.0)
    with pytest.raises(FineLineError):
        tap_times.ideal_lut(LEVELS, -278 * PS)
    with pytest.raises(FineLineError):
        tap_times.ideal_lut(LEVELS[::-1], 278 * PS)


# ----------------------------------------------------------------------------
# INL after trim
# ----------------------------------------------------------------------------

EVEN = np.arange(50, 800, 100) * PS          # taps 100 ps apart from 50 ps
STEP = 400 * PS
# bin centres within the 400 ps step: 25, 100, 200, 300 and 375 ps
CENTRES = np.array([25, 100, 200, 300, 375, 400, 400, 400, 400]) * PS


def centred_lut(shift_lsb=None):
    lut = CENTRES / STEP * 256
    for code, shift in (shift_lsb or {}).items():
        lut[code] += shift * 100 * PS / STEP * 256
    return [int(round(entry)) for entry in lut]


def test_lut_at_bin_centres_has_no_inl():
    worst, errors = tap_times.inl(EVEN, centred_lut(), STEP)
    assert sorted(errors) == [0, 1, 2, 3, 4]
    assert worst < 0.01


def test_shifted_entry_reads_its_shift_with_sign():
    worst, errors = tap_times.inl(EVEN, centred_lut({2: 0.5}), STEP)
    assert worst == pytest.approx(0.5, abs=0.01)
    assert errors[2] == pytest.approx(0.5, abs=0.01)
    worst, errors = tap_times.inl(EVEN, centred_lut({2: -0.5}), STEP)
    assert errors[2] == pytest.approx(-0.5, abs=0.01)


def test_halved_lut_is_far_off():
    lut = [entry // 2 for entry in centred_lut()]
    worst, errors = tap_times.inl(EVEN, lut, STEP)
    assert worst == pytest.approx(1.875, abs=0.02)     # code 4, 375 ps read as 187.5


def test_worst_is_the_largest_magnitude_in_either_order():
    worst, _ = tap_times.inl(EVEN, centred_lut({1: -0.3, 3: 0.6}), STEP)
    assert worst == pytest.approx(0.6, abs=0.01)
    worst, _ = tap_times.inl(EVEN, centred_lut({1: -0.6, 3: 0.3}), STEP)
    assert worst == pytest.approx(0.6, abs=0.01)


def test_uneven_taps_use_their_own_bins():
    # LEVELS bins in a 278 ps step: 0-12, 12-95, 95-190, 190-278
    centres = np.array([6, 53.5, 142.5, 234]) * PS
    lut = [int(round(c / (278 * PS) * 256)) for c in centres] + [256] * 5
    worst, errors = tap_times.inl(LEVELS, lut, 278 * PS)
    assert sorted(errors) == [0, 1, 2, 3]
    assert worst < 0.02
    worst, _ = tap_times.inl(LEVELS, lut, 278 * PS / 2)
    assert worst > 0.3


def test_inl_rejects_bad_input():
    with pytest.raises(FineLineError):
        tap_times.inl(EVEN, centred_lut()[:8], STEP)
    with pytest.raises(FineLineError):
        tap_times.inl(EVEN, centred_lut()[:8] + [np.nan], STEP)
    with pytest.raises(FineLineError):
        tap_times.inl(EVEN[::-1], centred_lut(), STEP)
    with pytest.raises(FineLineError):
        tap_times.inl(EVEN, centred_lut(), 0.0)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

class Corner:
    vdd = 1.2

    def preamble(self):
        return "* corner"


def test_deck_bisects_only_its_taps():
    whole = tap_times._deck(Corner(), "")
    upper = tap_times._deck(Corner(), "", taps=range(4, 8), hold=False)
    assert "let k = 0\nwhile k lt 8" in whole
    assert "let k = 4\nwhile k lt 8" in upper
    assert "fl_hold" in whole and "fl_hold" not in upper


def test_thresholds_refuse_three_decks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    corner = Corner()
    corner.netlist = netlist
    with pytest.raises(tap_times.FineLineError):
        tap_times.thresholds(corner, tmp_path, decks=3)


def fake_runs(monkeypatch, tmp_path, hold):
    """Every deck returns the case record, with HOLD as its hold record."""
    text = (CASES / "tap_times_runs.log").read_text()
    text = "\n".join(hold if line.startswith("fl_hold") else line
                     for line in text.splitlines())
    monkeypatch.setattr(tap_times, "run", lambda deck, name, folder: text)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    corner = Corner()
    corner.netlist = netlist
    return corner


@pytest.mark.parametrize("decks", [1, 2])
def test_thresholds_pass_a_held_and_rewritten_code(monkeypatch, tmp_path, decks):
    corner = fake_runs(monkeypatch, tmp_path, HOLD)
    levels = tap_times.thresholds(corner, tmp_path, decks=decks)
    assert levels[2] == pytest.approx(240.42 * PS, abs=0.1 * PS)


@pytest.mark.parametrize("decks", [1, 2])
@pytest.mark.parametrize("reads", [(TWO, TWO, TWO, TWO, TWO), (TWO, TWO, SIX, SIX, SIX)])
def test_thresholds_fail_a_code_not_rewritten(monkeypatch, tmp_path, decks, reads):
    corner = fake_runs(monkeypatch, tmp_path, hold_record(*reads))
    with pytest.raises(FineLineError, match="hold check"):
        tap_times.thresholds(corner, tmp_path, decks=decks)


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

OP_RECORD = """* Intermediate Transient Solution
* Circuit: * fine_line tap thresholds
* Recorded at simulation time: 0
.ic v(vdd) = 1.2
.ic v(start_mid) = 1.2
.ic v(xline.tap2) = 1.86694e-07
"""


def test_nodesets_from_an_operating_point_record():
    lines = tap_times.nodesets_from(OP_RECORD).splitlines()
    assert lines == [".nodeset v(vdd)=1.2", ".nodeset v(start_mid)=1.2",
                     ".nodeset v(xline.tap2)=1.86694e-07"]


@pytest.mark.parametrize("record", [
    "* comments alone\n",
    OP_RECORD + ".ic v(stop) = high\n",
    OP_RECORD + ".ic i(vdd) = 1e-3\n",
    OP_RECORD + ".nodeset v(stop) = 0\n",
])
def test_an_empty_or_garbled_operating_point_fails(record):
    with pytest.raises(FineLineError):
        tap_times.nodesets_from(record)


def test_deck_starts_its_operating_point_from_the_nodesets():
    nodesets = tap_times.nodesets_from(OP_RECORD)
    deck = tap_times._deck(Corner(), "", nodesets=nodesets)
    assert nodesets in deck[:deck.index(".control")]
    assert ".nodeset" not in tap_times._deck(Corner(), "")


def op_runs(monkeypatch, tmp_path, write=True):
    """Every deck returns the case record, and the operating point run writes
    OP_RECORD when WRITE; returns the corner and the decks run."""
    text = (CASES / "tap_times_runs.log").read_text()
    text = "\n".join(HOLD if line.startswith("fl_hold") else line
                     for line in text.splitlines())
    decks = {}

    def run(deck, name, folder):
        decks[name] = deck
        if name.endswith("_op"):
            if write:
                (Path(folder) / f"{name}.ic").write_text(OP_RECORD)
            return "fl_op_done\n"
        return text

    monkeypatch.setattr(tap_times, "run", run)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    corner = Corner()
    corner.netlist = netlist
    return corner, decks


@pytest.mark.parametrize("decks", [1, 2])
def test_thresholds_start_every_deck_at_the_operating_point(monkeypatch, tmp_path, decks):
    corner, run = op_runs(monkeypatch, tmp_path)
    levels = tap_times.thresholds(corner, tmp_path, name="taps", decks=decks, start_at_op=True)
    assert levels[2] == pytest.approx(240.42 * PS, abs=0.1 * PS)
    assert "wrnodev taps_op.ic" in run["taps_op"]
    searches = [deck for name, deck in run.items() if name != "taps_op"]
    assert len(searches) == decks
    assert all(".nodeset v(xline.tap2)=1.86694e-07" in deck for deck in searches)


def test_thresholds_fail_without_an_operating_point(monkeypatch, tmp_path):
    corner, _ = op_runs(monkeypatch, tmp_path, write=False)
    with pytest.raises(FineLineError, match="operating point"):
        tap_times.thresholds(corner, tmp_path, name="taps", decks=2, start_at_op=True)
