#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py   block decks at the corner, then the loop model
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.lib import ngspice  # noqa: E402
from model import measure  # noqa: E402


def main():
    corner = ngspice.Corner()
    parameters = measure.measure(corner, corner.folder)
    measure.write(parameters, corner.folder / "plant.json")
    print(f"cpu_s = {ngspice.cpu_s():.1f}")


if __name__ == "__main__":
    main()
