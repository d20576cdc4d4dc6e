# ----------------------------------------------------------------------------
# noise_raw.py   device noise densities from ngspice .noise output
# ----------------------------------------------------------------------------
# With a points-per-summary argument, ngspice's .noise names every noise
# generator of every device as onoise_<instance>_<source>, and the total of
# an instance as onoise_<instance>. The spectrum plot holds amplitude
# densities (V per root Hz), so each is squared before any sum. PSP gives
# its flicker noise under the source name flicker, twice (channel and edge
# transistors), so equal names are summed.

from pathlib import Path

import numpy as np

FLICKER = "flicker"
PREFIX  = "onoise_"
TOTAL   = "onoise_spectrum"


class NoiseError(ValueError):
    """A .noise output that cannot give device densities."""


def read_ascii_raw(path):
    """Names and values of an ngspice ASCII raw file, values as (points, names)."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"{path}: {error}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:"))
                    .split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:"))
                     .split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        begin = lines.index("Values:") + 1
        fields = " ".join(lines[begin:]).split()
        if len(fields) != points * (count + 1):
            raise ValueError(f"{len(fields)} fields for {points} points")
        values = np.array([float(text) for text in fields]).reshape(points, count + 1)
    except (StopIteration, ValueError, IndexError) as error:
        raise NoiseError(f"{path}: not an ASCII raw file ({error})") from None
    if points < 1 or not np.all(np.isfinite(values)):
        raise NoiseError(f"{path}: no points, or values that are not numbers")
    return names, values[:, 1:]


def at_frequency(names, values, frequency):
    """The row of VALUES whose frequency is nearest FREQUENCY, within 1%."""
    named = [name.lower() for name in names]
    if "frequency" not in named:
        raise NoiseError("no frequency in the noise output")
    column = np.asarray(values)[:, named.index("frequency")]
    row = int(np.argmin(np.abs(column - frequency)))
    if abs(column[row] / frequency - 1) > 0.01:
        raise NoiseError(f"no noise point at {frequency:.4g} Hz")
    return np.asarray(values)[row]


def generators(names, values):
    """Power densities by (instance, kind), kind white or flicker, and the total.

    A generator is onoise_<instance>_<source> where onoise_<instance>, the
    instance's own total, is present too. The totals themselves are left
    out, because their generators are counted.
    Returns ({(instance, kind): density}, total density).
    """
    named = [name.lower() for name in names]
    if TOTAL not in named:
        raise NoiseError("no onoise_spectrum in the noise output")
    total = float(values[named.index(TOTAL)]) ** 2
    bodies = {name[len(PREFIX):] for name in named if name.startswith(PREFIX)}
    densities = {}
    for name, value in zip(named, values):
        if not name.startswith(PREFIX) or name == TOTAL:
            continue
        instance, _, source = name[len(PREFIX):].rpartition("_")
        if instance not in bodies:
            continue
        if value < 0:
            raise NoiseError(f"{name} is negative")
        kind = FLICKER if source == FLICKER else "white"
        densities[(instance, kind)] = densities.get((instance, kind), 0.0) + float(value) ** 2
    if not densities:
        raise NoiseError("no device noise generators in the noise output")
    return densities, total
