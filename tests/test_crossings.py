# ----------------------------------------------------------------------------
# test_crossings.py   jobs, commands and table of the crossings target
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scripts import crossings  # noqa: E402


def test_each_crossing_keeps_its_process_and_moves_temperature_and_supply():
    cold = crossings.command("ss_cold", "dco")
    hot = crossings.command("ff_hot", "mux")
    assert cold[cold.index("--corner") + 1] == "ss"
    assert hot[hot.index("--corner") + 1] == "ff"
    assert "temp=-40" in cold and "vdd=1.14" in cold
    assert "temp=125" in hot and "vdd=1.14" in hot
    assert cold[cold.index("--samples") + 1] == "0"


def test_both_crossings_have_their_own_configuration():
    assert (crossings.config_path("ss_cold") != crossings.config_path("ff_hot"))
    assert "build/crossings/cross_ss_cold.toml" in crossings.command("ss_cold", "dco")


def test_a_passives_crossing_is_a_corner_of_its_own():
    line = crossings.command("ss_bcs", "fine_line")
    assert line[line.index("--corner") + 1] == "ss_bcs" and "--at" not in line
    corner = crossings.corner_lines("ff_wcs")
    assert 'process = "ff"' in corner and 'res     = "wcs"' in corner
    assert 'cap     = "wcs"' in corner and "temp    = -40" in corner
    assert crossings.corner_lines("ss_cold") == ""


def test_an_unknown_crossing_or_bench_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.command("nokit_cold", "dco")
    with pytest.raises(crossings.CrossingError):
        crossings.command("ss_cold", "power")
    with pytest.raises(crossings.CrossingError):
        crossings.command("ss_bcs", "dco")


def test_every_bench_runs_at_every_crossing_widest_first():
    order = crossings.jobs()
    assert len(order) == 2 * len(crossings.BENCHES) + 2
    assert len(set(order)) == len(order)
    widths = [crossings.BENCHES[bench] for _, bench in order]
    assert widths == sorted(widths, reverse=True)
    assert {bench for _, bench in order[:4]} == {"counter", "mux"}
    assert ("ss_bcs", "fine_line") in order and ("ss_bcs", "mux") not in order


def test_jobs_start_only_within_the_run_limit():
    widths = {"wide": 2, "narrow": 1}
    waiting = [("a", "wide"), ("b", "wide"), ("a", "narrow"), ("b", "narrow")]
    assert crossings.startable(waiting, 0, widths, 3) == [("a", "wide"), ("a", "narrow")]
    assert crossings.startable(waiting, 2, widths, 3) == [("a", "narrow")]
    assert crossings.startable(waiting, 3, widths, 3) == []
    assert crossings.startable(waiting[::-1], 0, widths, 3) == [("b", "narrow"),
                                                                 ("a", "narrow")]


def test_a_bench_wider_than_the_limit_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.startable([("a", "wide")], 0, {"wide": 4}, 3)


def test_a_failed_run_without_table_says_so(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    out = Path("out")
    (tmp_path / out).mkdir()
    (tmp_path / out / "ss_cold.dco.txt").write_text("dco: code (0, 0) does not oscillate\n")
    text = crossings.summary("ss_cold", "dco", 1, out)
    assert "exit status 1" in text and "no table" in text
    assert "does not oscillate" in text


def test_runs_never_exceed_the_limit(tmp_path, monkeypatch):
    events = tmp_path / "events.txt"
    fake = tmp_path / "fake_signoff"
    fake.write_text(f'#!/bin/sh\necho "start $3" >> {events}\nsleep 0.2\n'
                    f'echo "end $3" >> {events}\n')
    fake.chmod(0o755)
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "SIGNOFF", str(fake))
    (tmp_path / "out").mkdir()
    status = crossings.run_all(out=Path("out"))
    assert len(status) == len(crossings.jobs()) and set(status.values()) == {0}
    busy, most = 0, 0
    for line in events.read_text().splitlines():
        step, bench = line.split()
        busy += crossings.BENCHES[bench] * (1 if step == "start" else -1)
        most = max(most, busy)
    assert busy == 0 and most <= crossings.MAX_RUNS
