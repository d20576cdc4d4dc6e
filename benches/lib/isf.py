# ----------------------------------------------------------------------------
# isf.py   impulse sensitivity function from charge kicks
# ----------------------------------------------------------------------------

import numpy as np

from benches.lib import wave

# Edge order of one ring cycle, from the n0 rise
EDGE_ORDER = (("n0", "rise"), ("n1", "fall"), ("n2", "rise"),
              ("n0", "fall"), ("n1", "rise"), ("n2", "fall"))

# Waveform of each node against n0, in cycles: n1(t) = n0(t - 2/3 T) and
# n2(t) = n0(t - 1/3 T), so a kick on n1 at phase x acts as one on n0 at
# phase x - 2/3.
NODE_LAG = {"n0": 0.0, "n1": 2 / 3, "n2": 1 / 3}

RESIDUAL_MAX = 1e-4     # rms miss of the edge fit, share of the period


class IsfError(ValueError):
    """Kicks or edges that cannot give the impulse sensitivity function."""


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def kick_starts(first, period, spacing, phases):
    """Start of each kick, at its phase, SPACING or more cycles after the last.

    Kick j lies SPACING cycles after kick j - 1, and one cycle more where
    its phase is below the last one's, so no two kicks come closer than
    SPACING cycles.
    """
    phases = np.asarray(phases, dtype=float)
    if period <= 0 or spacing < 1:
        raise IsfError("kicks need a positive period and a spacing of a cycle or more")
    if np.any((phases < 0) | (phases >= 1)):
        raise IsfError("kick phases must lie in [0, 1) of a cycle")
    wraps = np.concatenate([[0], np.cumsum(np.diff(phases) < 0)])
    cycles = np.arange(len(phases)) * spacing + wraps
    return first + (cycles + phases) * period


def kick_points(starts, charges, width):
    """PWL points of a current source giving a triangle of CHARGE at each start.

    The points start at zero current at time zero. Kicks must not overlap.
    """
    starts  = np.asarray(starts, dtype=float)
    charges = np.broadcast_to(np.asarray(charges, dtype=float), starts.shape)
    if width <= 0:
        raise IsfError("kick width must be positive")
    if len(starts) and (starts[0] <= 0 or np.any(np.diff(starts) <= width)):
        raise IsfError("kicks must start after zero and must not overlap")
    points = [(0.0, 0.0)]
    for start, charge in zip(starts, charges):
        peak = 2 * charge / width
        points += [(start, 0.0), (start + width / 2, peak), (start + width, 0.0)]
    return points


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def edge_streams(time, nodes, level):
    """The six edge streams of the ring in EDGE_ORDER, from {name: waveform}."""
    try:
        return [wave.crossings(time, nodes[name], level, edge)
                for name, edge in EDGE_ORDER]
    except KeyError as missing:
        raise IsfError(f"ring node {missing} is missing") from None


def fit_shifts(streams, kicks, settle, start):
    """Ring period and each kick's delay step, by least squares over all edges.

    Edge i of stream k, counted from START, is modelled as
        e[k, i] = a[k] + i T + sum of d[j] over kicks j settled before it,
    and edges less than SETTLE after a kick's start are left out, while the
    ring relaxes. KICKS are the kicks' start times. Returns the period T, the
    delays d (positive when later edges come late) and the rms residual.
    """
    kicks = np.asarray(kicks, dtype=float)
    if len(kicks) == 0 or np.any(np.diff(kicks) <= settle):
        raise IsfError("kicks must be spaced by more than the settling time")
    if kicks[0] <= start:
        raise IsfError("the first kick must come after the fit's start")
    rows, times = [], []
    for k, stream in enumerate(streams):
        stream = np.asarray(stream, dtype=float)
        stream = stream[stream >= start]
        for i, edge in enumerate(stream):
            since = edge - kicks
            if np.any((since >= 0) & (since < settle)):
                continue
            row = np.zeros(1 + len(streams) + len(kicks))
            row[0] = i
            row[1 + k] = 1.0
            row[1 + len(streams):] = since >= settle
            rows.append(row)
            times.append(edge - start)
    if not rows:
        raise IsfError("no ring edges after the fit's start")
    matrix = np.array(rows)
    settled = matrix[:, 1 + len(streams):]
    totals = settled.sum(axis=0)
    counts = totals - np.concatenate([totals[1:], [0]])
    if np.any(counts < 3):
        raise IsfError("a kick has fewer than three settled edges before the next")
    if np.sum(settled.sum(axis=1) == 0) < 3:
        raise IsfError("fewer than three edges before the first kick")
    solution, _, rank, _ = np.linalg.lstsq(matrix, np.array(times), rcond=None)
    if rank < matrix.shape[1]:
        raise IsfError("the edges do not determine every kick")
    residual = float(np.sqrt(np.mean((np.array(times) - matrix @ solution) ** 2)))
    period = solution[0]
    if period <= 0:
        raise IsfError("the fitted period is not positive")
    if residual > RESIDUAL_MAX * period:
        raise IsfError(f"the edges miss the fit by {residual * 1e15:.0f} fs rms, "
                       "so an edge is missing or the ring drifts")
    return period, solution[1 + len(streams):], residual


def kick_phases(rises, centres, period):
    """Phase of each kick centre in cycles after the n0 rise before it.

    The phase is counted in the fitted PERIOD, because the next rise is
    already moved by the kick.
    """
    rises   = np.asarray(rises, dtype=float)
    centres = np.asarray(centres, dtype=float)
    index = np.searchsorted(rises, centres, side="right") - 1
    if np.any(index < 0) or np.any(index + 1 >= len(rises)):
        raise IsfError("a kick lies outside the recorded n0 rises")
    phases = (centres - rises[index]) / period
    if np.any(phases >= 1.01):
        raise IsfError("an n0 rise is missing before a kick")
    return np.minimum(phases, np.nextafter(1.0, 0.0))


# ----------------------------------------------------------------------------
# Sensitivity
# ----------------------------------------------------------------------------

def sensitivity(delays, charges, period):
    """Phase step per injected charge, Gamma / q_max, in rad per coulomb.

    A charge that delays every later edge by d moves the phase by
    -2 pi d / T, so a positive value is an advance.
    """
    charges = np.asarray(charges, dtype=float)
    if period <= 0 or np.any(charges == 0):
        raise IsfError("sensitivity needs a positive period and nonzero charges")
    return -2 * np.pi * np.asarray(delays, dtype=float) / (period * charges)


def on_grid(phases, values, at):
    """Periodic linear interpolation of VALUES at PHASES (cycles) onto AT."""
    phases = np.mod(np.asarray(phases, dtype=float), 1.0)
    values = np.asarray(values, dtype=float)
    if len(phases) < 4 or phases.shape != values.shape:
        raise IsfError("too few or mismatched samples of the function")
    return np.interp(np.mod(at, 1.0), phases, values, period=1.0)


def largest_gap(phases):
    """Widest stretch of the cycle without a sample, in cycles."""
    ordered = np.sort(np.mod(np.asarray(phases, dtype=float), 1.0))
    if len(ordered) == 0:
        raise IsfError("no samples")
    return float(np.max(np.diff(np.concatenate([ordered, [ordered[0] + 1.0]]))))


def node_function(phases, values, node, at):
    """Sensitivity of NODE at phases AT, from n0's samples by the ring's symmetry."""
    if node not in NODE_LAG:
        raise IsfError(f"unknown ring node {node!r}")
    return on_grid(phases, values, np.asarray(at, dtype=float) - NODE_LAG[node])


def symmetry_error(phases, values, node, node_phases, node_values):
    """Largest miss of NODE's own kicks against n0's function moved by the lag.

    The miss is given as a share of n0's largest magnitude.
    """
    scale = np.max(np.abs(values))
    if scale <= 0:
        raise IsfError("n0's sensitivity is zero everywhere")
    predicted = node_function(phases, values, node, node_phases)
    return float(np.max(np.abs(np.asarray(node_values) - predicted)) / scale)
