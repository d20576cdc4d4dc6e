# ----------------------------------------------------------------------------
# plant.py   ring phase and TDC reading between reference edges
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np

BANDS     = 8
FINE_BITS = 6
FINE_MAX  = 2 ** FINE_BITS - 1
EDGES     = 6
TAPS      = 8
COUNT     = 16
GRID      = 0.1e-9   # phase step, ten to a 1 ns supply edge
DIV_HALF  = 8        # ring cycles between div16 toggles
SYNC      = 2        # ring falling edges through the mux synchroniser


class PlantError(ValueError):
    """Plant parameters that cannot describe a ring and a TDC."""


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

class Parameters:
    """Measured tuning, supply sensitivity, edge spacing and tap times.

    period0[b] and period63[b] are the ring periods of band b at fine codes 0
    and 63, bit_period[k] the period drop when fine bit k alone is set in the
    reference band, supply_v and supply_ratio the frequency against supply
    (ratio to the nominal supply's), edge_phase the six edges e0 to e5 as
    fractions of a cycle from the n0 rise, and tap_s the residues at which
    taps t0 to t7 flip.
    """

    FIELDS = ("corner", "vdd", "reference_band", "period0", "period63",
              "bit_period", "supply_v", "supply_ratio", "edge_phase", "tap_s")

    def __init__(self, values):
        missing = [name for name in self.FIELDS if name not in values]
        if missing:
            raise PlantError("plant parameters lack " + ", ".join(missing))
        self.corner         = str(values["corner"])
        self.vdd            = float(values["vdd"])
        self.reference_band = int(values["reference_band"])
        self.period0        = self._array(values, "period0", BANDS)
        self.period63       = self._array(values, "period63", BANDS)
        self.bit_period     = self._array(values, "bit_period", FINE_BITS)
        self.supply_v       = self._array(values, "supply_v", None)
        self.supply_ratio   = self._array(values, "supply_ratio", len(self.supply_v))
        self.edge_phase     = self._array(values, "edge_phase", EDGES)
        self.tap_s          = self._array(values, "tap_s", TAPS)
        self.source         = values.get("source", "")

        if np.any(self.period63 >= self.period0):
            raise PlantError("a band does not speed up with its fine code")
        if np.any(self.bit_period <= 0):
            raise PlantError("a fine bit does not shorten the period")
        if np.any(np.diff(self.supply_v) <= 0) or np.any(self.supply_ratio <= 0):
            raise PlantError("supply points must rise and ratios be positive")
        if self.edge_phase[0] != 0 or np.any(np.diff(self.edge_phase) <= 0) \
                or self.edge_phase[-1] >= 1:
            raise PlantError("edge phases must rise from 0 within one cycle")
        if np.any(np.diff(self.tap_s) <= 0):
            raise PlantError("tap times must rise")

    @staticmethod
    def _array(values, name, length):
        try:
            array = np.asarray(values[name], dtype=float)
        except (TypeError, ValueError):
            raise PlantError(f"{name} is not a list of numbers") from None
        if array.ndim != 1 or (length is not None and len(array) != length):
            raise PlantError(f"{name} must hold {length} numbers")
        if not np.all(np.isfinite(array)):
            raise PlantError(f"{name} holds a value that is not finite")
        return array

    @classmethod
    def load(cls, path):
        try:
            return cls(json.loads(Path(path).read_text()))
        except json.JSONDecodeError as error:
            raise PlantError(f"{path}: {error}") from None

    def as_dict(self):
        return {"corner": self.corner, "vdd": self.vdd,
                "reference_band": self.reference_band,
                "period0": self.period0.tolist(), "period63": self.period63.tolist(),
                "bit_period": self.bit_period.tolist(),
                "supply_v": self.supply_v.tolist(),
                "supply_ratio": self.supply_ratio.tolist(),
                "edge_phase": self.edge_phase.tolist(), "tap_s": self.tap_s.tolist(),
                "source": self.source}

    # ------------------------------------------------------------------------
    # Tuning
    # ------------------------------------------------------------------------

    def period(self, band, fine):
        """Ring period at the nominal supply.

        The switched capacitance adds to the period, so the period falls
        linearly with the weighted fine bits: T = T0 - (T0 - T63) W(fine) / W(63).
        """
        bits = (int(fine) >> np.arange(FINE_BITS)) & 1
        share = np.dot(bits, self.bit_period) / self.bit_period.sum()
        slow, fast = self.period0[band], self.period63[band]
        return slow - (slow - fast) * share

    def supply_gain(self, vdd):
        """Frequency at supply VDD over the frequency at the nominal supply."""
        return float(np.interp(vdd, self.supply_v, self.supply_ratio))

    def kdco_hz(self, band, fine):
        """Frequency step of one fine LSB around FINE in BAND."""
        low = min(max(int(fine), 0), FINE_MAX - 1)
        return 1 / self.period(band, low + 1) - 1 / self.period(band, low)


# ----------------------------------------------------------------------------
# Supply and drift waveforms
# ----------------------------------------------------------------------------

def constant(value):
    return lambda times: np.full(np.shape(times), float(value))


def piecewise(points):
    """Linear between (time, value) points, held beyond the ends."""
    times, values = (np.asarray(column, dtype=float) for column in zip(*points))
    if np.any(np.diff(times) < 0):
        raise PlantError("waveform times must not fall")
    return lambda at: np.interp(at, times, values)


def droop(vdd, start, depth, length=200e-9, edge=1e-9):
    """A supply step down by DEPTH (a fraction) for LENGTH, with linear EDGEs.

    LENGTH runs between the midpoints of the two edges.
    """
    low = vdd * (1 - depth)
    return piecewise([(start, vdd), (start + edge, low),
                      (start + length, low), (start + length + edge, vdd)])


# ----------------------------------------------------------------------------
# Plant
# ----------------------------------------------------------------------------

class Plant:
    """The ring, its TDC and the mux's DCO side, stepped in time.

    The ring's phase is counted in cycles from an n0 rise. supply(t) gives
    the supply in volts and drift(t) a fractional frequency offset, both
    taking an array of times in seconds.
    """

    def __init__(self, parameters, start_phase=0.0, supply=None, drift=None):
        self.parameters = parameters
        self.supply  = supply or constant(parameters.vdd)
        self.drift   = drift or constant(0.0)
        self.time    = 0.0
        self.phase   = float(start_phase) % 1.0
        self.band    = 0
        self.fine    = FINE_MAX // 2 + 1
        self.enabled = False
        self.bypass  = True
        self.dco_on  = False
        self.sync    = 0
        self.q_held  = 0
        self.t_held  = 0
        self.rises   = []    # n0 rise times, for periods

    # ------------------------------------------------------------------------
    # Inputs from the controller
    # ------------------------------------------------------------------------

    def set_codes(self, band, fine, enabled, bypass):
        if not (0 <= band < BANDS and 0 <= fine <= FINE_MAX):
            raise PlantError(f"code ({band}, {fine}) is out of range")
        self.band, self.fine = int(band), int(fine)
        self.enabled, self.bypass = bool(enabled), bool(bypass)

    def frequency(self, time):
        period = self.parameters.period(self.band, self.fine)
        times = np.array([time])
        gain = self.parameters.supply_gain(self.supply(times)[0])
        return gain * (1 + self.drift(times)[0]) / period

    # ------------------------------------------------------------------------
    # Time step
    # ------------------------------------------------------------------------

    def advance(self, until):
        """Step the ring to time UNTIL; return the div16 edges on the way.

        Each edge is (time, level). A stopped ring holds its phase.
        """
        if until < self.time:
            raise PlantError("time cannot run backwards")
        toggles = []
        if not self.enabled:
            self.time = until
            return toggles
        steps = max(1, int(np.ceil((until - self.time) / GRID - 1e-9)))
        bounds = np.linspace(self.time, until, steps + 1)
        middles = 0.5 * (bounds[:-1] + bounds[1:])
        supply = np.broadcast_to(self.supply(middles), middles.shape)
        drift = np.broadcast_to(self.drift(middles), middles.shape)
        gain = np.interp(supply, self.parameters.supply_v, self.parameters.supply_ratio)
        rates = gain * (1 + drift) / self.parameters.period(self.band, self.fine)
        phases = self.phase + np.concatenate(([0.0], np.cumsum(rates * np.diff(bounds))))

        def crossings(spacing, offset=0.0):
            first = np.floor((phases[0] - offset) / spacing) + 1
            last = np.floor((phases[-1] - offset) / spacing)
            marks = offset + spacing * np.arange(first, last + 1)
            return marks, np.interp(marks, phases, bounds)

        marks, times = crossings(1.0)
        self.rises.extend(times.tolist())
        marks, times = crossings(DIV_HALF)
        toggles = [(float(time), int(round(mark / DIV_HALF)) % 2)
                   for mark, time in zip(marks, times)]
        self._mux(len(crossings(1.0, 0.5)[0]))

        self.phase, self.time = float(phases[-1]), float(until)
        return toggles

    def _mux(self, falls):
        """DCO side of the clock mux, switched through SYNC ring falls."""
        want = not self.bypass
        if want == self.dco_on:
            self.sync = 0
            return
        self.sync += falls
        if self.sync >= SYNC:
            self.dco_on, self.sync = want, 0

    def div16(self):
        return int(np.floor(self.phase / DIV_HALF)) % 2

    # ------------------------------------------------------------------------
    # TDC
    # ------------------------------------------------------------------------

    def levels(self, fraction):
        """p: each edge's after-edge level, high from edge i to edge i + 3."""
        edges = self.parameters.edge_phase
        ends = np.roll(edges, -3)
        width = (ends - edges) % 1.0
        return ((fraction - edges) % 1.0 < width).astype(int)

    def read(self):
        """p, q and t as the TDC gives them for a reference edge now.

        coarse is the last edge passed, the residue runs to the next edge,
        and the count includes the n0 rise that comes after the edge when
        coarse is 1 or more. A stopped ring gives no stop edge, so q and t
        keep their last values.
        """
        edges = np.append(self.parameters.edge_phase, 1.0)
        fraction = self.phase % 1.0
        coarse = int(np.searchsorted(edges, fraction, side="right") - 1)
        p = int(np.dot(self.levels(fraction), 1 << np.arange(EDGES)))
        if self.enabled:
            residue = (edges[coarse + 1] - fraction) / self.frequency(self.time)
            code = int(np.sum(self.parameters.tap_s < residue))
            self.t_held = (1 << code) - 1
            self.q_held = (int(np.floor(self.phase)) + (coarse >= 1)) % COUNT
        return p, self.q_held, self.t_held

    # ------------------------------------------------------------------------
    # Output periods
    # ------------------------------------------------------------------------

    def periods(self, since=0.0):
        """Ring periods that start at or after SINCE, with their start times."""
        rises = np.asarray(self.rises)
        rises = rises[rises >= since]
        return rises[:-1], np.diff(rises)
