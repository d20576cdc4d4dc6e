# ----------------------------------------------------------------------------
# noise.py   phase noise and jitter of the locked loop by source
# ----------------------------------------------------------------------------
# Phases are in ring cycles, sampled at the reference edges, and densities
# are two-sided in cycles^2/Hz, so L(f) = (2 pi)^2 S(f) and the rms phase over
# [f1, f2] is the square root of 2 times the integral of S.
#
# With theta the ring's excess phase, theta_ring the phase that the ring
# alone would have, q the TDC's error, phi the reference's phase in
# reference cycles and C the fine code, the loop of closed_form.py gives
#
#     (1 - z^-1) theta = K C + (1 - z^-1) theta_ring
#     C                = -z^-(L+1) (Kp + Ki / (1 - z^-1)) (1 - z^-1) (theta + q - N phi)
#
# so that, with G the open loop,
#
#     theta = theta_ring / (1 + G) - G / (1 + G) q + N G / (1 + G) phi.

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import integrate, signal

from model import closed_form
from model.plant import BANDS, FINE_MAX, Parameters, PlantError

T_REF         = closed_form.T_REF
LOW_HZ        = 10e3     # lower integration limit
POINTS        = 4001     # log-spaced offsets between the limits
REFERENCE_DBC = -150.0   # reference floor, the datasheet's assumption
EDGES         = 6        # coarse steps a ring cycle

RANDOM        = ("ring", "tdc", "reference")


class NoiseError(ValueError):
    """Inputs that describe no noise source or no integration range."""


def _positive(name, value, allow_zero=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} is not a number") from None
    if not np.isfinite(value) or value < 0 or (value == 0 and not allow_zero):
        raise NoiseError(f"{name} must be a finite number above zero, not {value}")
    return value


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

@dataclass
class Loop:
    """The locked loop: K = Kdco Tref, Ki and Kp in fine LSB a cycle of error."""

    k:     float
    ki:    float
    kp:    float
    n:     int
    delay: int   = closed_form.PIPELINE
    t_ref: float = T_REF

    def __post_init__(self):
        self.k  = _positive("K", self.k)
        self.ki = _positive("Ki", self.ki)
        self.kp = _positive("Kp", self.kp, allow_zero=True)
        self.n  = int(_positive("N", self.n))
        self.t_ref = _positive("the reference period", self.t_ref)
        if not closed_form.stable(self.k, self.ki, self.kp, self.delay):
            raise closed_form.LoopError("the closed loop is unstable")

    @classmethod
    def locked(cls, parameters, n, band, fine, ki, kp):
        """Loop at the locked code from plant PARAMETERS and the gain registers."""
        if not (0 <= int(band) < len(parameters.period0) and 0 <= int(fine) <= FINE_MAX):
            raise NoiseError(f"code ({band}, {fine}) is out of range")
        kdco = parameters.kdco_hz(band, fine)
        return cls(k=closed_form.k_from_kdco(kdco), n=n,
                   ki=ki * closed_form.GAIN_UNIT, kp=kp * closed_form.GAIN_UNIT)

    @property
    def f_out(self):
        return self.n / self.t_ref

    @property
    def kdco_hz(self):
        return self.k / self.t_ref

    def open_loop(self):
        numerator, denominator = closed_form.open_loop(self.k, self.ki, self.kp, self.delay)
        size = max(len(numerator), len(denominator))
        return (np.pad(numerator, (0, size - len(numerator))),
                np.pad(denominator, (0, size - len(denominator))))


# ----------------------------------------------------------------------------
# Transfers to the output phase
# ----------------------------------------------------------------------------
# Each is (numerator, denominator) in powers of z^-1.

def ring_transfer(loop):
    """1 / (1 + G), a high-pass on the ring's own phase."""
    numerator, denominator = loop.open_loop()
    return denominator, denominator + numerator


def tdc_transfer(loop):
    """-G / (1 + G), a low-pass on the TDC's error."""
    numerator, denominator = loop.open_loop()
    return -numerator, denominator + numerator


def reference_transfer(loop):
    """N G / (1 + G), a low-pass on the reference phase in reference cycles."""
    numerator, denominator = loop.open_loop()
    return loop.n * numerator, denominator + numerator


def power_gain(transfer, frequencies, t_ref=T_REF):
    """|H|^2 at FREQUENCIES in Hz."""
    numerator, denominator = transfer
    _, response = signal.freqz(numerator, denominator, worN=np.asarray(frequencies),
                               fs=1 / t_ref)
    return np.abs(response) ** 2


def _difference_gain(frequencies, t_ref):
    """|1 - z^-1|^2, from a phase increment to the phase."""
    return 4 * np.sin(np.pi * np.asarray(frequencies) * t_ref) ** 2


# ----------------------------------------------------------------------------
# Sources at their points of entry
# ----------------------------------------------------------------------------

def ring_density(frequencies, c, f_out, flicker_corner=0.0, t_ref=T_REF):
    """Free-running ring phase with white and flicker FM.

    The white part grows the timing variance by c a second (sigma_T^2 = c T
    for one period), so the phase increments over a reference cycle are white
    with variance f_out^2 c Tref. Flicker FM multiplies their density by
    1 + fc / f, fc being the 1/f^3 corner. Far below the reference this is
    L(f) = f_out^2 c (1 + fc / f) / f^2.
    """
    c = _positive("the ring's white FM coefficient c", c)
    corner = _positive("the ring's flicker corner", flicker_corner, allow_zero=True)
    frequencies = np.asarray(frequencies, dtype=float)
    increments = f_out ** 2 * c * t_ref * t_ref * (1 + corner / frequencies)
    return increments / _difference_gain(frequencies, t_ref)


def tdc_variance(tap_s, period):
    """Quantisation variance of one phase reading, in cycles^2.

    The residue falls anywhere in the coarse step, each fine code's bin
    takes it in proportion to its width w, and the LUT reads the bin's
    middle, so the variance is sum(w^3) / (12 sum(w)). With equal bins this
    is LSB^2 / 12.
    """
    step = _positive("the ring period", period) / EDGES
    taps = np.asarray(tap_s, dtype=float)
    if taps.ndim != 1 or len(taps) < 2 or not np.all(np.isfinite(taps)) \
            or np.any(np.diff(taps) <= 0):
        raise NoiseError("tap times must be two or more rising numbers")
    bounds = np.concatenate(([0.0], taps[(taps > 0) & (taps < step)], [step]))
    widths = np.diff(bounds)
    seconds = np.sum(widths ** 3) / (12 * np.sum(widths))
    return seconds / period ** 2


def tdc_density(frequencies, tap_s, period, t_ref=T_REF):
    """White TDC error, one reading a reference cycle."""
    variance = tdc_variance(tap_s, period)
    return np.full(np.shape(frequencies), variance * t_ref)


def reference_density(frequencies, floor_dbc=REFERENCE_DBC):
    """Reference phase floor in reference cycles^2/Hz, from L(f) in dBc/Hz."""
    try:
        floor_dbc = float(floor_dbc)
    except (TypeError, ValueError):
        raise NoiseError("the reference floor is not a number") from None
    if not np.isfinite(floor_dbc):
        raise NoiseError("the reference floor must be finite")
    return np.full(np.shape(frequencies), 10 ** (floor_dbc / 10) / (2 * np.pi) ** 2)


def dither_code_rms(dither_jitter_s, loop):
    """rms code deviation in LSB that gives the model's period dither.

    One LSB moves the period by Kdco / f^2 for all N periods of a reference
    cycle, so the rms period deviation is Kdco / f^2 times the code's.
    """
    period_jitter = _positive("the dither's period jitter", dither_jitter_s, allow_zero=True)
    return period_jitter * loop.f_out ** 2 / loop.kdco_hz


def dither_density(frequencies, dither_jitter_s, loop):
    """The code's activity as white rounding of the same rms, as ring phase.

    The model's code dither is a limit cycle, deterministic, with its lines
    somewhere in this band. Spreading its power evenly keeps the code's rms
    and so the period dither, but the phase that it gives depends on where
    the lines really fall, so the figure is an equivalent and stays apart
    from the random sources.
    """
    code = dither_code_rms(dither_jitter_s, loop)
    frequencies = np.asarray(frequencies, dtype=float)
    increments = (loop.k * code) ** 2 * loop.t_ref
    return increments / _difference_gain(frequencies, loop.t_ref)


@dataclass
class Lines:
    """Deterministic phase lines: offsets in Hz, each line's power in cycles^2.

    The power is that of one sideband, so a line sits at (2 pi)^2 power dBc.
    """

    frequencies: np.ndarray
    power:       np.ndarray
    jitter_s:    float

    def dbc(self):
        return dbc(self.power)


def dither_lines(codes, loop, low=LOW_HZ, high=None):
    """The output phase that a record of fine codes in lock gives, as lines.

    The ring's phase moves by K (C - mean C) each reference cycle, the mean
    being the locked frequency. The record's discrete Fourier transform
    splits that phase into lines, and the jitter sums those between the
    limits, which holds exactly for a record of whole limit cycles.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 64 or not np.all(np.isfinite(codes)):
        raise NoiseError("the dither needs a record of 64 or more fine codes")
    low, high = limits(low, high, loop.t_ref)
    phase = loop.k * np.cumsum(codes - codes.mean())
    phase -= phase.mean()
    spectrum = np.fft.rfft(phase) / len(phase)
    frequencies = np.fft.rfftfreq(len(phase), loop.t_ref)
    power = np.abs(spectrum) ** 2
    if len(phase) % 2 == 0:
        power[-1] /= 2
    inside = (frequencies >= low) & (frequencies <= high)
    rms = np.sqrt(2 * np.sum(power[inside]))
    return Lines(frequencies[inside], power[inside], float(rms) / loop.f_out)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def limits(low=LOW_HZ, high=None, t_ref=T_REF):
    """Integration limits in rising order, the upper at most the Nyquist frequency."""
    nyquist = 0.5 / t_ref
    high = nyquist if high is None else high
    low, high = sorted((_positive("an integration limit", low),
                        _positive("an integration limit", high)))
    if low == high:
        raise NoiseError("the integration limits are equal")
    if high > nyquist * (1 + 1e-9):
        raise NoiseError(f"the upper limit {high:.4g} Hz is above the reference's "
                         f"Nyquist frequency {nyquist:.4g} Hz")
    return low, min(high, nyquist)


def offsets(low=LOW_HZ, high=None, t_ref=T_REF, points=POINTS):
    low, high = limits(low, high, t_ref)
    return np.geomspace(low, high, points)


def jitter(frequencies, density, f_out):
    """rms jitter in s over the span of the offsets.

    The rms phase is the square root of 2 times the integral of S, taken in
    ln f, where power laws are smooth.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != density.shape or len(frequencies) < 2:
        raise NoiseError("offsets and densities must be equal arrays of two or more")
    if not np.all(np.isfinite(frequencies)) or frequencies[0] <= 0 \
            or np.any(np.diff(frequencies) <= 0):
        raise NoiseError("offsets must rise from above zero")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("a density is negative or not finite")
    phase = np.sqrt(2 * integrate.trapezoid(density * frequencies, np.log(frequencies)))
    return float(phase) / _positive("the output frequency", f_out)


def ring_period_jitter(c, f_out):
    """rms period jitter of the free-running ring, sigma_T = sqrt(c T)."""
    return float(np.sqrt(_positive("c", c) / _positive("the output frequency", f_out)))


def dbc(density):
    """L(f) in dBc/Hz from a two-sided phase density in cycles^2/Hz."""
    density = np.asarray(density, dtype=float)
    with np.errstate(divide="ignore"):
        return 10 * np.log10((2 * np.pi) ** 2 * density)


# ----------------------------------------------------------------------------
# By source
# ----------------------------------------------------------------------------

@dataclass
class Source:
    name:     str
    density:  np.ndarray   # at the output, cycles^2/Hz two-sided
    jitter_s: float
    random:   bool
    note:     str = ""


@dataclass
class Noise:
    loop:        Loop
    frequencies: np.ndarray
    low:         float
    high:        float
    sources:     dict = field(default_factory=dict)
    dither:      Lines | None = None
    ring_period_jitter_s: float | None = None

    @property
    def total(self):
        """The random sources summed, present only when all three are in."""
        if any(name not in self.sources for name in RANDOM):
            return None
        density = sum(self.sources[name].density for name in RANDOM)
        return Source("total", density, self.integrate(density), True,
                      "ring, TDC and reference")

    def integrate(self, density):
        return jitter(self.frequencies, density, self.loop.f_out)

    def dbc(self, name):
        source = self.total if name == "total" else self.sources[name]
        return dbc(source.density)


def by_source(parameters, ring_c, n, band, fine, ki, kp, ring_flicker_corner=0.0,
              reference_dbc=REFERENCE_DBC, dither_jitter_s=None, dither_lsb=None,
              dither_codes=None, low=LOW_HZ, high=None):
    """Output phase noise and rms jitter of each source at a locked code.

    PARAMETERS are the plant's (tuning and tap times), N the ratio, BAND and
    FINE the locked code, KI and KP the gain registers. RING_C is the ring's
    white FM coefficient c in s (sigma_T^2 = c T) and RING_FLICKER_CORNER its
    1/f^3 corner in Hz, both from the jitter bench. With RING_C None the ring
    and the total are left out. REFERENCE_DBC is the reference's floor in
    dBc/Hz. DITHER_JITTER_S and DITHER_LSB are the model's rms period dither
    and code spread in lock, and DITHER_CODES a record of the fine code in
    lock. Each dither is deterministic and stays apart from the total. Jitter
    is integrated from LOW to HIGH, by default 10 kHz to the reference's
    Nyquist frequency.
    """
    loop = Loop.locked(parameters, n, band, fine, ki, kp)
    low, high = limits(low, high, loop.t_ref)
    frequencies = offsets(low, high, loop.t_ref)
    period = 1 / loop.f_out
    noise = Noise(loop, frequencies, low, high)

    def add(name, transfer, entry, random, note):
        density = power_gain(transfer, frequencies, loop.t_ref) * entry
        noise.sources[name] = Source(name, density, noise.integrate(density), random, note)

    # Ring, high-passed
    if ring_c is not None:
        entry = ring_density(frequencies, ring_c, loop.f_out, ring_flicker_corner, loop.t_ref)
        add("ring", ring_transfer(loop), entry, True,
            f"c = {ring_c:.3g} s, flicker corner {ring_flicker_corner / 1e6:.3g} MHz")
        noise.ring_period_jitter_s = ring_period_jitter(ring_c, loop.f_out)

    # TDC quantisation, low-passed
    entry = tdc_density(frequencies, parameters.tap_s, period, loop.t_ref)
    reading = np.sqrt(tdc_variance(parameters.tap_s, period)) * period
    add("tdc", tdc_transfer(loop), entry, True,
        f"rms reading error {reading * 1e12:.1f} ps")

    # Reference, low-passed and multiplied by N
    entry = reference_density(frequencies, reference_dbc)
    add("reference", reference_transfer(loop), entry, True,
        f"floor {reference_dbc:.0f} dBc/Hz")

    # Code dither, deterministic
    if dither_jitter_s is not None:
        entry = dither_density(frequencies, dither_jitter_s, loop)
        spread = "" if dither_lsb is None else f", spread {dither_lsb} LSB"
        add("dither", ring_transfer(loop), entry, False,
            f"rms code {dither_code_rms(dither_jitter_s, loop):.2f} LSB{spread}")
    if dither_codes is not None:
        noise.dither = dither_lines(dither_codes, loop, low, high)

    return noise


def reference_edge_jitter(floor_dbc=REFERENCE_DBC, low=LOW_HZ, high=None, t_ref=T_REF):
    """rms edge jitter in s of the reference itself, its floor over the limits."""
    low, high = limits(low, high, t_ref)
    density = reference_density(np.array([low, high]), floor_dbc)
    return float(np.sqrt(2 * density[0] * (high - low))) * t_ref


# ----------------------------------------------------------------------------
# Code dither as period jitter
# ----------------------------------------------------------------------------

def _code_record(codes):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 64 or not np.all(np.isfinite(codes)):
        raise NoiseError("the dither needs a record of 64 or more fine codes")
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes > FINE_MAX):
        raise NoiseError(f"a fine code of the record is not a whole number from 0 to {FINE_MAX}")
    return codes.astype(int)


def dither_period_jitter(parameters, band, codes):
    """rms spread in s of the ring's period over a record of fine codes in lock.

    Each reference cycle's code holds the ring at that code's period for
    all N periods of the cycle, so the rms over the codes' periods is the
    rms over the ring's periods. The cycles in which the code changes are
    counted at the new code.
    """
    if not 0 <= int(band) < BANDS:
        raise NoiseError(f"band {band} is out of range")
    codes = _code_record(codes)
    periods = np.array([parameters.period(int(band), code) for code in codes])
    return float(np.std(periods))


# ----------------------------------------------------------------------------
# Budget of the jitter bench
# ----------------------------------------------------------------------------
# The jitter bench writes its inputs and figures to BUDGET_FILE in its run
# folder, and the phase noise plot reads them back. Reading recomputes every
# figure from the inputs, so a file whose figures disagree with its inputs
# fails.

BUDGET_FILE = "noise_budget.json"
MATCH       = 1e-9     # relative agreement of a stored figure on reading
INPUTS      = ("run", "parameters", "ring_frequency", "ring_c", "ring_flicker_corner",
               "n", "band", "fine", "ki", "kp", "codes", "reference_dbc", "low", "high")


def budget(parameters, ring_c, ring_flicker_corner, n, band, fine, ki, kp, codes,
           reference_dbc=REFERENCE_DBC, low=LOW_HZ, high=None):
    """Noise by source at a locked code, and the bench's figures from it.

    The random sources and their root sum of squares are rms jitter over
    the limits. The code dither gives its period jitter from the record's
    codes, its spread, and the rms jitter of its lines over the limits, all
    apart from the random total.
    """
    codes = _code_record(codes)
    result = by_source(parameters, ring_c, n, band, fine, ki, kp,
                       ring_flicker_corner=ring_flicker_corner,
                       reference_dbc=reference_dbc, dither_codes=codes,
                       low=low, high=high)
    figures = {f"loop_{name}_jitter_ps": result.sources[name].jitter_s * 1e12
               for name in RANDOM}
    figures["loop_total_jitter_ps"]    = result.total.jitter_s * 1e12
    figures["dither_period_jitter_ps"] = dither_period_jitter(parameters, band, codes) * 1e12
    figures["dither_lines_jitter_ps"]  = result.dither.jitter_s * 1e12
    figures["dither_lsb"]              = int(codes.max() - codes.min())
    return result, figures


def budget_of(inputs):
    """budget() of an INPUTS record, whose parameters may be a plant's dict."""
    parameters = inputs["parameters"]
    if not isinstance(parameters, Parameters):
        parameters = Parameters(parameters)
    return budget(parameters, inputs["ring_c"], inputs["ring_flicker_corner"], inputs["n"],
                  inputs["band"], inputs["fine"], inputs["ki"], inputs["kp"], inputs["codes"],
                  reference_dbc=inputs["reference_dbc"], low=inputs["low"],
                  high=inputs["high"])


def save_budget(folder, inputs, figures):
    """Write INPUTS (the keys of INPUTS) and FIGURES to FOLDER/BUDGET_FILE."""
    missing = [key for key in INPUTS if key not in inputs]
    if missing:
        raise NoiseError("the budget lacks " + ", ".join(missing))
    record = {key: inputs[key] for key in INPUTS}
    record["codes"] = [int(code) for code in record["codes"]]
    record["figures"] = {key: float(value) for key, value in figures.items()}
    path = Path(folder) / BUDGET_FILE
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


def load_budget(folder):
    """Inputs, noise by source and figures from FOLDER/BUDGET_FILE.

    A missing file, a missing or garbled input, or a stored figure that its
    inputs do not give again raises NoiseError.
    """
    path = Path(folder) / BUDGET_FILE
    try:
        record = json.loads(path.read_text())
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror or error}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise NoiseError(f"{path} is not JSON: {error}") from None
    if not isinstance(record, dict):
        raise NoiseError(f"{path} holds no budget")
    missing = [key for key in INPUTS + ("figures",) if key not in record]
    if missing:
        raise NoiseError(f"{path} lacks " + ", ".join(missing))
    stored = record["figures"]
    if not isinstance(stored, dict) or not isinstance(record["parameters"], dict):
        raise NoiseError(f"{path} holds garbled figures or plant parameters")
    if not isinstance(record["run"], str) or not record["run"]:
        raise NoiseError(f"{path} names no run")
    integers = {key: record[key] for key in ("n", "band", "fine", "ki", "kp")}
    if not all(type(value) is int for value in integers.values()):
        raise NoiseError(f"{path}: N, codes and gains must be whole numbers")
    try:
        inputs = {key: record[key] for key in INPUTS}
        inputs["parameters"] = Parameters(record["parameters"])
        _positive("the ring frequency of the coefficients", record["ring_frequency"])
        result, figures = budget_of(inputs)
    except (PlantError, TypeError, ValueError) as error:
        raise NoiseError(f"{path}: {error}") from None
    for key, value in figures.items():
        try:
            agrees = abs(float(stored[key]) - value) <= MATCH * max(abs(value), 1e-12)
        except (KeyError, TypeError, ValueError):
            raise NoiseError(f"{path} lacks a number for {key}") from None
        if not agrees:
            raise NoiseError(f"{path}: {key} reads {stored[key]} but its inputs give {value}")
    return inputs, result, figures
