# ----------------------------------------------------------------------------
# test_model_plant.py   plant tuning, TDC encoding and ring edges
# ----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.plant import Parameters, Plant, PlantError, droop, piecewise  # noqa: E402

PERIOD = 2e-9


def values(**changes):
    base = {
        "corner": "tt", "vdd": 1.2, "reference_band": 4,
        "period0":  [PERIOD * (1.2 + 0.1 * (7 - band)) for band in range(8)],
        "period63": [PERIOD * (1.0 + 0.1 * (7 - band)) for band in range(8)],
        "bit_period": [1e-12 * 2 ** bit for bit in range(6)],
        "supply_v": [1.08, 1.2, 1.32], "supply_ratio": [0.8, 1.0, 1.1],
        "edge_phase": [index / 6 for index in range(6)],
        "tap_s": [(50 + 50 * index) * 1e-12 for index in range(8)],
    }
    base.update(changes)
    return base


def running(phase, band=7, fine=63, **changes):
    plant = Plant(Parameters(values(**changes)), start_phase=0.0)
    plant.set_codes(band, fine, enabled=True, bypass=False)
    plant.phase = phase
    return plant


# ----------------------------------------------------------------------------
# Tuning
# ----------------------------------------------------------------------------

def test_period_ends_and_binary_bits():
    parameters = Parameters(values())
    assert parameters.period(7, 0) == pytest.approx(1.2 * PERIOD)
    assert parameters.period(7, 63) == pytest.approx(PERIOD)
    assert parameters.period(6, 63) == pytest.approx(1.1 * PERIOD)
    assert parameters.period(7, 16) == pytest.approx(PERIOD * (1.2 - 0.2 * 16 / 63))


def test_each_bit_weight_reaches_the_period():
    weights = [1e-12 * 2 ** bit for bit in range(6)]
    weights[4], weights[5] = weights[5], weights[4]
    swapped = Parameters(values(bit_period=weights))
    assert swapped.period(7, 16) == pytest.approx(PERIOD * (1.2 - 0.2 * 32 / 63))
    assert swapped.period(7, 32) == pytest.approx(PERIOD * (1.2 - 0.2 * 16 / 63))
    assert swapped.period(7, 16) < swapped.period(7, 32)


def test_supply_sets_frequency():
    plant = running(0.0)
    plant.supply = lambda times: np.full(np.shape(times), 1.08)
    assert plant.frequency(0.0) == pytest.approx(0.8 / PERIOD)


# ----------------------------------------------------------------------------
# TDC
# ----------------------------------------------------------------------------

def test_reading_just_after_n0_rise():
    plant = running(21.05)
    p, q, t = plant.read()
    assert p == 0b110001
    assert q == 21 % 16
    residue = (1 / 6 - 0.05) * PERIOD       # 233 ps to e1
    assert t == (1 << int(np.sum(np.array(values()["tap_s"]) < residue))) - 1
    assert t == 0b1111


def test_count_includes_the_next_rise_from_coarse_1():
    early, late = running(21.10), running(21.20)
    assert early.read()[1] == 5
    assert late.read()[1] == 6
    assert late.read()[0] == 0b100011
    assert running(21.55).read()[1] == 6


def test_residue_shrinks_towards_the_next_edge():
    codes = [bin(running(5 + fraction).read()[2]).count("1")
             for fraction in (0.17, 0.25, 0.32)]
    assert codes[0] > codes[1] > codes[2]


def test_uneven_edges_move_the_coarse_code():
    edges = [0.0, 0.2, 1 / 3, 0.5, 2 / 3, 5 / 6]
    p = running(3.18, edge_phase=edges).read()[0]
    assert p == 0b110001


def test_stopped_ring_holds_q_and_t():
    plant = running(9.3)
    held = plant.read()
    plant.set_codes(7, 63, enabled=False, bypass=False)
    plant.phase = 12.05
    p, q, t = plant.read()
    assert (q, t) == held[1:]
    plant.advance(1e-6)
    assert plant.phase == 12.05


# ----------------------------------------------------------------------------
# Edges and mux
# ----------------------------------------------------------------------------

def test_rises_and_div16_follow_the_period():
    plant = running(0.5)
    toggles = plant.advance(40 * PERIOD)
    assert np.allclose(np.diff(plant.rises), PERIOD)
    assert plant.rises[0] == pytest.approx(0.5 * PERIOD)
    assert [level for _, level in toggles] == [1, 0, 1, 0, 1]
    assert toggles[0][0] == pytest.approx(7.5 * PERIOD)


def test_droop_stretches_periods_and_recovers():
    plant = running(0.0)
    plant.supply = droop(1.2, 100e-9, 0.10)
    plant.advance(400e-9)
    starts, spans = plant.periods()
    assert spans.max() > PERIOD / 0.89
    assert spans[starts > 310e-9] == pytest.approx(PERIOD)


def test_mux_switches_after_two_ring_falls():
    plant = running(0.0)
    plant.advance(1.2 * PERIOD)
    assert not plant.dco_on
    plant.advance(2.2 * PERIOD)
    assert plant.dco_on
    plant.set_codes(7, 63, enabled=True, bypass=True)
    plant.advance(4.3 * PERIOD)
    assert not plant.dco_on


# ----------------------------------------------------------------------------
# Missing and garbled parameters
# ----------------------------------------------------------------------------

def test_missing_field_fails():
    broken = values()
    del broken["tap_s"]
    with pytest.raises(PlantError, match="tap_s"):
        Parameters(broken)


@pytest.mark.parametrize("field, value", [
    ("period0", [1e-9] * 7),
    ("tap_s", ["fast"] * 8),
    ("tap_s", [2e-10] * 8),
    ("bit_period", [1e-12, -1e-12, 4e-12, 8e-12, 16e-12, 32e-12]),
    ("edge_phase", [0.1, 0.2, 0.3, 0.4, 0.5, 0.6]),
])
def test_garbled_field_fails(field, value):
    with pytest.raises(PlantError):
        Parameters(values(**{field: value}))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "plant.json"
    path.write_text("{ not json")
    with pytest.raises(PlantError):
        Parameters.load(path)
    path.write_text(json.dumps(values()))
    assert Parameters.load(path).corner == "tt"


def test_waveform_rejects_falling_time():
    with pytest.raises(PlantError):
        piecewise([(1.0, 0.0), (0.5, 1.0)])
