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
SKEW_HZ      = (0.4e9, 0.5e9, 0.6e9)
SKEW_STEPS   = 100                     # time steps a ring period

# The splitter edges are read at twice the table's time steps, because at
# 50 steps a period their crossings moved by up to 4 ps at tt. At 100 steps
# the worst skew at tt reads 3.6 ps against 2.8 ps at 200 steps, which cost
# the bench 45 CPU-seconds more, over its share under CI's load.

# Each run reads the eight periods right after its start-up edge and ends
# on the last n0 rise that it reads. The first period after start-up agreed
# with the later ones within their own spread at tt and ss (Rumflo design
# failures, section 2.10).
RUN = {"settle": 0, "stop_early": True}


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
    edges = tuning.measure_edges(corner, codes, corner.folder, name="dco_table", **RUN)
    table = {code: hz for code, (hz, _) in edges.items()}

    # supply sensitivity
    code = (SUPPLY_BAND, SUPPLY_FINE)
    low  = tuning.measure(corner, [code], corner.folder,
                          vdd=corner.vdd * (1 - SUPPLY_DROP), name="dco_supply", **RUN)
    growth = supply_sensitivity(table[code], low[code], SUPPLY_DROP)

    step = max(error for _, error in edges.values())

    # splitter skew at the table's codes nearest 0.4, 0.5 and 0.6 GHz
    near  = list(dict.fromkeys(tuning.nearest_codes(table, SKEW_HZ)))
    split = tuning.measure_edges(corner, near, corner.folder, name="dco_split",
                                 steps=SKEW_STEPS, splits=True, **RUN)
    skews = tuning.worst_skews({code: runs[2] for code, runs in split.items()}, table)
    leads = {name: min(runs[3][name] for runs in split.values()) for name in tuning.SPLITS}

    figures = {
        "f_low_ghz":              table[(0, 0)] / 1e9,
        "f_high_ghz":             table[(tuning.BANDS - 1, tuning.FINE_MAX)] / 1e9,
        "overlap_pct":            tuning.overlap_pct(table),
        "band_span_min_pct":      tuning.band_span_min_pct(table),
        "fine_lsb_pct":           tuning.fine_lsb_pct(table),
        "supply_sens":            growth,
        "edge_step_pct":          step * 100,
        "split_skew_tdc_ps":      abs(skews["tdc"][0]) * 1e12,
        "split_skew_residue_ps":  abs(skews["residue"][0]) * 1e12,
        "split_skew_pct":         max(skews["tdc"][1], skews["residue"][1]) * 100,
        "split_cross_tdc_ps":     abs(skews["tdc_crossing"][0]) * 1e12,
        "split_cross_residue_ps": abs(skews["residue_crossing"][0]) * 1e12,
        "split_lead_tdc_ps":      leads["tdc"] * 1e12,
        "split_lead_residue_ps":  leads["residue"] * 1e12,
    }
    with open(corner.folder / "dco_table.txt", "w") as out:
        for (band, fine), hz in sorted(table.items()):
            out.write(f"{band}  {fine:2d}  {hz / 1e9:.5f}  {edges[(band, fine)][1] * 100:.2f}\n")
    with open(corner.folder / "dco_split.txt", "w") as out:
        for (band, fine), (hz, _, by_name, lead) in split.items():
            out.write(f"{band}  {fine:2d}  {hz / 1e9:.5f}  "
                      + "  ".join(f"{name} {value * 1e12:.1f}"
                                  for name, value in sorted(by_name.items()))
                      + "  " + "  ".join(f"{name}_lead {value * 1e12:.1f}"
                                         for name, value in sorted(lead.items())) + "\n")
    ngspice.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"dco: {error}")
