# ----------------------------------------------------------------------------
# test_kit.py   kit paths from PDK_ROOT, never from a guessed folder
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.lib import kit, netlist, ngspice, rtl  # noqa: E402


def test_a_kit_path_lies_under_pdk_root():
    path = kit.kit_path("libs.ref", "x.v", environ={"PDK_ROOT": "/kits"})
    assert path == Path("/kits/ihp-sg13g2/libs.ref/x.v")


def test_an_unset_pdk_root_gives_no_path():
    assert kit.kit_path("libs.ref", environ={}) is None
    assert kit.kit_path("libs.ref", environ={"PDK_ROOT": ""}) is None


def test_readers_of_the_kit_fail_without_pdk_root(tmp_path, monkeypatch):
    with pytest.raises(netlist.NetlistError, match="PDK_ROOT"):
        netlist.cell_outputs(None)
    monkeypatch.setattr(rtl, "KIT_VERILOG", None)
    with pytest.raises(rtl.KitError, match="PDK_ROOT"):
        rtl.cell_models(tmp_path)


def test_a_bench_corner_fails_without_pdk_root(tmp_path, monkeypatch):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "tt"),
                        ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "25")):
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit, match="PDK_ROOT"):
        ngspice.Corner()
