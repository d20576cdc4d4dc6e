# ----------------------------------------------------------------------------
# rtl.py   controller sources with the kit's cell models for Icarus
# ----------------------------------------------------------------------------

import os
import re
import tempfile
from pathlib import Path

from benches.lib.kit import kit_path

ROOT = Path(__file__).resolve().parents[2]
RTL  = ROOT / "rtl"

KIT_VERILOG = kit_path("libs.ref", "sg13g2_stdcell", "verilog")
CELLS = "sg13g2_stdcell.v"
UDP   = "sg13g2_udp.v"

SPECIFY = re.compile(r"^\s*specify\b.*?^\s*endspecify\b[^\n]*\n", re.M | re.S)
DELAYED = re.compile(r"\bdelayed_(\w+)")


class KitError(RuntimeError):
    """The kit's cell models are missing or cannot be read."""


# ----------------------------------------------------------------------------
# Cell models
# ----------------------------------------------------------------------------
# Icarus 13 stops on the kit's specify blocks ("ifnone with an edge-sensitive
# path"). The copy drops them and names each delayed_X net by its pin X,
# which gives the cells their function with no delay. The copy is written to
# a run folder and never committed.

def strip(text):
    """Cell library TEXT with no specify blocks and no delayed nets."""
    stripped = SPECIFY.sub("", text)
    if "specify" in stripped:
        raise KitError("a specify block of the cell models was not removed")
    return DELAYED.sub(r"\1", stripped)


def _write(path, text):
    """Write TEXT to PATH in one step, so that a reader beside never sees half."""
    handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".tmp")
    with os.fdopen(handle, "w") as out:
        out.write(text)
    os.replace(temporary, path)


def cell_models(folder):
    """Icarus copies of the kit's cell models in FOLDER; their two paths."""
    if KIT_VERILOG is None:
        raise KitError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    source = KIT_VERILOG / CELLS
    udp = KIT_VERILOG / UDP
    for path in (source, udp):
        if not path.is_file():
            raise KitError(f"the kit's cell model {path} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / CELLS
    _write(cells, strip(source.read_text()))
    _write(folder / UDP, udp.read_text())
    return [cells, folder / UDP]


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

def rtl_files(rtl=RTL):
    """The controller's SystemVerilog files in RTL, sorted."""
    files = sorted(Path(rtl).glob("*.sv"))
    if not files:
        raise KitError(f"no controller sources in {rtl}")
    return files


def sources(folder, rtl=RTL):
    """The controller's files and the kit's cell models written to FOLDER."""
    return rtl_files(rtl) + cell_models(folder)
