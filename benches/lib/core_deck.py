# ----------------------------------------------------------------------------
# core_deck.py   analog top deck lines and ring codes
# ----------------------------------------------------------------------------

import numpy as np

from benches.lib import tuning
from benches.lib.ngspice import ROOT
from benches.lib.wave import WaveError

REF_PERIOD = 10e-9      # 100 MHz reference
REF_EDGE   = 0.5e-9     # pad edge, 0 to 100 %
REF_DELAY  = 3e-9       # first reference edge
PAD_R      = 50         # source impedance of the pad
PAD_C      = "2p"       # pad, protection and input wiring
PIN_C      = "5f"       # controller input pin and its wire, estimate
LANE_C     = "0.5p"     # lane load, near and far capacitance
LANE_R     = 50         # lane load, series resistance

MIDDLE     = 32         # fine code of the band scan
LSB_GUESS  = 0.003      # fine step as a share of frequency, for the first guess
NEAR       = (-8, -3, 3, 8)

OUTPUTS = ("p0 p1 p2 p3 p4 p5 q0 q1 q2 q3 "
           "t0 t1 t2 t3 t4 t5 t6 t7 ref_ck div16 dco_on").split()


# ----------------------------------------------------------------------------
# Deck lines
# ----------------------------------------------------------------------------

def includes(corner):
    """Corner models, listed cells, kit cells and the analog top."""
    return (corner.preamble()
            + f".include {ROOT / 'circuits' / 'ring_wire.spice'}\n"
            + f".include {ROOT / 'circuits' / 'rumflo_core.spice'}\n")


def top(corner, ramp=None):
    """Supplies, pad reference, the analog top, its output and lane loads.

    With RAMP the supplies rise from zero over that time.
    """
    supply = corner.vdd if ramp is None else f"pwl(0 0 {ramp} {corner.vdd})"
    drawn = int(tuning.dco_drawn(corner.netlist))
    high = REF_PERIOD / 2 - REF_EDGE
    loads = "\n".join(f"cpin_{net:<6} {net:<6} 0 {PIN_C}" for net in OUTPUTS)
    return f"""
* supplies
vdd      vdd      0  {supply}
vddl     vddl     0  {supply}

* reference pad
vref     ref_src  0  pulse(0 {corner.vdd} {REF_DELAY} {REF_EDGE} {REF_EDGE} {high} {REF_PERIOD})
rpad     ref_src  ref_in  {PAD_R}
cpad     ref_in   0  {PAD_C}

* analog top
xcore    ref_in en_in band_in0 band_in1 band_in2
+        fine_in0 fine_in1 fine_in2 fine_in3 fine_in4 fine_in5
+        ck_byp sel rst_n lane
+        p0 p1 p2 p3 p4 p5 q0 q1 q2 q3
+        t0 t1 t2 t3 t4 t5 t6 t7
+        ref_ck div16 dco_on vdd vddl 0  rumflo_core  drawn={drawn}

* lane load
clane1   lane     0  {LANE_C}
rlane    lane     lane_far  {LANE_R}
clane2   lane_far 0  {LANE_C}

* controller inputs
{loads}
"""


# ----------------------------------------------------------------------------
# Ring codes for a target frequency
# ----------------------------------------------------------------------------

def nearest_band(table, target_hz):
    """Band whose middle code runs nearest TARGET_HZ, by frequency ratio."""
    mids = {band: hz for (band, fine), hz in table.items() if fine == MIDDLE}
    if not mids:
        raise WaveError(f"no band was measured at fine code {MIDDLE}")
    return min(mids, key=lambda band: abs(np.log(mids[band] / target_hz)))


def first_guess(middle_hz, target_hz):
    """Fine code that a nominal fine step predicts for TARGET_HZ."""
    code = MIDDLE + np.log(target_hz / middle_hz) / np.log1p(LSB_GUESS)
    return int(round(min(max(code, 0), tuning.FINE_MAX)))


def locked_code(table, band, target_hz):
    """Fine code of BAND that gives TARGET_HZ, and the fine step there in Hz.

    The code is interpolated between the measured codes, and the step is the
    slope of the two measured codes that bracket it.
    """
    fines, freqs = tuning.band_row(table, band)
    if np.any(np.diff(freqs) <= 0):
        raise WaveError(f"band {band} is not monotonic in fine code")
    if not freqs[0] <= target_hz <= freqs[-1]:
        raise WaveError(f"band {band} does not reach {target_hz / 1e9:.4f} GHz "
                        f"between codes {fines[0]:.0f} and {fines[-1]:.0f}")
    code = float(np.interp(target_hz, freqs, fines))
    upper = min(int(np.searchsorted(fines, code, side="right")), len(fines) - 1)
    lower = upper - 1
    step_hz = (freqs[upper] - freqs[lower]) / (fines[upper] - fines[lower])
    return code, step_hz


def tune(corner, target_hz, name, decks=1):
    """Band and fine code for TARGET_HZ from the corner's own DCO runs.

    One run measures the middle code of every band and picks the band, and a
    second run measures four codes around the first guess, which give the
    code and the local fine step. Each run's codes are dealt over DECKS
    decks side by side. Returns the table, band, code and step.
    """
    middles = [(band, MIDDLE) for band in range(tuning.BANDS)]
    table = tuning.measure_beside(corner, middles, corner.folder, decks,
                                  name=f"{name}_bands")
    band = nearest_band(table, target_hz)
    guess = first_guess(table[(band, MIDDLE)], target_hz)
    near = sorted({min(max(guess + offset, 0), tuning.FINE_MAX) for offset in NEAR}
                  - {MIDDLE})
    table.update(tuning.measure_beside(corner, [(band, fine) for fine in near],
                                       corner.folder, decks, name=f"{name}_near"))
    locked, step_hz = locked_code(table, band, target_hz)
    return table, band, locked, step_hz
