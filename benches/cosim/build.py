# ----------------------------------------------------------------------------
# build.py   compile the controller for d_cosim into a run folder
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.lib import rtl  # noqa: E402

HERE    = Path(__file__).resolve().parent
WRAPPER = HERE / "ctrl_cosim.sv"
SUBCKT  = HERE / "ctrl_cosim.spice"
VVP     = "ctrl_cosim.vvp"

GAIN_UNIT   = 3 / 128                       # LSB per cycle of error, one code
DEFAULT_LUT = [80 * m + 40 for m in range(9)]


class BuildError(RuntimeError):
    """Settings the controller cannot take, or a failed compilation."""


def gain_code(lsb_per_cycle, name):
    """Gain code of the controller for a gain in fine LSB per cycle of error."""
    code = round(lsb_per_cycle / GAIN_UNIT)
    if not 0 <= code <= 1023:
        raise BuildError(f"{name} = {lsb_per_cycle} LSB per cycle is outside 0 to 23.98")
    return code


def lut_literal(lut):
    entries = DEFAULT_LUT if lut is None else [int(value) for value in lut]
    if len(entries) != 9 or not all(0 <= value <= 1023 for value in entries):
        raise BuildError(f"the LUT needs nine entries from 0 to 1023, got {lut}")
    word = sum(value << (10 * m) for m, value in enumerate(entries))
    return f"90'h{word:023x}"


def build(folder, preset_band, preset_fine, n_div, ki, kp, lut=None, presets=True):
    """Compile the controller with these settings into FOLDER/ctrl_cosim.vvp.

    KI and KP are in fine LSB per cycle of frequency error, LUT is nine
    entries in 1/256 of a coarse step (None keeps the reset values). With
    PRESETS the loop starts from the preset codes and the written gains.
    Without, it searches the band and measures its gains from enable, and
    the presets and gains are written but unused. Returns the deck lines
    that include the ctrl_cosim subcircuit. The deck must run in FOLDER.
    """
    if not 0 <= preset_band <= 7:
        raise BuildError(f"preset band {preset_band} is outside 0 to 7")
    if not 0 <= preset_fine <= 63:
        raise BuildError(f"preset fine code {preset_fine} is outside 0 to 63")
    if n_div not in (4, 5, 6):
        raise BuildError(f"N = {n_div} is not 4, 5 or 6")
    settings = {
        "PRESET_BAND": str(int(preset_band)),
        "PRESET_FINE": str(int(preset_fine)),
        "N_DIV":       str(int(n_div)),
        "GAIN_KI":     str(gain_code(ki, "ki")),
        "GAIN_KP":     str(gain_code(kp, "kp")),
        "USE_PRESETS": "1" if presets else "0",
        "LUT":         lut_literal(lut),
    }

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-o", str(folder / VVP), "-s", "ctrl_cosim"]
    command += [f"-Pctrl_cosim.{name}={value}" for name, value in settings.items()]
    try:
        sources = rtl.sources(folder / "cells")
    except rtl.KitError as error:
        raise BuildError(str(error)) from error
    command += [str(WRAPPER)] + [str(path) for path in sources]
    log = folder / "ctrl_cosim.log"
    with open(log, "w") as out:
        out.write(" ".join(command) + "\n")
        out.flush()
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BuildError(f"iverilog failed, see {log}")
    return f".include {SUBCKT}\n"
