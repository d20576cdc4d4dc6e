# ----------------------------------------------------------------------------
# plot_tuning.py   DCO tuning curves from a dco bench table
# ----------------------------------------------------------------------------
# Writes dco_tuning_tt.png beside this file from dco_table_tt.txt, which the
# dco bench wrote at the typical corner (schematic).

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

HERE = Path(__file__).resolve().parent


def main(table=HERE / "dco_table_tt.txt", image=HERE / "dco_tuning_tt.png"):
    rows = np.loadtxt(table, comments="#", ndmin=2)
    if rows.shape[1] < 3:
        sys.exit(f"{table}: expected band, fine and frequency columns")

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for band in np.unique(rows[:, 0]).astype(int):
        chosen = rows[rows[:, 0] == band]
        axes.plot(chosen[:, 1], chosen[:, 2], marker="o", markersize=3,
                  label=f"band {band}")

    # Output range
    for limit in (0.4, 0.6):
        axes.axhline(limit, color="grey", linewidth=0.8, linestyle="--")

    axes.set_xlabel("fine code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("DCO tuning, tt, 1.2 V, 25 C (schematic)", fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(image)


if __name__ == "__main__":
    main()
