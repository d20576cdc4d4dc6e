# ----------------------------------------------------------------------------
# tdc_read.py   TDC reads decoded as the controller decodes them
# ----------------------------------------------------------------------------
# The loop bench's count check and the reads bench both decode through this
# file, so a change of the decoder's rule is made here once.

import numpy as np

from benches.lib.wave import WaveError, crossings
from model.plant import COUNT, EDGES

HALF = 0.5       # largest miss of an agreeing phase step, in ring cycles


# ----------------------------------------------------------------------------
# Levels at the read
# ----------------------------------------------------------------------------

def logic_levels(time, bits, level, count, name):
    """COUNT bit waveforms BITS, least significant first, as levels above LEVEL."""
    time = np.asarray(time, dtype=float)
    levels = []
    for bit in bits:
        bit = np.asarray(bit, dtype=float)
        if bit.shape != time.shape or not np.all(np.isfinite(bit)):
            raise WaveError(f"a bit of {name} is garbled or differs in length from time")
        levels.append(bit > level)
    if len(levels) != count:
        raise WaveError(f"{name} needs {count} bits, {len(levels)} given")
    return levels


def sample_index(time, instant):
    """Index of the last sample at or before INSTANT."""
    return max(int(np.searchsorted(time, instant, side="right")) - 1, 0)


def bits_at(levels, index):
    """The levels of each bit at sample INDEX, as a list of 0 and 1."""
    return [int(bit[index]) for bit in levels]


def word(bits):
    """Unsigned value of BITS, least significant first."""
    return sum(bit << weight for weight, bit in enumerate(bits))


def read_instants(time, ref, level, start, stop):
    """Each fall of REF between START and STOP, after the reference rise before it.

    Returns (rise, read) pairs. A fall with no rise before it is left out.
    """
    ref_rises = crossings(time, ref, level, "rise")
    reads = crossings(time, ref, level, "fall")
    reads = reads[(reads >= start) & (reads <= stop)]
    pairs = []
    for read in reads:
        earlier = ref_rises[ref_rises < read]
        if len(earlier):
            pairs.append((float(earlier[-1]), float(read)))
    return pairs


# ----------------------------------------------------------------------------
# Decode
# ----------------------------------------------------------------------------

def coarse_code(p):
    """Coarse code of six arbiter levels P (edge 0 first), as the decoder reads it.

    The code is the lowest i with p[i] high and p[i + 1] low, circularly. A p
    with no such end, all high or all low, is garbled.
    """
    for i in range(EDGES):
        if p[i] and not p[(i + 1) % EDGES]:
            return i
    raise WaveError(f"arbiter levels {p} hold no run end")


def count_offset(c):
    """Ring rises that q holds beyond the count, for coarse code C."""
    return int(c != 0)  # mirrors count = q - (coarse != 0) in rtl/phase_decoder.sv


def coarse_phase(q, c):
    """Ring phase in cycles of count Q and coarse code C, the fine share left out."""
    return (q - count_offset(c)) % COUNT + (c + 1) / EDGES


def fine_code(t):
    """Fine code of tap levels T, the number of taps passed."""
    return sum(int(bool(tap)) for tap in t)


def thermometer(t):
    """True where tap levels T (tap 0 first) hold ones from tap 0 up, then zeros."""
    ones = fine_code(t)
    return all(t[:ones]) and not any(t[ones:])


# ----------------------------------------------------------------------------
# Ring's own phase
# ----------------------------------------------------------------------------

def ring_phase(rises, instant):
    """Ring phase in cycles at INSTANT, counting n0 RISES, between two rises."""
    after = int(np.searchsorted(rises, instant, side="right"))
    if after == 0 or after == len(rises):
        raise WaveError("a reference edge lies outside the ring's rises")
    first, second = rises[after - 1], rises[after]
    return after + (instant - first) / (second - first)


# ----------------------------------------------------------------------------
# Step comparison
# ----------------------------------------------------------------------------

def step_misses(phases, ring_phases):
    """Miss of each decoded phase step against the ring's own step, in cycles.

    PHASES are the decoded reads and RING_PHASES the ring's phase at each
    read's reference rise. The decoded step is taken modulo COUNT, so each
    miss is wrapped into -COUNT/2 to COUNT/2. A step into or out of a read
    that did not decode (None) gives None.
    """
    if len(phases) != len(ring_phases):
        raise WaveError("the reads and the ring's phases differ in number")
    misses = []
    for before, after, ring_before, ring_after in zip(phases[:-1], phases[1:],
                                                      ring_phases[:-1], ring_phases[1:]):
        if before is None or after is None:
            misses.append(None)
            continue
        miss = (after - before) - (ring_after - ring_before)
        misses.append((miss + COUNT / 2) % COUNT - COUNT / 2)
    return misses


def wrong_steps(phases, ring_phases):
    """Steps that miss the ring's own by more than HALF, and the steps compared."""
    misses = [miss for miss in step_misses(phases, ring_phases) if miss is not None]
    return sum(int(abs(miss) > HALF) for miss in misses), len(misses)


# ----------------------------------------------------------------------------
# Capture
# ----------------------------------------------------------------------------

def capture_delays(captures, ref_rises, reads):
    """Delay of the last capture after each reference rise, up to its read.

    A read with no capture between its reference rise and itself gives None,
    a count read before it was captured.
    """
    delays = []
    for read in reads:
        earlier = ref_rises[ref_rises < read]
        if len(earlier) == 0:
            continue
        inside = captures[(captures > earlier[-1]) & (captures <= read)]
        delays.append(float(inside[-1] - earlier[-1]) if len(inside) else None)
    return delays
