# ----------------------------------------------------------------------------
# measure.py   plant parameters from block simulations at a corner
# ----------------------------------------------------------------------------

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches.lib import tap_times, tuning, wave
from model.plant import BANDS, FINE_BITS, Parameters

REFERENCE_BAND = 4
SUPPLY_SHARES  = (0.88, 1.10)   # beyond a 10% droop and a 10% step up
SUPPLY_FINE    = 32

# The ring runs read the eight periods right after the start-up edge and
# end on the last n0 rise that they read, as the DCO bench's do.
RING_RUN = {"settle": 0, "stop_early": True}


class MeasureError(ValueError):
    """A block run that gave no usable plant parameter."""


# ----------------------------------------------------------------------------
# Ring edges
# ----------------------------------------------------------------------------

def edge_phases(time, n0, n1, n2, level, cycles=tuning.CYCLES):
    """Mean phase of edges e0 to e5 within a cycle, from the n0 rise.

    Edge order is e0 n0 rise, e1 n1 fall, e2 n2 rise, e3 n0 fall, e4 n1
    rise, e5 n2 fall, over the last CYCLES cycles.
    """
    order = [(n0, "rise"), (n1, "fall"), (n2, "rise"),
             (n0, "fall"), (n1, "rise"), (n2, "fall")]
    starts = wave.crossings(time, n0, level, "rise")
    if len(starts) < cycles + 1:
        raise MeasureError("too few n0 edges for the edge phases")
    starts = starts[-(cycles + 1):]
    streams = [wave.crossings(time, value, level, edge) for value, edge in order]
    phases = []
    for begin, end in zip(starts[:-1], starts[1:]):
        row = []
        for stream in streams:
            inside = stream[(stream >= begin) & (stream < end)]
            if len(inside) != 1:
                raise MeasureError("ring edges are out of order")
            row.append((inside[0] - begin) / (end - begin))
        phases.append(row)
    phases = np.mean(phases, axis=0)
    if np.any(np.diff(phases) <= 0):
        raise MeasureError("ring edges are out of order")
    return phases


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def ring_codes():
    """Fine code 0 of every band and each fine bit alone in the reference band.

    The fine capacitors switch the same load on the same stage drive in
    every band, so their period steps are taken as equal in all bands. The
    whole fine span measured at fine 0 and 63 agreed between bands within
    0.5% at tt, ss and ff, and measuring it in every band costs a third of
    the ring's run time.
    """
    codes = [(band, 0) for band in range(BANDS)]
    codes += [(REFERENCE_BAND, 1 << bit) for bit in range(FINE_BITS)]
    codes.append((REFERENCE_BAND, SUPPLY_FINE))
    return list(dict.fromkeys(codes))


def measure_ring(corner, folder, beside):
    """Periods, bit weights, supply ratios and edge phases of the DCO.

    The two supply runs go to BESIDE, an executor, so that they run beside
    the main table.
    """
    codes = ring_codes()
    name = "model_ring"

    # supply runs at one code
    code = (REFERENCE_BAND, SUPPLY_FINE)
    supplies = [corner.vdd * share for share in SUPPLY_SHARES]
    runs = [beside.submit(tuning.measure, corner, [code], folder, vdd=vdd,
                          name=f"model_supply{index}", **RING_RUN)
            for index, vdd in enumerate(supplies)]

    table = tuning.measure(corner, codes, folder, name=name, **RING_RUN)
    period = {code: 1 / hz for code, hz in table.items()}

    # edge phases from the fine-0 run of the reference band
    index = codes.index((REFERENCE_BAND, 0))
    path = Path(folder) / f"{name}_{index}.dat"
    try:
        waves = wave.load(path)
    except (OSError, wave.WaveError) as error:
        raise MeasureError(f"{path}: {error}") from None
    edges = edge_phases(waves["time"], waves["v(n0)"], waves["v(n1)"],
                        waves["v(n2)"], corner.vdd / 2)

    # supply ratios
    nominal = table[code]
    volts = [corner.vdd] + supplies
    ratios = [1.0] + [run.result()[code] / nominal for run in runs]
    order = np.argsort(volts)

    bits = [period[(REFERENCE_BAND, 0)] - period[(REFERENCE_BAND, 1 << bit)]
            for bit in range(FINE_BITS)]
    return {
        "reference_band": REFERENCE_BAND,
        "period0":    [period[(band, 0)] for band in range(BANDS)],
        "period63":   [period[(band, 0)] - sum(bits) for band in range(BANDS)],
        "bit_period": bits,
        "supply_v":     np.asarray(volts)[order].tolist(),
        "supply_ratio": np.asarray(ratios)[order].tolist(),
        "edge_phase":   edges.tolist(),
    }


def measure(corner, folder):
    """Plant parameters at CORNER from the DCO and fine-line decks.

    The fine-line runs, two decks of four taps, and the two supply runs go
    beside the main DCO run, one ngspice run a thread, so that the bench
    takes the wall time of the longest.
    """
    values = {"corner": corner.name, "vdd": corner.vdd}
    with ThreadPoolExecutor(max_workers=3) as beside:
        taps = beside.submit(tap_times.thresholds, corner, folder, "model_taps", decks=2,
                             start_at_op=True)
        values.update(measure_ring(corner, folder, beside))
        values["tap_s"] = [float(level) for level in taps.result()]
    values["source"] = (f"block runs at {corner.name} ({corner.vdd} V, {corner.temp} C) "
                        "of the DCO tuning deck and the fine-line threshold deck")
    return Parameters(values)


def write(parameters, path, note=None):
    """Write the parameters as JSON, with a line that says where they came from."""
    values = parameters.as_dict()
    if note:
        values = {"generated": note, **values}
    Path(path).write_text(json.dumps(values, indent=1) + "\n")
