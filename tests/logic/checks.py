# ----------------------------------------------------------------------------
# checks.py   measurements behind the logic bench's verdicts
# ----------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np

from model.plant import piecewise

UNITS_PER_CYCLE = 1536      # decoder phase and error unit, 1/1536 ring cycle
UNITS_PER_STEP  = 256       # LUT unit, 1/256 of a coarse step
CODES           = 9         # thermometer codes 0 to 8
REFERENCE       = 10e-9     # reference period
EDGE            = 1e-9      # supply edge


class CheckError(ValueError):
    """An input that a measurement cannot use."""


# ----------------------------------------------------------------------------
# Flags
# ----------------------------------------------------------------------------

def flags(samples):
    """SAMPLES as an integer array of 0 and 1, refusing anything else."""
    values = np.asarray(list(samples))
    if values.size == 0:
        raise CheckError("no samples")
    if not np.isin(values, (0, 1)).all():
        raise CheckError("a flag sample is neither 0 nor 1")
    return values.astype(int)


def first_rise(samples, hold=1):
    """First index from which the flag stays 1 for HOLD samples, or None."""
    values = flags(samples)
    run = 0
    for index, value in enumerate(values):
        run = run + 1 if value else 0
        if run == hold:
            return index - hold + 1
    return None


def longest_run(samples):
    """Length of the longest run of 1 in the flag."""
    longest = run = 0
    for value in flags(samples):
        run = run + 1 if value else 0
        longest = max(longest, run)
    return longest


def edges(samples):
    """Indices at which the flag rises from 0 to 1."""
    values = flags(samples)
    return [int(i) for i in np.flatnonzero(np.diff(values) == 1) + 1]


# ----------------------------------------------------------------------------
# Ring phase and frequency
# ----------------------------------------------------------------------------

def phases(values):
    """Unwrapped ring phases in cycles at successive reference edges."""
    phase = np.asarray(list(values), dtype=float)
    if phase.size < 2:
        raise CheckError("fewer than two phase samples")
    if not np.isfinite(phase).all():
        raise CheckError("a phase sample is not finite")
    if (np.diff(phase) < 0).any():
        raise CheckError("the ring phase runs backwards")
    return phase


def per_cycle_error(values, n_div):
    """The plant's own error N - M at each reference cycle, in decoder units."""
    return (n_div - np.diff(phases(values))) * UNITS_PER_CYCLE


def frequency_error_ppm(values, n_div):
    """Mean ring frequency against N times the reference, in ppm, signed."""
    phase = phases(values)
    mean = (phase[-1] - phase[0]) / (phase.size - 1)
    return (mean / n_div - 1.0) * 1e6


# ----------------------------------------------------------------------------
# Fine line
# ----------------------------------------------------------------------------
# Thermometer code m means that the residue lies between tap m and tap m + 1
# (tap 0 at no delay). The LUT gives each code the midpoint of its interval
# as a share of the coarse step, so only codes whose interval starts inside
# the step have an entry to check. Residues are never below zero, so each
# interval is cut at zero. On the extracted line the first tap decides a few
# ps before start, so code 0 is never read, and its entry is zero, as the
# calibration writes for a code with no hits.

def tap_times(taps, step):
    """The eight tap times as an array, checked against the coarse step."""
    times = np.asarray(list(taps), dtype=float)
    if times.size != CODES - 1:
        raise CheckError(f"{times.size} tap times, expected {CODES - 1}")
    if not np.isfinite(times).all() or not math.isfinite(step) or step <= 0:
        raise CheckError("a tap time or the coarse step is not a positive number")
    if (np.diff(times) <= 0).any():
        raise CheckError("tap times do not rise")
    if times[1] <= 0:
        raise CheckError("more than the first tap decides at or before zero")
    return times


def reachable(times):
    """Bounds of the residue intervals of codes 0 to 8, cut at zero."""
    return np.concatenate(([0.0], np.maximum(times, 0.0), [np.inf]))


def expected_lut(taps, step):
    """Code-density LUT entries of the codes inside the coarse step, by code."""
    bounds = reachable(tap_times(taps, step))
    entries = {}
    for code in range(CODES):
        low, high = bounds[code], min(bounds[code + 1], step)
        if low < step:
            entries[code] = UNITS_PER_STEP * (low + high) / 2 / step
    return entries


def fine_lsb(taps, step):
    """One fine-line code, the mean tap interval, in LUT units at the coarse STEP."""
    times = tap_times(taps, step)
    return UNITS_PER_STEP * (times[-1] - times[0]) / (CODES - 2) / step


def widest_code(taps, step):
    """The widest tap interval that starts inside the coarse step, in LUT units.

    A per-cycle error is the difference of two readings, each within half its
    own code of the truth, so it is within the widest code of the truth.
    """
    bounds = reachable(tap_times(taps, step))
    widths = [min(bounds[k + 1], step) - bounds[k]
              for k in range(CODES - 1) if bounds[k] < step]
    return UNITS_PER_STEP * max(widths) / step


def lut_misfit(readback, taps, step):
    """(worst distance, code) of the read-back LUT from the expected entries."""
    expected = expected_lut(taps, step)
    entries = list(readback)
    if len(entries) != CODES:
        raise CheckError(f"{len(entries)} LUT entries, expected {CODES}")
    worst, code = -1.0, None
    for index, value in expected.items():
        distance = abs(entries[index] - value)
        if distance > worst:
            worst, code = distance, index
    return worst, code


# ----------------------------------------------------------------------------
# Registers and monitor
# ----------------------------------------------------------------------------

def signed16(word):
    """A 16-bit register word as a signed number."""
    if not 0 <= word < 1 << 16:
        raise CheckError(f"register word {word} is not 16 bits")
    return word - (1 << 16) if word & 0x8000 else word


def monitor_misfit(low, high, errors):
    """Largest distance of the monitor's minimum and maximum from the plant's."""
    values = np.asarray(list(errors), dtype=float)
    if values.size == 0:
        raise CheckError("no plant errors")
    if low > high:
        raise CheckError("the monitor's minimum is above its maximum")
    return max(abs(low - values.min()), abs(high - values.max()))


# ----------------------------------------------------------------------------
# Disturbances
# ----------------------------------------------------------------------------
# Supply and drift waveforms take an array of times in seconds, as the
# model's plant calls them.

def step(nominal, depth, start, edge=EDGE):
    """A lasting supply step by DEPTH (a share, up when positive)."""
    return piecewise([(start, nominal), (start + edge, nominal * (1 + depth))])


def ramp(peak, rate, start):
    """Up to +PEAK, down to -PEAK and back, at RATE a second, from START."""
    rise = peak / rate
    shape = piecewise([(start, 0.0), (start + rise, peak),
                       (start + 3 * rise, -peak), (start + 4 * rise, 0.0)])
    return shape, int(math.ceil(4 * rise / REFERENCE - 1e-6))


def depth_for_error(gain, nominal, share, deepest=0.3):
    """Supply drop (a share) that slows the ring by SHARE, by bisection.

    GAIN(vdd) is the ring's frequency against supply, relative to any base.
    """
    base = gain(nominal)
    if not 0 < share < 1 - gain(nominal * (1 - deepest)) / base:
        raise CheckError(f"no supply drop up to {deepest:.0%} slows the ring "
                         f"by {share:.1%}")
    low, high = 0.0, deepest
    for _ in range(60):
        middle = (low + high) / 2
        slowed = 1 - gain(nominal * (1 - middle)) / base
        low, high = (middle, high) if slowed < share else (low, middle)
    return (low + high) / 2


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

class Verdict:
    """One scenario's pass condition, the figures it checked and the result.

    The record's own figure is the first failed check, or the first check
    where all passed.
    """

    def __init__(self, name, condition):
        self.name      = name
        self.condition = condition
        self.checks    = []
        self.failures  = []
        self.notes     = []

    def check(self, figure, value, passed, limit=""):
        self.checks.append((figure, value, bool(passed), limit))
        return bool(passed)

    def note(self, text):
        self.notes.append(text)

    def fail(self, reason):
        self.failures.append(reason)

    @property
    def passed(self):
        return (bool(self.checks) and not self.failures
                and all(ok for _, _, ok, _ in self.checks))

    def record(self):
        shown = next((c for c in self.checks if not c[2]),
                     self.checks[0] if self.checks else (None, None, False, ""))
        figure, value, _, limit = shown
        return {"name": self.name, "condition": self.condition,
                "figure": figure, "value": value, "limit": limit,
                "checks": [list(c) for c in self.checks],
                "passed": self.passed, "failures": self.failures,
                "notes": self.notes}

    def write(self, path):
        with open(path, "a") as out:
            out.write(json.dumps(self.record(), default=float) + "\n")


def read_verdicts(path):
    """Verdict records of a results file by scenario name."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
            name, passed = record["name"], record["passed"]
        except (ValueError, KeyError, TypeError):
            raise CheckError(f"{path} line {number} is not a verdict")
        if not isinstance(passed, bool) or not isinstance(name, str):
            raise CheckError(f"{path} line {number} is not a verdict")
        if name in found:
            raise CheckError(f"{path} holds two verdicts for {name}")
        found[name] = record
    return found
