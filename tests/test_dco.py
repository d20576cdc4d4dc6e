# ----------------------------------------------------------------------------
# test_dco.py   known answers for the DCO tuning measurements
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import dco  # noqa: E402
from benches.lib import tuning  # noqa: E402
from benches.lib.tuning import TuningError  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ----------------------------------------------------------------------------
# Synthetic tables and rings
# ----------------------------------------------------------------------------

def table_from(ends, codes=(0, 16, 32, 48, 63)):
    """Table with each band linear in fine code between its (slow, fast) ends."""
    table = {}
    for band, (slow, fast) in enumerate(ends):
        for fine in codes:
            table[(band, fine)] = slow + (fast - slow) * fine / 63
    return table


def even_ends(overlap=0.2, span=10e6, first=300e6):
    """Eight bands of equal span whose neighbours overlap by OVERLAP of a span."""
    return [(first + band * span * (1 - overlap),
             first + band * span * (1 - overlap) + span) for band in range(8)]


def ring(period, gaps, cycles=12, step=2e-12, edge=20e-12):
    """Ring nodes n0, n1, n2 with the six edges spaced by GAPS (shares of T).

    Edge order e0 n0 rise, e1 n1 fall, e2 n2 rise, e3 n0 fall, e4 n1 rise,
    e5 n2 fall, each a linear ramp of EDGE starting at its time.
    """
    marks = np.concatenate([[0.0], np.cumsum(gaps)[:-1]]) * period
    time = np.arange(0.0, cycles * period, step)
    nodes = []
    for node, (rise, fall) in enumerate([(0, 3), (4, 1), (2, 5)]):
        phase = np.mod(time - marks[rise], period)
        width = np.mod(marks[fall] - marks[rise], period)
        up = np.clip(phase / edge, 0, 1)
        down = np.clip((width + edge - phase) / edge, 0, 1)
        nodes.append(1.2 * np.minimum(up, down))
    return time, nodes


# ----------------------------------------------------------------------------
# Frequency of one code
# ----------------------------------------------------------------------------

def test_steady_frequency_of_even_edges():
    edges = 1e-9 + np.arange(13) * 2e-9
    assert tuning.steady_frequency(edges) == pytest.approx(0.5e9, rel=1e-9)


def test_steady_frequency_uses_the_last_cycles():
    start = np.arange(4) * 4e-9
    edges = np.concatenate([start, start[-1] + np.arange(1, 10) * 2e-9])
    assert tuning.steady_frequency(edges) == pytest.approx(0.5e9, rel=1e-9)


def test_steady_frequency_fails_with_too_few_edges():
    with pytest.raises(tuning.ShortRun):
        tuning.steady_frequency(np.arange(9) * 2e-9)


def test_steady_frequency_fails_while_drifting():
    edges = np.cumsum(2e-9 * (1 + 0.01 * np.arange(14)))
    with pytest.raises(TuningError, match="not settled"):
        tuning.steady_frequency(edges)


# ----------------------------------------------------------------------------
# Edge spacing
# ----------------------------------------------------------------------------

def test_step_error_of_a_balanced_ring_is_zero():
    time, nodes = ring(2e-9, [1 / 6] * 6)
    assert tuning.step_error(time, *nodes, 0.6) == pytest.approx(0, abs=2e-3)


def test_step_error_reads_one_long_and_one_short_step():
    slow_fall = [0.19, 0.81 / 5, 0.81 / 5, 0.81 / 5, 0.81 / 5, 0.81 / 5]
    time, nodes = ring(2e-9, slow_fall)
    assert tuning.step_error(time, *nodes, 0.6) == pytest.approx(0.14, abs=3e-3)
    fast_fall = [0.13, 0.87 / 5, 0.87 / 5, 0.87 / 5, 0.87 / 5, 0.87 / 5]
    time, nodes = ring(2e-9, fast_fall)
    assert tuning.step_error(time, *nodes, 0.6) == pytest.approx(0.22, abs=3e-3)


def test_step_error_fails_on_swapped_nodes():
    time, (n0, n1, n2) = ring(2e-9, [1 / 6] * 6)
    with pytest.raises(TuningError, match="out of order"):
        tuning.step_error(time, n0, n2, n1, 0.6)


def test_read_code_of_a_garbled_file_fails():
    with pytest.raises(TuningError):
        tuning.read_code(CASES / "dco_garbled.dat", 1.2)


def test_read_code_of_a_missing_file_fails(tmp_path):
    with pytest.raises(TuningError):
        tuning.read_code(tmp_path / "absent.dat", 1.2)


def test_read_code_of_a_stopped_ring_fails():
    with pytest.raises(tuning.ShortRun):
        tuning.read_code(CASES / "dco_stopped.dat", 1.2)


# ----------------------------------------------------------------------------
# Table figures
# ----------------------------------------------------------------------------

def test_overlap_of_even_bands():
    assert tuning.overlap_pct(table_from(even_ends(0.2))) == pytest.approx(20, abs=1e-9)


@pytest.mark.parametrize("pair", [0, 6])
def test_overlap_picks_the_worst_pair(pair):
    ends = even_ends(0.3)
    slow, fast = ends[pair + 1]
    ends[pair + 1] = (slow + 2e6, fast + 2e6)
    assert tuning.overlap_pct(table_from(ends)) == pytest.approx(10, abs=1e-9)


def test_overlap_uses_the_narrower_span():
    # band 4 spans 6 MHz and overlaps each neighbour of 10 MHz by 1 MHz
    ends = even_ends(0.3)
    ends[4] = (330e6, 336e6)
    assert tuning.overlap_pct(table_from(ends)) == pytest.approx(100 / 6, abs=1e-9)


def test_overlap_is_negative_for_bands_out_of_order():
    ends = even_ends(0.2)
    ends[3], ends[4] = ends[4], ends[3]
    # band 2 ends at 326 MHz and band 4, now third, starts at 332 MHz
    assert tuning.overlap_pct(table_from(ends)) == pytest.approx(-60, abs=1e-9)


def test_overlap_fails_without_band_ends():
    with pytest.raises(TuningError, match="lacks fine code"):
        tuning.overlap_pct(table_from(even_ends(), codes=(0, 16, 32, 48)))


def test_overlap_fails_when_fine_code_slows_the_ring():
    ends = even_ends()
    ends[2] = ends[2][::-1]
    with pytest.raises(TuningError, match="does not raise"):
        tuning.overlap_pct(table_from(ends))


def test_band_span_and_fine_step():
    ends = even_ends(span=12.6e6)
    ends[5] = (ends[5][0], ends[5][0] + 6.3e6)
    table = table_from(ends)
    assert tuning.fine_step_hz(table, 2) == pytest.approx(0.2e6)
    slow = ends[5][0]
    assert tuning.band_span_min_pct(table) == pytest.approx(6.3e6 / slow * 100)
    middle = ends[3][0] + 12.6e6 * 32 / 63
    assert tuning.fine_lsb_pct(table) == pytest.approx(0.2e6 / middle * 100)


def test_table_with_a_bad_frequency_fails():
    table = table_from(even_ends())
    table[(3, 32)] = float("nan")
    with pytest.raises(TuningError, match="not positive"):
        tuning.fine_lsb_pct(table)


# ----------------------------------------------------------------------------
# Code lookup
# ----------------------------------------------------------------------------

def test_codes_for_prefers_the_band_with_fine_near_middle():
    table = table_from(even_ends(0.5, span=63e6, first=300e6))
    # 340 MHz is fine 40 of band 0 and fine 8.5 of band 1
    assert tuning.codes_for(table, 340e6) == (0, 40)
    # 360 MHz is fine 60 of band 0 and fine 28.5 of band 1
    assert tuning.codes_for(table, 360e6) == (1, 28)


def test_codes_for_outside_the_range_takes_the_nearest_end():
    table = table_from(even_ends())
    assert tuning.codes_for(table, 100e6) == (0, 0)
    assert tuning.codes_for(table, 5e9) == (7, 63)


def test_codes_for_an_empty_table_fails():
    with pytest.raises(TuningError):
        tuning.codes_for({}, 500e6)


# ----------------------------------------------------------------------------
# Supply sensitivity
# ----------------------------------------------------------------------------

def test_supply_sensitivity_of_a_slower_ring():
    assert dco.supply_sensitivity(500e6, 400e6, 0.10) == pytest.approx(2.5)


def test_supply_sensitivity_sign_follows_the_period():
    assert dco.supply_sensitivity(400e6, 500e6, 0.10) == pytest.approx(-2.0)


def test_supply_sensitivity_rejects_no_drop():
    with pytest.raises(ValueError):
        dco.supply_sensitivity(500e6, 400e6, 0.0)


# ----------------------------------------------------------------------------
# Ring loads
# ----------------------------------------------------------------------------

def devices(text, names):
    """Model, w and l of the named devices in TEXT, by instance name."""
    found = {}
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0].lower() in names:
            sizes = dict(field.lower().split("=") for field in fields[6:] if "=" in field)
            found[fields[0].lower()] = (fields[5], sizes.get("w"), sizes.get("l"))
    return found


def subcircuit(path, name):
    text = path.read_text()
    start = text.index(f".subckt {name} ")
    return text[start:text.index(".ends", start)]


def test_ring_loads_copy_the_counter_input_stage():
    counter = devices(subcircuit(ROOT / "circuits" / "edge_counter.spice", "edge_counter"),
                      {"xpk1", "xnk1", "xpk2", "xnk2"})
    copies = devices(subcircuit(ROOT / "circuits" / "tdc_coarse.spice", "tdc_coarse"),
                     {"xpc1", "xnc1", "xpc2", "xnc2"})
    placed = devices(tuning.ring_loads(), set(counter) | set(copies))
    assert len(counter) == 4 and len(copies) == 4
    assert placed == {**counter, **copies}


def test_ring_loads_reach_every_node_equally():
    lines = [line.split("$")[0].split() for line in tuning.ring_loads().splitlines()
             if line.startswith("x")]
    on_node = {}
    for node in ("n0", "n1", "n2"):
        splits = [fields[-1] for fields in lines
                  if fields[-1].endswith("split") and fields[1] == node]
        gates = [fields[5] for fields in lines
                 if not fields[-1].endswith("split") and fields[2] == node]
        on_node[node] = sorted(splits + gates)
    expected = ["residue_gen_split", "sg13_lv_nmos", "sg13_lv_pmos", "tdc_coarse_split"]
    assert on_node == {"n0": expected, "n1": expected, "n2": expected}


def test_ring_load_cells_are_listed_for_the_dco_bench():
    config = (ROOT / "signoff" / "rumflo.toml").read_text()
    for bench in ("dco", "dco_driver"):
        start = config.index(f'name    = "{bench}"\n')
        cells = config[start:config.index("\n\n", start)]
        for cell in tuning.LOAD_CELLS:
            assert f'"{cell}"' in cells, (bench, cell)


# ----------------------------------------------------------------------------
# Decks side by side
# ----------------------------------------------------------------------------

def test_deal_spreads_codes_in_turn():
    codes = [(band, 32) for band in range(8)]
    groups = tuning.deal(codes, 3)
    assert groups == [codes[0::3], codes[1::3], codes[2::3]]
    assert tuning.deal(codes[:2], 4) == [[codes[0]], [codes[1]]]
    assert tuning.deal(codes + codes[:1], 1) == [codes]
    with pytest.raises(TuningError):
        tuning.deal(codes, 0)


def fake_measure(calls, fail=None):
    def measure(corner, codes, folder, vdd=None, name="tuning"):
        calls.append((name, list(codes)))
        if name == fail:
            raise TuningError(f"{name} failed")
        return {code: 1e9 + 1e6 * code[0] + 1e3 * code[1] for code in codes}
    return measure


def test_decks_beside_give_the_one_deck_table(monkeypatch):
    calls = []
    monkeypatch.setattr(tuning, "measure", fake_measure(calls))
    codes = [(band, 32) for band in (7, 0, 3, 5, 1)]
    table = tuning.measure_beside(None, codes, "folder", 2, name="loop_bands")
    assert table == {code: 1e9 + 1e6 * code[0] + 32e3 for code in codes}
    assert sorted(calls) == [("loop_bands_part0", codes[0::2]),
                             ("loop_bands_part1", codes[1::2])]
    calls.clear()
    assert tuning.measure_beside(None, codes, "folder", 1, name="loop_near") == table
    assert calls == [("loop_near", codes)]


def test_a_failed_deck_fails_the_table(monkeypatch):
    monkeypatch.setattr(tuning, "measure", fake_measure([], fail="loop_near_part1"))
    with pytest.raises(TuningError):
        tuning.measure_beside(None, [(4, fine) for fine in (10, 20, 30)], "folder", 2,
                              name="loop_near")
