#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring.py   the DCO alone: range, bands, edge steps and power
# ----------------------------------------------------------------------------
# The bench of the drawn DCO's own configuration. It runs whatever DCO the
# netlist holds, the extracted layout in sign-off and the schematic under
# signoff sim --schematic, with the ring's wire estimate placed to suit.

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.lib import ngspice, tuning, wave  # noqa: E402
from benches.power import mean_power  # noqa: E402

FINE_CODES = (0, 63)
POWER_HZ   = 0.6e9

# Only the band ends are run, because every figure reads them and the
# extracted DCO, with its fine units drawn one by one, costs about six times
# the schematic's CPU. The power run's code is interpolated between them,
# and the bench prints the frequency that the run reached.

# Each run reads the eight periods right after its start-up edge and ends
# on the last n0 rise that it reads, as the dco bench of the whole IP does.
RUN = {"settle": 0, "stop_early": True}


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def supply_window(waves, vdd, cycles=tuning.CYCLES):
    """Frequency, six edge steps in T/6 and mean ring power over the last CYCLES periods."""
    time = waves["time"]
    nodes = [waves[f"v(n{k})"] for k in range(3)]
    edges = wave.crossings(time, nodes[0], vdd / 2, "rise")
    if len(edges) < cycles + 1:
        raise tuning.TuningError(f"{len(edges)} n0 rises, {cycles + 1} needed")
    start, stop = edges[-(cycles + 1)], edges[-1]
    steps = tuning.edge_steps(time, *nodes, vdd / 2, cycles)
    power = mean_power(time, vdd, waves["i(vring)"], start, stop)
    return cycles / (stop - start), steps, power


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    ngspice.background()
    corner = ngspice.Corner()
    drawn  = tuning.dco_drawn(corner.netlist)
    codes  = [(band, fine) for band in range(tuning.BANDS) for fine in FINE_CODES]

    # tuning table
    edges = tuning.measure_edges(corner, codes, corner.folder, name="ring_table", **RUN)
    table = {code: hz for code, (hz, _) in edges.items()}

    # power and edge steps at 0.6 GHz
    code = tuning.codes_for(table, POWER_HZ)
    waves = tuning.run_on_own_supply(corner, code, corner.folder, "ring_power")
    hz, steps, power = supply_window(waves, corner.vdd)

    figures = {
        "f_high_ghz":      table[(tuning.BANDS - 1, tuning.FINE_MAX)] / 1e9,
        "f_low_ghz":       table[(0, 0)] / 1e9,
        "overlap_pct":     tuning.overlap_pct(table),
        "band_step_ratio": tuning.band_step_ratio(table),
        "edge_step_pct":   max(error for _, error in edges.values()) * 100,
        "power_mw":        power * 1e3,
        "power_f_ghz":     hz / 1e9,
    }
    for k, step in enumerate(steps):
        figures[f"coarse_step{k}_pct"] = (step - 1) * 100
    for band in range(tuning.BANDS):
        slow, fast = tuning.band_ends(table, band)
        figures[f"band{band}_slow_ghz"] = slow / 1e9
        figures[f"band{band}_fast_ghz"] = fast / 1e9

    with open(corner.folder / "ring_table.txt", "w") as out:
        out.write(f"# dco {'extracted' if drawn else 'schematic'} at {corner.name}\n")
        for (band, fine), hz_code in sorted(table.items()):
            out.write(f"{band}  {fine:2d}  {hz_code / 1e9:.5f}  {edges[(band, fine)][1] * 100:.2f}\n")
    print(f"drawn = {int(drawn)}")
    print(f"power_band = {code[0]}")
    print(f"power_fine = {code[1]}")
    ngspice.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"ring: {error}")
