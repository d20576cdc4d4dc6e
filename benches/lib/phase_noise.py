# ----------------------------------------------------------------------------
# phase_noise.py   ring phase noise and jitter from sensitivity and noise
# ----------------------------------------------------------------------------
# The impulse sensitivity function method of Hajimiri and Lee, A General
# Theory of Phase Noise in Electrical Oscillators, with its jitter form from
# Hajimiri, Limor and Lee, Jitter and Phase Noise in Ring Oscillators.
#
# A charge q injected into a node at phase x moves the oscillator's phase by
#     delta_phi = Gamma(x) q / q_max = h(x) q,
# so h = Gamma / q_max is what the kicks measure, in rad per coulomb. A noise
# current whose one-sided density follows the cycle, S(x) = S0 alpha(x)^2,
# acts as a stationary source S0 through Gamma_eff(x) = Gamma(x) alpha(x).
# Every average below runs over equally spaced phases of one cycle, and all
# densities are one-sided, as .noise gives them.

import numpy as np
from scipy import integrate

TWO_PI = 2 * np.pi


class PhaseNoiseError(ValueError):
    """Sensitivities or densities that cannot give a phase noise."""


def _check(h, density, name):
    h = np.asarray(h, dtype=float)
    density = np.asarray(density, dtype=float)
    if density.ndim != 2 or density.shape[1] < 2:
        raise PhaseNoiseError(f"{name} must be sources by phases")
    try:
        h = np.broadcast_to(h, density.shape)
    except ValueError:
        raise PhaseNoiseError(f"{name} and its sensitivity differ in shape") from None
    if not (np.all(np.isfinite(h)) and np.all(np.isfinite(density))):
        raise PhaseNoiseError(f"{name} or its sensitivity holds values that are not numbers")
    if np.any(density < 0):
        raise PhaseNoiseError(f"{name} holds a negative density")
    return h, density


# ----------------------------------------------------------------------------
# White noise, the 1/f^2 region
# ----------------------------------------------------------------------------

def white_coefficient(h, white, frequency):
    """Jitter growth c in s, with sigma_T^2 = c T, from white current noise.

    Each source s with one-sided density W_s(x) (A^2/Hz) at phase x diffuses
    the phase by
        sigma_phi^2(tau) = mean_x(Gamma_eff^2) W0 tau / (2 q_max^2)
                         = mean_x(h^2 W_s) tau / 2,
    and independent sources add. The timing error is phi / w0, so
        c = sum_s mean_x(h^2 W_s) / (2 w0^2).
    H and WHITE are (sources, phases); H may also be one row for all.
    """
    h, white = _check(h, white, "white density")
    if frequency <= 0:
        raise PhaseNoiseError("frequency must be positive")
    omega = TWO_PI * frequency
    return float(np.sum(np.mean(h ** 2 * white, axis=1)) / (2 * omega ** 2))


# ----------------------------------------------------------------------------
# Flicker noise, the 1/f^3 region
# ----------------------------------------------------------------------------

def flicker_coefficient(h, flicker, frequency):
    """Flicker coefficient c_f in s Hz, with L(f) = f0^2 c_f / f^3 alone.

    Flicker density K_s(x) / f near the carrier reaches the phase through
    the mean of Gamma_eff, Gamma_eff,dc = mean_x(Gamma sqrt(K_s / K0)), as
        L(df) = Gamma_eff,dc^2 K0 / (2 q_max^2 dw^2 df)
              = mean_x(h sqrt(K_s))^2 / (2 dw^2 df),
    which is the form (c0^2 / 8) with c0 = 2 Gamma_dc of the method. With
    L(df) = f0^2 c_f / df^3 this gives
        c_f = sum_s mean_x(h sqrt(K_s))^2 / (2 w0^2).
    FLICKER holds K_s(x) in A^2, the density times the frequency.
    """
    h, flicker = _check(h, flicker, "flicker coefficient")
    if frequency <= 0:
        raise PhaseNoiseError("frequency must be positive")
    omega = TWO_PI * frequency
    return float(np.sum(np.mean(h * np.sqrt(flicker), axis=1) ** 2) / (2 * omega ** 2))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def phase_noise(c, c_f, frequency, offset):
    """Single-sideband phase noise L(offset) in 1/Hz.

    A phase that diffuses as sigma_phi^2 = w0^2 c tau has the one-sided
    density S_phi = 2 f0^2 c / f^2, and L = S_phi / 2, so
        L(df) = f0^2 (c / df^2 + c_f / df^3).
    """
    offset = np.asarray(offset, dtype=float)
    if c < 0 or c_f < 0 or frequency <= 0 or np.any(offset <= 0):
        raise PhaseNoiseError("coefficients must not be negative, frequencies positive")
    return frequency ** 2 * (c / offset ** 2 + c_f / offset ** 3)


def flicker_corner(c, c_f):
    """Offset where the 1/f^3 and 1/f^2 terms are equal, c_f / c, in Hz."""
    if c <= 0 or c_f < 0:
        raise PhaseNoiseError("the white coefficient must be positive")
    return c_f / c


def period_jitter(c, c_f, frequency, low):
    """Rms period jitter in s, white and flicker, flicker counted above LOW.

    One period's error is the phase difference over T, so
        sigma_T^2 = (1 / w0^2) integral S_phi(f) 4 sin^2(pi f T) df,
    which gives exactly c T for the white term. The flicker term
        (2 c_f / pi^2) integral from LOW of sin^2(pi f T) / f^3 df
    grows as the log of 1 / LOW, so LOW must be named with the figure.
    """
    if c < 0 or c_f < 0 or frequency <= 0 or not 0 < low < frequency / np.pi:
        raise PhaseNoiseError("coefficients must not be negative, 0 < low < f0 / pi")
    period = 1 / frequency
    start = np.pi * low * period

    # sin^2(x) / x^3 from x = pi LOW T, to 1e4 and the tail beyond
    edges = np.concatenate([np.geomspace(start, 1.0, 40)[:-1],
                            np.arange(1.0, 1e4 + 1.0, np.pi)])
    total = 0.0
    for a, b in zip(edges[:-1], edges[1:]):
        part, _ = integrate.quad(lambda x: np.sin(x) ** 2 / x ** 3, a, b)
        total += part
    total += 1 / (4 * edges[-1] ** 2)
    flicker = 2 * c_f / np.pi ** 2 * (np.pi * period) ** 2 * total
    return float(np.sqrt(c * period + flicker))


def gamma_figures(h, q_max):
    """Rms and mean of Gamma = h q_max over equally spaced phases."""
    gamma = np.asarray(h, dtype=float) * q_max
    if gamma.ndim != 1 or len(gamma) < 2 or q_max <= 0:
        raise PhaseNoiseError("Gamma needs a row of samples and a positive q_max")
    return float(np.sqrt(np.mean(gamma ** 2))), float(np.mean(gamma))


def effective_gamma(gamma, density):
    """Rms and mean of Gamma_eff = Gamma alpha, alpha^2 = S(x) / max S.

    GAMMA and DENSITY are rows over the same equally spaced phases. The
    noise's own modulation then lives in Gamma_eff, with S0 = max S.
    """
    gamma   = np.asarray(gamma, dtype=float)
    density = np.asarray(density, dtype=float)
    if gamma.shape != density.shape or gamma.ndim != 1 or len(gamma) < 2:
        raise PhaseNoiseError("Gamma and the density must be rows of equal length")
    if np.any(density < 0) or np.max(density) <= 0:
        raise PhaseNoiseError("the density must be positive somewhere and never negative")
    effective = gamma * np.sqrt(density / np.max(density))
    return float(np.sqrt(np.mean(effective ** 2))), float(np.mean(effective))


def held_density(sigma, hold):
    """One-sided low-frequency density of random values held HOLD each.

    Over a time tau the values add to a charge of variance sigma^2 hold tau,
    which white noise of one-sided density S gives as S tau / 2.
    """
    if sigma < 0 or hold <= 0:
        raise PhaseNoiseError("a held random source needs sigma >= 0 and hold > 0")
    return 2 * sigma ** 2 * hold
