# ----------------------------------------------------------------------------
# test_ring_compare.py   known answers for the schematic and extracted table
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import ring_compare  # noqa: E402
from ring_compare import CompareError  # noqa: E402


def write_run(build, view, corner, high, extra="", drop=None):
    figures = {name: 1.0 for name, _ in ring_compare.FIGURES}
    figures["f_high_ghz"] = high
    figures["drawn"] = int(view == "extracted")
    figures["cpu_s"] = 12.5
    text = "".join(f"{name} = {value}\n" for name, value in figures.items() if name != drop)
    path = ring_compare.log_path(view, corner, build)
    path.parent.mkdir(parents=True)
    path.write_text(text + extra)


def write_all(build, **options):
    highs = {("schematic", "tt"): 0.94, ("extracted", "tt"): 0.81,
             ("schematic", "ss"): 0.64, ("extracted", "ss"): 0.55,
             ("schematic", "ff"): 1.31, ("extracted", "ff"): 1.12}
    for (view, corner), high in highs.items():
        write_run(build, view, corner, high, **options)


def test_table_puts_each_view_in_its_own_column(tmp_path):
    write_all(tmp_path)
    lines = ring_compare.table(tmp_path).splitlines()
    assert lines[0] == ("| Figure | tt schematic | tt extracted | ss schematic | ss extracted "
                        "| ff schematic | ff extracted |")
    high = next(line for line in lines if line.startswith("| range_high"))
    assert high == "| range_high (GHz) | 0.94 | 0.81 | 0.64 | 0.55 | 1.31 | 1.12 |"


def test_a_run_of_the_wrong_view_fails(tmp_path):
    write_all(tmp_path)
    path = ring_compare.log_path("extracted", "ss", tmp_path)
    path.write_text(path.read_text().replace("drawn = 1", "drawn = 0"))
    with pytest.raises(CompareError, match="not the extracted"):
        ring_compare.table(tmp_path)


@pytest.mark.parametrize("options, message", [
    ({"drop": "power_mw"}, "no power_mw"),
    ({"drop": "drawn"}, "no drawn"),
    ({"extra": "ring: code (7, 63) ran short twice\n"}, "unread line"),
    ({"extra": "power_mw = nan?\n"}, "not a number"),
    ({"extra": "power_mw = nan\n"}, "not a number"),
])
def test_a_garbled_or_short_record_fails(tmp_path, options, message):
    write_all(tmp_path, **options)
    with pytest.raises(CompareError, match=message):
        ring_compare.table(tmp_path)


def test_a_missing_run_fails(tmp_path):
    write_all(tmp_path)
    ring_compare.log_path("schematic", "ff", tmp_path).unlink()
    with pytest.raises(CompareError):
        ring_compare.table(tmp_path)
