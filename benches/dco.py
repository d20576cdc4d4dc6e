#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dco.py   DCO range, band overlap and supply sensitivity
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.lib import ngspice, tuning  # noqa: E402

FINE_CODES   = (0, 16, 32, 48, 63)
SUPPLY_BAND  = 4
SUPPLY_FINE  = 32
SUPPLY_DROP  = 0.10


def supply_sensitivity(f_nominal, f_low, drop):
    """Period growth in % for each 1% of supply DROP (a fraction)."""
    if drop <= 0:
        raise ValueError("supply drop must be positive")
    return (f_nominal / f_low - 1) * 100 / (drop * 100)


def main():
    ngspice.background()
    corner = ngspice.Corner()
    codes  = [(band, fine) for band in range(tuning.BANDS) for fine in FINE_CODES]

    # tuning table
    edges = tuning.measure_edges(corner, codes, corner.folder, name="dco_table")
    table = {code: hz for code, (hz, _) in edges.items()}

    # supply sensitivity
    code = (SUPPLY_BAND, SUPPLY_FINE)
    low  = tuning.measure(corner, [code], corner.folder,
                          vdd=corner.vdd * (1 - SUPPLY_DROP), name="dco_supply")
    growth = supply_sensitivity(table[code], low[code], SUPPLY_DROP)

    step = max(error for _, error in edges.values())

    figures = {
        "f_low_ghz":         table[(0, 0)] / 1e9,
        "f_high_ghz":        table[(tuning.BANDS - 1, tuning.FINE_MAX)] / 1e9,
        "overlap_pct":       tuning.overlap_pct(table),
        "band_span_min_pct": tuning.band_span_min_pct(table),
        "fine_lsb_pct":      tuning.fine_lsb_pct(table),
        "supply_sens":       growth,
        "edge_step_pct":     step * 100,
    }
    with open(corner.folder / "dco_table.txt", "w") as out:
        for (band, fine), hz in sorted(table.items()):
            out.write(f"{band}  {fine:2d}  {hz / 1e9:.5f}  {edges[(band, fine)][1] * 100:.2f}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"cpu_s = {ngspice.cpu_s():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"dco: {error}")
