# ----------------------------------------------------------------------------
# loop.py   model runs that the loop and fine-line benches call
# ----------------------------------------------------------------------------

import numpy as np

from model import runner
from model.harness import T_REF
from model.plant import BANDS, EDGES, FINE_BITS, Parameters

CAL_KI = 160     # gain registers of the calibration plant's loop, 3.75 LSB a cycle
CAL_KP = 80
CAL_SPAN = 0.08  # fine span of the calibration plant, each side of the target


def trajectory(parameters, n, preset, ki, kp, lut, start_phase, cycles, folder,
               name="fine_codes"):
    """Fine code, lock flag and freeze at each reference cycle from presets.

    PARAMETERS are plant Parameters (or their dict), PRESET (band, fine),
    KI and KP in register units, LUT the nine entries, START_PHASE the
    ring's phase in cycles at enable. Returns the run's record, with the
    time of the enable edge.
    """
    if isinstance(parameters, Parameters):
        parameters = parameters.as_dict()
    return runner.simulate("model.runs:trajectory", {
        "parameters": parameters, "n": int(n), "preset": [int(preset[0]), int(preset[1])],
        "ki": int(ki), "kp": int(kp), "lut": [int(entry) for entry in lut],
        "start_phase": float(start_phase), "cycles": int(cycles)},
        folder, name)


def fine_codes(parameters, n, preset, ki, kp, lut, start_phase, cycles, folder):
    """Fine code at each reference cycle of the N start from presets.

    Returns the codes and the time of the enable edge.
    """
    result = trajectory(parameters, n, preset, ki, kp, lut, start_phase, cycles, folder)
    return result["fine"], result["enable"]


def calibration_plant(tap_s, n, vdd=1.2):
    """An ideal ring at N times the reference with the given tap times.

    Every band is centred on the target so the preset lock is immediate,
    and the six edges are equally spaced.
    """
    period = T_REF / n
    return Parameters({
        "corner": "calibration", "vdd": vdd, "reference_band": 0,
        "period0":  [period * (1 + CAL_SPAN)] * BANDS,
        "period63": [period * (1 - CAL_SPAN)] * BANDS,
        "bit_period": [2.0 ** bit for bit in range(FINE_BITS)],
        "supply_v": [vdd * 0.9, vdd * 1.1], "supply_ratio": [1.0, 1.0],
        "edge_phase": [index / EDGES for index in range(EDGES)],
        "tap_s": [float(tap) for tap in tap_s]})


def calibrated_lut(tap_s, coarse_step_s, folder, n=None):
    """LUT entries that the controller's own calibration reads back.

    The ring locks at N times the reference, so its coarse step is
    Tref / (6 N). N is taken as the ratio nearest to COARSE_STEP_S, and the
    tap times are scaled by the ratio of the two steps, so the LUT holds
    the taps as fractions of COARSE_STEP_S. Returns the entries and the
    status word.
    """
    tap_s = np.asarray(tap_s, dtype=float)
    if not coarse_step_s > 0:
        raise ValueError("the coarse step must be positive")
    if n is None:
        n = int(round(T_REF / (EDGES * coarse_step_s)))
    if n not in (4, 5, 6):
        raise ValueError(f"a coarse step of {coarse_step_s * 1e12:.0f} ps is "
                         "outside the ring's range")
    scale = T_REF / (EDGES * n) / coarse_step_s
    parameters = calibration_plant(tap_s * scale, n)
    result = runner.simulate("model.runs:calibration", {
        "parameters": parameters.as_dict(), "n": n, "preset": [0, 32],
        "ki": CAL_KI, "kp": CAL_KP}, folder, "calibration")
    return result["lut"], result["status"]
