# ----------------------------------------------------------------------------
# test_model_measure.py   ring edge phases and plant measurement codes
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model.plant import BANDS, FINE_BITS  # noqa: E402

PERIOD = 2e-9


def ring(delays, cycles=12, steps=600):
    """Three node waveforms of a ring whose n1 and n2 lag n0 by DELAYS.

    A ring node is high for half a cycle; n1 falls and n2 rises a sixth and
    a third of a cycle after n0 rises when the ring is even.
    """
    time = np.linspace(0, cycles * PERIOD, cycles * steps + 1)

    def node(lag, rising):
        phase = ((time - lag) / PERIOD) % 1.0
        high = phase < 0.5
        return 1.2 * (high if rising else ~high).astype(float)

    n0 = node(0.0, True)
    n1 = node(delays[0] * PERIOD, False)
    n2 = node(delays[1] * PERIOD, True)
    return time, n0, n1, n2


def test_even_ring_gives_sixths():
    phases = measure.edge_phases(*ring((1 / 6, 1 / 3)), 0.6)
    assert phases == pytest.approx(np.arange(6) / 6, abs=2e-3)


def test_uneven_ring_moves_its_own_edges():
    phases = measure.edge_phases(*ring((0.20, 1 / 3)), 0.6)
    assert phases[1] == pytest.approx(0.20, abs=2e-3)
    assert phases[4] == pytest.approx(0.70, abs=2e-3)
    assert phases[2] == pytest.approx(1 / 3, abs=2e-3)


def test_swapped_nodes_fail():
    time, n0, n1, n2 = ring((1 / 6, 1 / 3))
    with pytest.raises(measure.MeasureError):
        measure.edge_phases(time, n0, n2, n1, 0.6)


def test_short_or_flat_record_fails():
    time, n0, n1, n2 = ring((1 / 6, 1 / 3), cycles=4)
    with pytest.raises(measure.MeasureError):
        measure.edge_phases(time, n0, n1, n2, 0.6)
    flat = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.edge_phases(time, flat, n1, n2, 0.6)


def test_codes_measure_every_band_and_every_bit_alone():
    codes = measure.ring_codes()
    assert {(band, 0) for band in range(BANDS)} <= set(codes)
    bits = [fine for band, fine in codes if band == measure.REFERENCE_BAND and fine]
    assert sorted(bits)[:FINE_BITS] == [1 << bit for bit in range(FINE_BITS)]
    assert len(set(codes)) == len(codes)
