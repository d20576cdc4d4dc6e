# ----------------------------------------------------------------------------
# closed_form.py   linear frequency loop in the z-domain
# ----------------------------------------------------------------------------

import numpy as np
from scipy import signal

T_REF      = 10e-9      # reference period
GAIN_UNIT  = 3 / 128    # fine LSB per cycle of error, one gain register step
PIPELINE   = 4          # L, the controller's rising edges from a measurement to its code
POINTS     = 4096


class LoopError(ValueError):
    """A loop description that has no meaningful response."""


# ----------------------------------------------------------------------------
# Transfer functions
# ----------------------------------------------------------------------------
# The open loop is G(z) = K z^-(L+1) (Kp + Ki / (1 - z^-1)), where K is the
# change of the measured ratio M per fine LSB (Kdco Tref) and Kp and Ki are
# in fine LSB per cycle of error. Polynomials are in z^-1.

def open_loop(k, ki, kp, delay):
    """Numerator and denominator of G(z) in powers of z^-1."""
    if k <= 0 or ki <= 0 or kp < 0 or delay < 0:
        raise LoopError("the loop needs K > 0, Ki > 0, Kp >= 0 and L >= 0")
    lag = np.zeros(delay + 2)
    lag[-1] = k
    filter_numerator = np.array([kp + ki, -kp])
    numerator = np.convolve(lag, filter_numerator)
    denominator = np.array([1.0, -1.0])
    return numerator, denominator


def closed_loop(k, ki, kp, delay):
    """T(z) = G / (1 + G), from the target ratio N to the measured ratio M."""
    numerator, denominator = open_loop(k, ki, kp, delay)
    size = max(len(numerator), len(denominator))
    numerator = np.pad(numerator, (0, size - len(numerator)))
    denominator = np.pad(denominator, (0, size - len(denominator)))
    return numerator, denominator + numerator


def disturbance_to_code(k, ki, kp, delay):
    """Fine code's answer to a step D added to M: -C z^-(L+1) / (1 + G)."""
    numerator, denominator = open_loop(k, ki, kp, delay)
    _, closed = closed_loop(k, ki, kp, delay)
    return -numerator / k, closed


def stable(k, ki, kp, delay):
    _, denominator = closed_loop(k, ki, kp, delay)
    return bool(np.all(np.abs(np.roots(denominator)) < 1))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def bandwidth(k, ki, kp, delay, t_ref=T_REF):
    """Closed-loop -3 dB frequency in Hz and peaking in dB.

    The -3 dB point is the first frequency where |T| falls below 1/sqrt(2).
    """
    if not stable(k, ki, kp, delay):
        raise LoopError("the closed loop is unstable")
    numerator, denominator = closed_loop(k, ki, kp, delay)
    omega, response = signal.freqz(numerator, denominator, worN=POINTS)
    magnitude = np.abs(response)
    below = np.nonzero(magnitude < 1 / np.sqrt(2))[0]
    if len(below) == 0:
        raise LoopError("the closed loop never falls 3 dB below its DC gain")
    index = below[0]
    low, high = magnitude[index - 1], magnitude[index]
    share = (low - 1 / np.sqrt(2)) / (low - high)
    corner = omega[index - 1] + share * (omega[index] - omega[index - 1])
    peaking = 20 * np.log10(magnitude.max())
    return corner / (2 * np.pi * t_ref), max(peaking, 0.0)


def code_step(k, ki, kp, delay, size, cycles):
    """Fine code deviation in LSB, cycle by cycle, after a step SIZE in M."""
    numerator, denominator = disturbance_to_code(k, ki, kp, delay)
    drive = np.full(cycles, float(size))
    return signal.lfilter(numerator, denominator, drive)


def k_from_kdco(kdco_hz, t_ref=T_REF):
    """Change of M per fine LSB, from the DCO's frequency step per LSB."""
    return kdco_hz * t_ref
