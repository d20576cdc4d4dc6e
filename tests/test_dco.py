# ----------------------------------------------------------------------------
# test_dco.py   known answers for the DCO tuning measurements
# ----------------------------------------------------------------------------

import re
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


def test_steady_frequency_without_settling_reads_from_the_first_edge():
    edges = 1e-9 + np.arange(9) * 2.5e-9
    assert tuning.steady_frequency(edges, settle=0) == pytest.approx(0.4e9, rel=1e-9)
    with pytest.raises(tuning.ShortRun):
        tuning.steady_frequency(edges, settle=1)
    with pytest.raises(tuning.ShortRun):
        tuning.steady_frequency(edges[1:], settle=0)
    late = np.concatenate([[0.0], edges])
    with pytest.raises(TuningError, match="not settled"):
        tuning.steady_frequency(late[:-1], settle=0)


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


class At:
    """A corner of NAME at supply VDD and temperature TEMP."""

    def __init__(self, name, vdd, temp):
        self.name, self.vdd, self.temp = name, vdd, temp


def test_run_length_at_the_locked_corners_is_their_own_speed():
    for name, (vdd, temp) in tuning.SPEED_AT.items():
        assert tuning.corner_speed(At(name, vdd, temp)) == tuning.SPEED.get(name, 1.0)


def test_run_length_follows_a_crossing_s_supply_and_temperature():
    slow = tuning.corner_speed(At("ff", 1.14, 125))
    fast = tuning.corner_speed(At("ss", 1.26, -40))
    assert slow == pytest.approx(0.75 * (1.26 / 1.14) ** 1.7 * (1 + 0.0015 * 165) * 1.1)
    assert fast == pytest.approx(1.5 * (1.14 / 1.26) ** 1.7 * (1 - 0.0015 * 165) * 1.1)
    assert tuning.corner_speed(At("ff", 1.26, 125)) > tuning.corner_speed(At("ff", 1.26, -40))
    assert tuning.corner_speed(At("tt", 1.14, 25)) > tuning.corner_speed(At("tt", 1.26, 25))
    longer = tuning.estimate_period(At("ff", 1.14, 125), 1.14, 0, 0)
    assert longer == pytest.approx(tuning.estimate_period(At("ff", 1.26, -40), 1.26, 0, 0)
                                   * slow / 0.75)


def test_run_length_of_an_unknown_corner_is_typical():
    assert tuning.corner_speed(At("nokit", 0.9, 0)) == 1.0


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
# Tuning deck
# ----------------------------------------------------------------------------

class DeckCorner(At):
    netlist = CASES / "cells_dco_schematic.spice"

    def preamble(self):
        return "* corner"


def control_blocks(deck):
    """The lines that set and run each code, one list a code."""
    control = deck[deck.index(".control"):].splitlines()
    blocks, block = [], []
    for line in control:
        if line.startswith("alter "):
            block.append(line)
        elif line.startswith("tran ") and block:
            blocks.append(block + [line])
            block = []
    return blocks


def test_deck_sets_each_code_on_its_own_sources():
    deck = tuning._deck(DeckCorner("tt", 1.2, 25), [(5, 37), (2, 10)], "table", 1.2, 0)
    first, second = control_blocks(deck)
    assert first[:9] == ["alter vb0 dc=1.2", "alter vb1 dc=0.0", "alter vb2 dc=1.2",
                         "alter vf0 dc=1.2", "alter vf1 dc=0.0", "alter vf2 dc=1.2",
                         "alter vf3 dc=0.0", "alter vf4 dc=0.0", "alter vf5 dc=1.2"]
    assert second[:9] == ["alter vb0 dc=0.0", "alter vb1 dc=1.2", "alter vb2 dc=0.0",
                          "alter vf0 dc=0.0", "alter vf1 dc=1.2", "alter vf2 dc=0.0",
                          "alter vf3 dc=1.2", "alter vf4 dc=0.0", "alter vf5 dc=0.0"]
    assert "alterparam" not in deck and "\nreset" not in deck


def test_deck_stops_each_run_on_the_last_rise_read():
    corner = DeckCorner("tt", 1.2, 25)
    lean = tuning._deck(corner, [(4, 32)], "table", 1.14, 0, settle=0, stop_early=True)
    assert ".option autostop" in lean
    assert f".meas tran {tuning.STOP_MEASURE} when v(n0)=0.57 rise=9" in lean
    settled = tuning._deck(corner, [(4, 32)], "table", 1.2, 0, settle=1, stop_early=True)
    assert f".meas tran {tuning.STOP_MEASURE} when v(n0)=0.6 rise=10" in settled
    whole = tuning._deck(corner, [(4, 32)], "table", 1.2, 0)
    assert "autostop" not in whole and tuning.STOP_MEASURE not in whole


def test_early_stop_counts_the_settling_periods_and_the_window():
    assert tuning.stop_edges(0) == tuning.CYCLES + 1
    assert tuning.stop_edges(2) == tuning.CYCLES + 3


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


# ----------------------------------------------------------------------------
# Splitter skew
# ----------------------------------------------------------------------------

def trace(time, rises, falls, edge=40e-12, high=1.2):
    """A level that ramps up over EDGE centred at each of RISES and down at
    each of FALLS, so it crosses high / 2 exactly at those instants."""
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - fall) / edge + 0.5, 0, 1)
        value += up - down
    return high * value


def splitter(true_rise, true_fall, comp_fall, comp_rise, period=2e-9, cycles=12,
             step=1e-12):
    """A node and its true and complement outputs, with each output edge
    delayed by the given seconds from its node edge."""
    time = np.arange(0.0, cycles * period, step)
    rises = 0.3e-9 + np.arange(cycles - 1) * period
    falls = rises + period / 2
    node = trace(time, rises, falls, edge=150e-12)
    true = trace(time, rises + true_rise, falls + true_fall)
    comp = 1.2 - trace(time, rises + comp_fall, falls + comp_rise)
    return time, node, true, comp


def test_split_delays_of_known_copies():
    time, node, true, comp = splitter(60e-12, 50e-12, 70e-12, 85e-12)
    true_rise, comp_fall = tuning.split_delays(time, node, true, comp, 0.6, "rise")
    true_fall, comp_rise = tuning.split_delays(time, node, true, comp, 0.6, "fall")
    for delays, known in ((true_rise, 60e-12), (comp_fall, 70e-12),
                          (true_fall, 50e-12), (comp_rise, 85e-12)):
        assert len(delays) == tuning.CYCLES
        assert delays == pytest.approx(known, abs=0.2e-12)


def test_split_skew_is_the_late_complement_rise():
    # odd edges (complement rising) 25 ps after even edges (true rising)
    time, node, true, comp = splitter(60e-12, 50e-12, 70e-12, 85e-12)
    assert tuning.split_skew(time, node, true, comp, 0.6) == pytest.approx(25e-12, abs=0.3e-12)
    assert tuning.crossing_skew(time, node, true, comp, 0.6) == pytest.approx(35e-12, abs=0.3e-12)


def test_split_skew_of_an_early_complement_is_negative():
    time, node, true, comp = splitter(60e-12, 50e-12, 40e-12, 48e-12)
    assert tuning.split_skew(time, node, true, comp, 0.6) == pytest.approx(-12e-12, abs=0.3e-12)
    assert tuning.crossing_skew(time, node, true, comp, 0.6) == pytest.approx(-20e-12, abs=0.3e-12)


@pytest.mark.parametrize("fall_skew, rise_skew, worst", [(10e-12, -14e-12, -14e-12),
                                                         (14e-12, -10e-12, 14e-12)])
def test_crossing_skew_picks_the_worst_edge(fall_skew, rise_skew, worst):
    # rise_skew on a node rise, fall_skew on a node fall
    time, node, true, comp = splitter(60e-12, 50e-12, 60e-12 + rise_skew, 50e-12 + fall_skew)
    assert tuning.crossing_skew(time, node, true, comp, 0.6) == pytest.approx(worst, abs=0.3e-12)


def node_waves(skews):
    """Waves of all three nodes of both splitters, the tdc complement of
    node k rising SKEWS[k] after the true output's rising delay."""
    waves = {}
    for node in ("n0", "n1", "n2"):
        skew = skews[int(node[1])]
        time, level, true, comp = splitter(60e-12, 50e-12, 60e-12, 60e-12 + skew)
        waves["time"] = time
        waves[f"v({node})"] = level
        for splitter_name, outputs in tuning.SPLITS.items():
            true_net, comp_net = outputs[node]
            waves[f"v({true_net})"] = true
            waves[f"v({comp_net})"] = comp
    return waves


@pytest.mark.parametrize("skews, worst", [((3e-12, -5e-12, 9e-12), 9e-12),
                                          ((-9e-12, 5e-12, 3e-12), -9e-12)])
def test_split_skews_picks_the_worst_node(skews, worst):
    found = tuning.split_skews(node_waves(skews), 0.6)
    assert found["tdc"] == pytest.approx(worst, abs=0.3e-12)
    assert found["residue"] == pytest.approx(worst, abs=0.3e-12)


def test_split_delays_fail_when_an_output_stands_still():
    time, node, true, comp = splitter(60e-12, 50e-12, 70e-12, 85e-12)
    with pytest.raises(TuningError, match="output edges"):
        tuning.split_skew(time, node, true, np.full_like(time, 1.2), 0.6)


def test_split_delays_fail_on_a_short_record():
    time, node, true, comp = splitter(60e-12, 50e-12, 70e-12, 85e-12, cycles=4)
    with pytest.raises(tuning.ShortRun):
        tuning.split_skew(time, node, true, comp, 0.6)


def test_read_splits_of_a_garbled_file_fails():
    with pytest.raises(TuningError):
        tuning.read_splits(CASES / "dco_garbled.dat", 1.2)


def test_read_splits_without_splitter_columns_fails():
    # the stopped ring's file holds the ring nodes alone
    with pytest.raises(TuningError):
        tuning.read_splits(CASES / "dco_stopped.dat", 1.2)


def test_read_splits_of_a_missing_file_fails(tmp_path):
    with pytest.raises(TuningError):
        tuning.read_splits(tmp_path / "absent.dat", 1.2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_skews_over_codes_in_both_orders(order):
    table = {(3, 48): 0.4e9, (5, 32): 0.5e9, (6, 16): 0.6e9}
    skews = {(3, 48): {"tdc": 5e-12, "residue": -2e-12},
             (5, 32): {"tdc": -8e-12, "residue": 1e-12},
             (6, 16): {"tdc": 7e-12, "residue": 3e-12}}
    skews = dict(list(skews.items())[::order])
    worst = tuning.worst_skews(skews, table)
    assert worst["tdc"][0] == pytest.approx(-8e-12)
    # 7 ps of T/6 at 0.6 GHz outweighs 8 ps at 0.5 GHz
    assert worst["tdc"][1] == pytest.approx(7e-12 * 6 * 0.6e9)
    assert worst["residue"][0] == pytest.approx(3e-12)
    assert worst["residue"][1] == pytest.approx(3e-12 * 6 * 0.6e9)


def test_worst_skews_fail_without_a_frequency_or_a_skew():
    with pytest.raises(TuningError, match="no frequency"):
        tuning.worst_skews({(3, 48): {"tdc": 1e-12}}, {(5, 32): 0.5e9})
    with pytest.raises(TuningError, match="no residue skew"):
        tuning.worst_skews({(3, 48): {"tdc": 1e-12}, (5, 32): {"residue": 1e-12}},
                           {(3, 48): 0.4e9, (5, 32): 0.5e9})
    with pytest.raises(TuningError):
        tuning.worst_skews({}, {})
    with pytest.raises(TuningError):
        tuning.worst_skews({(3, 48): {"tdc": float("nan")}}, {(3, 48): 0.4e9})


def test_nearest_codes_pick_the_nearest_frequency():
    table = table_from(even_ends(0.5, span=63e6, first=380e6))
    # band 0 spans 380 to 443 MHz, so 0.4 GHz falls nearest its code 16
    assert tuning.nearest_codes(table, [0.4e9, 0.38e9, 5e9]) == [(0, 16), (0, 0), (7, 63)]
    with pytest.raises(TuningError):
        tuning.nearest_codes({}, [0.5e9])
    with pytest.raises(TuningError):
        tuning.nearest_codes({(0, 0): -1.0}, [0.5e9])


def test_ring_loads_copy_the_splitter_output_loads():
    arbiter = devices(subcircuit(ROOT / "circuits" / "tdc_coarse.spice", "tdc_coarse_arbiter"),
                      {"xna2", "xpa2"})
    balance = devices(subcircuit(ROOT / "circuits" / "tdc_coarse.spice", "tdc_coarse"),
                      {"xnd1", "xnd2", "xnd4", "xnd5"})
    text = tuning.ring_loads()
    for k in range(6):
        placed = devices(text, {f"xqn{k}", f"xqp{k}", f"xqb{k}"})
        assert placed[f"xqn{k}"] == arbiter["xna2"]
        assert placed[f"xqp{k}"] == arbiter["xpa2"]
        assert placed[f"xqb{k}"] == balance["xnd1"]
    assert set(balance.values()) == {balance["xnd1"]}
    lines = [line.split() for line in text.splitlines() if line.startswith("xra")]
    assert sorted(fields[1] for fields in lines) == [f"ra{k}" for k in range(6)]
    assert {fields[-1] for fields in lines} == {"residue_gen_delay_input"}
    assert ".subckt residue_gen_delay_input " in (ROOT / "circuits" / "residue_gen.spice").read_text()


@pytest.mark.parametrize("comp_fall, lead", [(50e-12, 10e-12), (75e-12, -15e-12)])
def test_fall_lead_of_a_known_complement(comp_fall, lead):
    time, node, true, comp = splitter(60e-12, 50e-12, comp_fall, 60e-12)
    waves = {"time": time}
    for name, outputs in tuning.SPLITS.items():
        for net in ("n0", "n1", "n2"):
            waves[f"v({net})"] = node
            waves[f"v({outputs[net][0]})"] = true
            waves[f"v({outputs[net][1]})"] = comp
    found = tuning.fall_leads(waves, 0.6)
    assert found == pytest.approx({"tdc": lead, "residue": lead}, abs=0.3e-12)


@pytest.mark.parametrize("late", ["n0", "n2"])
def test_fall_lead_picks_the_latest_node(late):
    waves = {}
    for net in ("n0", "n1", "n2"):
        comp_fall = 72e-12 if net == late else 55e-12
        time, node, true, comp = splitter(60e-12, 50e-12, comp_fall, 60e-12)
        waves["time"] = time
        waves[f"v({net})"] = node
        for outputs in tuning.SPLITS.values():
            waves[f"v({outputs[net][0]})"] = true
            waves[f"v({outputs[net][1]})"] = comp
    assert tuning.fall_leads(waves, 0.6)["tdc"] == pytest.approx(-12e-12, abs=0.3e-12)


# ----------------------------------------------------------------------------
# Drawn ring
# ----------------------------------------------------------------------------

def netlist_with(tmp_path, *marks):
    text = "* The cells of bench ring\n"
    for mark in marks:
        text += f"{mark}\n.subckt dco en n0 n1 n2 vdd vss\n.ends dco\n"
    path = tmp_path / "cells.spice"
    path.write_text(text + "* dco_stage\n")
    return path


def test_dco_drawn_reads_the_schematic_and_the_extraction(tmp_path):
    assert tuning.dco_drawn(netlist_with(tmp_path, "* dco")) is False
    assert tuning.dco_drawn(netlist_with(tmp_path, "* dco, extracted by Magic")) is True


@pytest.mark.parametrize("marks", [(), ("* dco", "* dco, extracted by Magic"),
                                   ("* dco, copied",)])
def test_dco_drawn_fails_without_one_clear_mark(tmp_path, marks):
    with pytest.raises(TuningError):
        tuning.dco_drawn(netlist_with(tmp_path, *marks))


def test_dco_drawn_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(TuningError, match="cannot read"):
        tuning.dco_drawn(tmp_path / "none.spice")


def test_ring_wire_leaves_out_the_inner_share_on_the_drawing(tmp_path):
    schematic = tuning.ring_wire(netlist_with(tmp_path, "* dco"))
    assert "xwire  n0 n1 n2 0  ring_wire  drawn=0" in schematic
    drawn = tuning.ring_wire(netlist_with(tmp_path, "* dco, extracted by Magic"))
    assert "xwire  n0 n1 n2 0  ring_wire  drawn=1" in drawn
    assert (ROOT / "circuits" / "ring_wire.spice").as_posix() in drawn


def test_ring_wire_holds_the_schematic_estimate_of_15_ff_a_node():
    text = (ROOT / "circuits" / "ring_wire.spice").read_text()
    values = {name: float(value) for name, value in
              re.findall(r"^\.param (\w+) = (\d+)f", text, re.M)}
    assert values["outer"] + values["inner"] == 15
    caps = re.findall(r"^cw\d\s+(\w+)\s+vss\s+(.*)$", text, re.M)
    assert sorted(node for node, _ in caps) == ["n0", "n1", "n2"]
    assert {value.strip() for _, value in caps} == {"{outer + (1 - drawn) * inner}"}


def test_edge_steps_keep_the_order_of_unequal_gaps():
    gaps = np.array([1.12, 0.94, 1.0, 1.06, 0.88, 1.0])
    time, nodes = ring(2e-9, gaps / 6)
    assert tuning.edge_steps(time, *nodes, 0.6) == pytest.approx(gaps, abs=3e-3)
    assert tuning.step_error(time, *nodes, 0.6) == pytest.approx(0.12, abs=3e-3)


def test_band_step_ratio_of_even_bands():
    assert tuning.band_step_ratio(table_from(even_ends(0.2))) == pytest.approx(0.8, abs=1e-9)


@pytest.mark.parametrize("pair", [0, 6])
def test_band_step_ratio_picks_the_widest_step(pair):
    ends = even_ends(0.3)
    for band in range(pair + 1, 8):
        slow, fast = ends[band]
        ends[band] = (slow + 2e6, fast + 2e6)
    assert tuning.band_step_ratio(table_from(ends)) == pytest.approx(0.9, abs=1e-9)


def test_band_step_ratio_fails_without_band_ends():
    table = table_from(even_ends(0.2), codes=(0, 32))
    with pytest.raises(TuningError):
        tuning.band_step_ratio(table)


def test_supply_window_reads_power_and_steps():
    from benches import ring as ring_bench
    gaps = np.array([1.06, 0.94, 1.0, 1.0, 1.0, 1.0])
    time, nodes = ring(2e-9, gaps / 6)
    current = np.where(np.mod(time, 2e-9) < 1e-9, -3e-3, -1e-3)
    waves = {"time": time, "v(n0)": nodes[0], "v(n1)": nodes[1], "v(n2)": nodes[2],
             "i(vring)": current}
    hz, steps, power = ring_bench.supply_window(waves, 1.2)
    assert hz == pytest.approx(0.5e9, rel=1e-3)
    assert steps == pytest.approx(gaps, abs=3e-3)
    assert power == pytest.approx(1.2 * 2e-3, rel=1e-2)


def test_supply_window_fails_on_a_short_record():
    from benches import ring as ring_bench
    time, nodes = ring(2e-9, [1 / 6] * 6, cycles=5)
    waves = {"time": time, "v(n0)": nodes[0], "v(n1)": nodes[1], "v(n2)": nodes[2],
             "i(vring)": -np.ones_like(time)}
    with pytest.raises(TuningError):
        ring_bench.supply_window(waves, 1.2)


def test_deck_on_its_own_supply_writes_the_ring_current():
    corner = DeckCorner("tt", 1.2, 25)
    plain = tuning._deck(corner, [(4, 32)], "table", 1.2, 0)
    alone = tuning._deck(corner, [(4, 32)], "table", 1.2, 0, ring_supply=True)
    assert "ck_dco vdd 0 dco" in plain and "vring" not in plain
    assert "ck_dco vring 0 dco" in alone and "vring vring   0  1.2" in alone
    assert "wrdata table_0.dat v(n0) v(n1) v(n2) i(vring)" in alone
    assert "xwire  n0 n1 n2 0  ring_wire  drawn=0" in alone


def test_a_run_that_stops_early_has_twice_the_room():
    corner = DeckCorner("tt", 1.2, 25)
    period = tuning.estimate_period(corner, 1.2, 4, 32)
    tran = {early: next(line for line in tuning._deck(corner, [(4, 32)], "table", 1.2, 0,
                                                       stop_early=early).splitlines()
                        if line.startswith("tran ")).split()[2]
            for early in (False, True)}
    assert float(tran[False]) == pytest.approx(tuning.stop_time(corner, period, 0), rel=1e-3)
    assert float(tran[True]) == pytest.approx(tuning.stop_time(corner, period, 1), rel=1e-3)
