# ----------------------------------------------------------------------------
# wave.py   edge, period, pulse and frequency measurements
# ----------------------------------------------------------------------------

import numpy as np


class WaveError(ValueError):
    """A waveform that cannot give the asked figure."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def load(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
        if not names or names[0] != "time":
            raise WaveError(f"{path}: no header line starting with time")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveError(f"{path}: unreadable data ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise WaveError(f"{path}: {data.shape[1]} columns under {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: holds values that are not numbers")
    waves = {name.lower(): data[:, column] for column, name in enumerate(names)}
    check_time(waves["time"])
    return waves


def check_time(time):
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise WaveError("time is not increasing")


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    """Interpolated times at which VALUE crosses LEVEL on a rising or falling edge."""
    time  = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape:
        raise WaveError("time and value differ in length")
    if not np.all(np.isfinite(value)):
        raise WaveError("value holds entries that are not numbers")
    check_time(time)
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise WaveError(f"unknown edge {edge!r}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(starts, events):
    """Each of STARTS paired with the first of EVENTS strictly later.

    Returns two arrays of equal length, the starts and their events. A start
    with no later event is dropped, because its pair runs past the record.
    """
    starts = np.asarray(starts, dtype=float)
    events = np.asarray(events, dtype=float)
    if starts.ndim != 1 or events.ndim != 1:
        raise WaveError("starts and events must be lists of instants")
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(events))):
        raise WaveError("instants hold entries that are not numbers")
    if np.any(np.diff(events) < 0):
        raise WaveError("events are not in time order")
    index = np.searchsorted(events, starts, side="right")
    keep = index < len(events)
    return starts[keep], events[index[keep]]


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise WaveError("fewer than two edges")
    return np.diff(edges)


def pulses(time, value, level):
    """High and low pulse widths between successive crossings, as two arrays.

    The partial pulses before the first and after the last crossing are dropped.
    """
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if len(rises) + len(falls) == 0:
        raise WaveError("the signal never crosses the level")
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    high, low = [], []
    for (start, kind), (stop, _) in zip(events, events[1:]):
        (high if kind == 1 else low).append(stop - start)
    return np.array(high), np.array(low)


# ----------------------------------------------------------------------------
# Frequency
# ----------------------------------------------------------------------------

def cycles_between(edges, start, stop):
    """Cycles of a clock between two instants, interpolated between its edges."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2 or start < edges[0] or stop > edges[-1] or stop <= start:
        raise WaveError("the window is not inside the recorded edges")
    if np.any(np.diff(edges) <= 0):
        raise WaveError("edges are not increasing")
    count = np.arange(len(edges), dtype=float)
    return np.interp(stop, edges, count) - np.interp(start, edges, count)


def frequency_error_ppm(edges, start, stop, target_hz):
    """Mean frequency of EDGES over [START, STOP] against TARGET_HZ, in ppm."""
    if target_hz <= 0:
        raise WaveError("target frequency must be positive")
    mean_hz = cycles_between(edges, start, stop) / (stop - start)
    return (mean_hz / target_hz - 1.0) * 1e6
