# ----------------------------------------------------------------------------
# line.py   fine line alone, span to the last tap
# ----------------------------------------------------------------------------
# start and stop come through two kit inverters each, and every tap output
# drives a kit inverter as the controller's input pin.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.lib import tap_times  # noqa: E402
from benches.lib.ngspice import Corner, background, cpu_s  # noqa: E402


def main():
    background()
    corner = Corner()
    try:
        levels = tap_times.thresholds(corner, corner.folder, name="line_taps")
        tap_times.span_ps(levels)
    except tap_times.FineLineError as error:
        sys.exit(f"line: {error}")

    for k, value in enumerate(levels):
        print(f"tap{k}_ps = {value * 1e12:.1f}")
    print(f"span_ps = {levels[-1] * 1e12:.1f}")
    print(f"cpu_s = {cpu_s():.1f}")


if __name__ == "__main__":
    main()
