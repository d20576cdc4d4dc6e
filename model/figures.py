# ----------------------------------------------------------------------------
# figures.py   lock time, shortest period and code dither from runs
# ----------------------------------------------------------------------------

import numpy as np


class FigureError(ValueError):
    """A run that cannot give the asked figure."""


def lock_time(records, enable_time):
    """Time from ENABLE_TIME to the first record with the lock flag up."""
    for record in records:
        if record["time"] >= enable_time and record["lock"] == 1:
            return record["time"] - enable_time
    raise FigureError("the lock flag never rose")


def periods(rises):
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or len(rises) < 2:
        raise FigureError("fewer than two ring edges")
    spans = np.diff(rises)
    if np.any(spans <= 0) or not np.all(np.isfinite(spans)):
        raise FigureError("ring edges do not rise in time")
    return spans


def locked_period(rises, start, stop):
    """Mean ring period over the whole cycles between START and STOP."""
    rises = np.asarray(rises, dtype=float)
    inside = rises[(rises >= start) & (rises <= stop)]
    if len(inside) < 2:
        raise FigureError("no whole ring cycle in the locked window")
    return (inside[-1] - inside[0]) / (len(inside) - 1)


def shortest_share(rises, locked, since):
    """Shortest period starting at or after SINCE, in % of LOCKED."""
    if not locked > 0:
        raise FigureError("the locked period must be positive")
    rises = np.asarray(rises, dtype=float)
    spans = periods(rises[rises >= since])
    return spans.min() / locked * 100


def dither(codes, rises):
    """Code spread in LSB, code changes, and rms period deviation in s."""
    codes = np.asarray(codes, dtype=int)
    if len(codes) < 2:
        raise FigureError("fewer than two codes")
    spans = periods(rises)
    spread = int(codes.max() - codes.min())
    changes = int(np.count_nonzero(np.diff(codes)))
    return spread, changes, float(np.std(spans))


def worst(values, key=min):
    """The worst of named VALUES {name: figure} by KEY, as (name, figure)."""
    if not values:
        raise FigureError("no runs to pick the worst from")
    name = key(values, key=values.get)
    return name, values[name]
