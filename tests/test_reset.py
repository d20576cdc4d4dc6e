# ----------------------------------------------------------------------------
# test_reset.py   known answers for the reset test's unknown-bit count
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import reset  # noqa: E402
from benches.lib import rtl  # noqa: E402

CASES = ROOT / "tests" / "cases" / "reset"


def count(name, folder):
    source = CASES / name
    return reset.unknown_bits([source], source, folder)


def test_three_bits_never_reset(tmp_path):
    assert count("three_unknown.sv", tmp_path) == 3


def test_every_output_reset(tmp_path):
    assert count("all_reset.sv", tmp_path) == 0


def test_bit_unknown_before_the_first_edge(tmp_path):
    assert count("late_release.sv", tmp_path) == 1


def test_controller_has_no_unknown_output(tmp_path):
    sources = rtl.sources(tmp_path / "cells")
    assert reset.unknown_bits(sources, ROOT / "rtl" / "rumflo_ctrl.sv", tmp_path) == 0


def test_garbled_port_list_fails(tmp_path):
    with pytest.raises(reset.ResetError, match="unreadable port line"):
        count("garbled_port.sv", tmp_path)


def test_missing_top_fails(tmp_path):
    with pytest.raises(reset.ResetError, match="missing"):
        count("no_such_top.sv", tmp_path)


def test_failed_compilation_fails(tmp_path):
    broken = tmp_path / "rumflo_ctrl.sv"
    broken.write_text((CASES / "all_reset.sv").read_text().replace("endmodule", ""))
    with pytest.raises(reset.ResetError, match="compilation failed"):
        reset.unknown_bits([broken], broken, tmp_path / "run")


def test_missing_cell_models_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(rtl, "KIT_VERILOG", tmp_path / "nokit")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(SystemExit, match="reset: the kit's cell model"):
        reset.main()
