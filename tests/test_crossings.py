# ----------------------------------------------------------------------------
# test_crossings.py   plan, jobs, commands and tables of the crossings target
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scripts import crossings  # noqa: E402

CORNERS = [
    {"name": "tt", "process": "tt", "vdd": 1.2,  "temp": 25},
    {"name": "ss", "process": "ss", "vdd": 1.14, "temp": 125, "res": "wcs"},
    {"name": "ff", "process": "ff", "vdd": 1.26, "temp": -40, "res": "bcs"},
]


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def test_every_process_runs_at_both_temperatures_and_both_supplies():
    plan = crossings.plan(CORNERS)
    for process in ("tt", "ss", "ff"):
        for heat, temp in (("cold", -40), ("hot", 125)):
            for rail, vdd in (("low", 1.14), ("high", 1.26)):
                where = plan[f"{process}_{heat}_{rail}"]
                assert (where["corner"], where["temp"], where["vdd"]) == (process, temp, vdd)
                assert where["benches"] == list(crossings.BENCHES)
    assert len(plan) == 3 * 4 + 2


def test_the_ends_do_not_depend_on_the_corners_order():
    one = crossings.plan(CORNERS)
    other = crossings.plan(CORNERS[::-1])
    assert one == other
    assert one["ff_hot_low"]["temp"] == 125 and one["ss_cold_high"]["vdd"] == 1.26


def test_the_passives_run_against_the_process_at_the_corner_itself():
    plan = crossings.plan(CORNERS)
    assert plan["ss_bcs"]["passives"] == "bcs" and plan["ff_wcs"]["passives"] == "wcs"
    assert (plan["ss_bcs"]["temp"], plan["ss_bcs"]["vdd"]) == (125, 1.14)
    assert (plan["ff_wcs"]["temp"], plan["ff_wcs"]["vdd"]) == (-40, 1.26)
    assert plan["ss_bcs"]["benches"] == ["fine_line"]
    assert "tt_bcs" not in plan and "tt_wcs" not in plan
    assert "wcs passives" in plan["ss_cold_high"]["about"]
    assert "bcs passives" in plan["ff_hot_low"]["about"]


def test_corners_without_a_range_or_a_field_fail():
    with pytest.raises(crossings.CrossingError):
        crossings.plan([])
    with pytest.raises(crossings.CrossingError):
        crossings.plan([dict(corner, temp=25) for corner in CORNERS])
    with pytest.raises(crossings.CrossingError):
        crossings.plan([{"name": "tt", "process": "tt", "vdd": 1.2}] + CORNERS[1:])


def test_corners_are_read_through_the_include(tmp_path):
    (tmp_path / "limits.toml").write_text(
        '[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.0\ntemp = 100\n'
        '[[corner]]\nname = "ff"\nprocess = "ff"\nvdd = 1.3\ntemp = 0\n')
    (tmp_path / "main.toml").write_text('include = "limits.toml"\n')
    corners = crossings.read_corners(Path("main.toml"), tmp_path)
    assert [corner["name"] for corner in corners] == ["ss", "ff"]
    plan = crossings.plan(corners)
    assert (plan["ss_cold_high"]["temp"], plan["ss_cold_high"]["vdd"]) == (0, 1.3)
    (tmp_path / "main.toml").write_text('include = "nokit.toml"\n')
    with pytest.raises(crossings.CrossingError):
        crossings.read_corners(Path("main.toml"), tmp_path)


def test_the_project_plan_holds_its_locked_corners():
    plan = crossings.CROSSINGS
    assert (plan["ss_hot_low"]["temp"], plan["ss_hot_low"]["vdd"]) == (125, 1.14)
    assert (plan["ff_cold_high"]["temp"], plan["ff_cold_high"]["vdd"]) == (-40, 1.26)
    assert len(plan) == 14


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def test_each_crossing_keeps_its_process_and_moves_temperature_and_supply():
    cold = crossings.command("ss_cold_high", "dco")
    hot = crossings.command("ff_hot_low", "mux")
    assert cold[cold.index("--corner") + 1] == "ss"
    assert hot[hot.index("--corner") + 1] == "ff"
    assert "temp=-40" in cold and "vdd=1.26" in cold
    assert "temp=125" in hot and "vdd=1.14" in hot
    assert cold[cold.index("--samples") + 1] == "0"


def test_every_crossing_has_its_own_configuration():
    paths = {crossings.config_path(name) for name in crossings.CROSSINGS}
    assert len(paths) == len(crossings.CROSSINGS)
    assert "build/crossings/cross_ss_cold_low.toml" in crossings.command("ss_cold_low", "dco")


def test_a_passives_crossing_is_a_corner_of_its_own():
    line = crossings.command("ss_bcs", "fine_line")
    assert line[line.index("--corner") + 1] == "ss_bcs" and "--at" not in line
    corner = crossings.corner_lines("ff_wcs")
    assert 'process = "ff"' in corner and 'res     = "wcs"' in corner
    assert 'cap     = "wcs"' in corner and "temp    = -40" in corner
    assert crossings.corner_lines("ss_cold_low") == ""


def test_a_reads_job_runs_on_the_startup_copy_at_the_crossing():
    assert crossings.command("ss_cold_high", "reads") == [
        crossings.SIGNOFF, "sim", "build/crossings/cross_ss_cold_high_startup.toml", "reads",
        "--corner", "ss", "--at", "temp=-40", "--at", "vdd=1.26", "--samples", "0"]
    hot = crossings.command("ff_hot_low", "reads")
    assert hot[2:6] == ["build/crossings/cross_ff_hot_low_startup.toml", "reads",
                        "--corner", "ff"]
    assert hot[6:10] == ["--at", "temp=125", "--at", "vdd=1.14"]


def test_a_block_bench_runs_on_the_rumflo_copy():
    for bench in ("ref_rx", "dco", "counter", "fine_line", "mux"):
        line = crossings.command("tt_hot_high", bench)
        assert line[2:4] == ["build/crossings/cross_tt_hot_high.toml", bench]
    assert crossings.command("ff_wcs", "fine_line")[2] == "build/crossings/cross_ff_wcs.toml"


def test_reads_run_at_the_temperature_and_supply_crossings_alone():
    plan = crossings.CROSSINGS
    held = [name for name, where in plan.items() if "reads" in where["benches"]]
    assert len(held) == 12 and not any(name.endswith(("_bcs", "_wcs")) for name in held)
    with pytest.raises(crossings.CrossingError):
        crossings.command("ss_bcs", "reads")


def test_each_crossing_copies_the_configurations_its_benches_need():
    assert crossings.bench_config("reads") == "startup"
    assert crossings.bench_config("dco") == "rumflo"
    assert crossings.bench_configs(crossings.CROSSINGS["ss_cold_low"]["benches"]) == [
        "rumflo", "startup"]
    assert crossings.bench_configs(["reads"]) == ["startup"]
    assert crossings.bench_configs(crossings.CROSSINGS["ss_bcs"]["benches"]) == ["rumflo"]
    paths = {crossings.config_path(name, config=config)
             for name in crossings.CROSSINGS for config in crossings.CONFIGS}
    assert len(paths) == len(crossings.CROSSINGS) * len(crossings.CONFIGS)


def test_a_copy_holds_its_own_configuration(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "rumflo.toml").write_text("# rumflo\n")
    (tmp_path / "signoff" / "startup.toml").write_text("# startup\n")
    startup = crossings.write_config("ss_cold_low", "startup", Path("out"))
    rumflo = crossings.write_config("ss_cold_low", "rumflo", Path("out"))
    assert startup == tmp_path / "out" / "cross_ss_cold_low_startup.toml"
    assert rumflo == tmp_path / "out" / "cross_ss_cold_low.toml"
    assert startup.read_text().splitlines() == [
        "# Generated by scripts/crossings.py from signoff/startup.toml, not edited.",
        "# startup"]
    assert rumflo.read_text().splitlines()[1] == "# rumflo"
    passives = crossings.write_config("ff_wcs", "startup", Path("out")).read_text()
    assert passives.startswith("# Generated") and 'name    = "ff_wcs"' in passives
    with pytest.raises(crossings.CrossingError):
        crossings.write_config("ss_cold_low", "nokit", Path("out"))


def test_a_bench_with_an_unknown_configuration_fails(monkeypatch):
    monkeypatch.setitem(crossings.BENCH_CONFIGS, "reads", "nokit")
    with pytest.raises(crossings.CrossingError):
        crossings.bench_config("reads")
    with pytest.raises(crossings.CrossingError):
        crossings.command("ss_cold_low", "reads")
    with pytest.raises(crossings.CrossingError):
        crossings.sim_folder("ss_cold_low", "reads")
    with pytest.raises(crossings.CrossingError):
        crossings.jobs()
    with pytest.raises(crossings.CrossingError):
        crossings.config_name("ss_cold_low", "nokit")


def test_an_unknown_crossing_or_bench_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.command("nokit_cold_low", "dco")
    with pytest.raises(crossings.CrossingError):
        crossings.command("ss_cold_low", "power")
    with pytest.raises(crossings.CrossingError):
        crossings.command("ss_bcs", "dco")


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

def test_every_bench_runs_at_every_crossing_widest_first():
    order = crossings.jobs()
    assert len(order) == 12 * len(crossings.BENCHES) + 2
    assert len(set(order)) == len(order)
    widths = [crossings.BENCHES[bench] for _, bench in order]
    assert widths == sorted(widths, reverse=True)
    assert {bench for _, bench in order[:24]} == {"counter", "mux"}
    assert ("ss_bcs", "fine_line") in order and ("ss_bcs", "mux") not in order


def test_reads_follow_the_block_benches_of_their_width():
    order = crossings.jobs()
    reads = [index for index, (_, bench) in enumerate(order) if bench == "reads"]
    assert reads == list(range(24, 36))
    assert crossings.BENCHES["reads"] == 2 and crossings.MAX_RUNS == 3
    plan = {name: crossings.CROSSINGS[name] for name in ("ss_cold_low", "ff_hot_high")}
    assert crossings.jobs(plan)[:6] == [("ss_cold_low", "counter"), ("ss_cold_low", "mux"),
                                        ("ff_hot_high", "counter"), ("ff_hot_high", "mux"),
                                        ("ss_cold_low", "reads"), ("ff_hot_high", "reads")]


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


def test_runs_never_exceed_the_limit(tmp_path, monkeypatch):
    events = tmp_path / "events.txt"
    fake = tmp_path / "fake_signoff"
    fake.write_text(f'#!/bin/sh\necho "start $3" >> {events}\nsleep 0.05\n'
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
    assert crossings.finished(out=Path("out")) == status


def test_a_resumed_run_starts_only_the_jobs_not_finished(tmp_path, monkeypatch):
    events = tmp_path / "events.txt"
    fake = tmp_path / "fake_signoff"
    fake.write_text(f'#!/bin/sh\necho "$3 $5" >> {events}\n')
    fake.chmod(0o755)
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "SIGNOFF", str(fake))
    (tmp_path / "out").mkdir()
    plan = {"ss_bcs": crossings.CROSSINGS["ss_bcs"], "ff_wcs": crossings.CROSSINGS["ff_wcs"]}
    (tmp_path / "out" / "ss_bcs.fine_line.exit").write_text("1\n")
    done = crossings.finished(plan, Path("out"))
    assert done == {("ss_bcs", "fine_line"): 1}
    status = crossings.run_all(plan, out=Path("out"), done=done)
    assert status == {("ss_bcs", "fine_line"): 1, ("ff_wcs", "fine_line"): 0}
    assert events.read_text().split() == ["fine_line", "ff_wcs"]


def test_an_unreadable_exit_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "ff_wcs.fine_line.exit").write_text("ended\n")
    with pytest.raises(crossings.CrossingError):
        crossings.finished({"ff_wcs": crossings.CROSSINGS["ff_wcs"]}, Path("out"))


# ----------------------------------------------------------------------------
# Corners of the other configurations
# ----------------------------------------------------------------------------

MAIN_CORNERS = ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n'
                '[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.14\ntemp = 125\n'
                'res = "wcs"\ncap = "wcs"\nhbt = "wcs"\n')


def corner_files(root, monkeypatch, other):
    (root / "main.toml").write_text(MAIN_CORNERS)
    (root / "other.toml").write_text(other)
    monkeypatch.setitem(crossings.CONFIGS, "rumflo", Path("main.toml"))
    monkeypatch.setitem(crossings.CONFIGS, "startup", Path("other.toml"))
    return crossings.plan(crossings.read_corners(Path("main.toml"), root)
                          + [{"name": "ff", "process": "ff", "vdd": 1.26, "temp": -40}])


def test_the_project_s_configurations_hold_the_same_corners():
    crossings.check_corners()


def test_the_same_corners_in_another_order_pass(tmp_path, monkeypatch):
    plan = corner_files(tmp_path, monkeypatch,
                        '[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.14\ntemp = 125\n'
                        'res = "wcs"\ncap = "wcs"\nhbt = "wcs"\n'
                        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    crossings.check_corners({name: where for name, where in plan.items()
                             if name.startswith(("tt", "ss"))}, tmp_path)


def test_a_missing_or_different_corner_of_another_configuration_fails(tmp_path, monkeypatch):
    plan = corner_files(tmp_path, monkeypatch, MAIN_CORNERS)
    tt = {"tt_cold_low": plan["tt_cold_low"]}
    crossings.check_corners(tt, tmp_path)
    with pytest.raises(crossings.CrossingError, match="no corner ff"):
        crossings.check_corners({"ff_cold_low": plan["ff_cold_low"]}, tmp_path)
    (tmp_path / "other.toml").write_text(MAIN_CORNERS.replace('res = "wcs"', 'res = "bcs"'))
    crossings.check_corners(tt, tmp_path)
    with pytest.raises(crossings.CrossingError, match="res"):
        crossings.check_corners({"ss_hot_low": plan["ss_hot_low"]}, tmp_path)
    (tmp_path / "other.toml").write_text(MAIN_CORNERS.replace('process = "ss"', 'process = "ff"'))
    with pytest.raises(crossings.CrossingError, match="process"):
        crossings.check_corners({"ss_hot_low": plan["ss_hot_low"]}, tmp_path)
    (tmp_path / "other.toml").write_text("[[corner]\n")
    with pytest.raises(crossings.CrossingError):
        crossings.check_corners(tt, tmp_path)


def test_a_passives_crossing_needs_no_corner_of_another_configuration(tmp_path, monkeypatch):
    plan = corner_files(tmp_path, monkeypatch, "")
    crossings.check_corners({"ss_bcs": plan["ss_bcs"]}, tmp_path)
    with pytest.raises(crossings.CrossingError):
        crossings.check_corners({"ss_cold_low": plan["ss_cold_low"]}, tmp_path)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def fake_run(root, crossing, bench, values, printed):
    spec = root / crossings.sim_folder(crossing, bench) / "spec"
    spec.mkdir(parents=True)
    if values is not None:
        (spec / "values.csv").write_text(values)
    (root / "out").mkdir(exist_ok=True)
    (root / "out" / f"{crossing}.{bench}.txt").write_text(printed)


def test_a_failed_run_without_table_says_so(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    out = Path("out")
    (tmp_path / out).mkdir()
    (tmp_path / out / "ss_cold_low.dco.txt").write_text("dco: code (0, 0) does not oscillate\n")
    text = crossings.summary("ss_cold_low", "dco", 1, out)
    assert "exit status 1" in text and "no table" in text
    assert "does not oscillate" in text
    assert crossings.run_rows("ss_cold_low", "dco", 1, out) == [
        ("dco", "", "", "run failed, exit status 1")]
    assert crossings.run_rows("ss_cold_low", "dco", 0, out) == [
        ("dco", "", "", "no values.csv")]
    assert crossings.run_rows("ss_cold_low", "dco", None, out)[0][3] == "not run"


def test_rows_take_the_values_and_sign_off_s_own_verdicts(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    fake_run(tmp_path, "ss_cold_high", "dco",
             "row,where,value,unit,netlist\n"
             "split_skew,ss temp=-40.0 vdd=1.26,2.1,%,schematic\n"
             "band_overlap,ss temp=-40.0 vdd=1.26,19.5,%,schematic\n"
             "range_low,ss temp=-40.0 vdd=1.26,0.25,GHz,schematic\n",
             "dco ss temp=-40.0 vdd=1.26: split_skew_pct=2.1\n"
             "row split_skew, missed on the schematic: 2.1 % (at most 1.5) at ss\n"
             "row band_overlap, met on the schematic: 19.5 % (at least 10) at ss\n")
    rows = crossings.run_rows("ss_cold_high", "dco", 1, Path("out"))
    assert rows == [("split_skew", "2.1", "%", "missed on the schematic"),
                    ("band_overlap", "19.5", "%", "met on the schematic"),
                    ("range_low", "0.25", "GHz", "no verdict printed")]


def test_a_failed_run_whose_rows_all_pass_says_so(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    fake_run(tmp_path, "tt_hot_low", "mux",
             "row,where,value,unit,netlist\nmux_pulse,tt,49.5,%,schematic\n",
             "row mux_pulse, met on the schematic: 49.5 % (at least 40) at tt\n")
    rows = crossings.run_rows("tt_hot_low", "mux", 2, Path("out"))
    assert rows == [("mux_pulse", "49.5", "%", "met on the schematic"),
                    ("mux", "", "", "run failed, exit status 2")]
    assert crossings.run_rows("tt_hot_low", "mux", 0, Path("out")) == rows[:1]


def test_a_run_without_values_says_so(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    fake_run(tmp_path, "ff_hot_high", "mux", None, "mux ff: min_pulse_pct=49\n")
    assert crossings.run_rows("ff_hot_high", "mux", 0, Path("out")) == [
        ("mux", "", "", "no values.csv")]
    fake_run(tmp_path, "ff_hot_low", "mux", "row,where\n", "")
    assert crossings.run_rows("ff_hot_low", "mux", 0, Path("out"))[0][3] == "no rows in values.csv"
    fake_run(tmp_path, "ff_cold_low", "mux", "name,value\nmux_pulse,49\n", "")
    assert crossings.run_rows("ff_cold_low", "mux", 0, Path("out"))[0][3] == "values.csv unreadable"


def test_run_folders_follow_the_bench_s_configuration():
    assert crossings.sim_folder("ss_cold_low", "reads") == Path(
        "build/signoff/cross_ss_cold_low_startup.sim.reads")
    assert crossings.sim_folder("ss_cold_low", "dco") == Path(
        "build/signoff/cross_ss_cold_low.sim.dco")
    assert crossings.sim_folder("ss_cold_low", "reads", "rumflo") == Path(
        "build/signoff/cross_ss_cold_low.sim.reads")
    assert (crossings.sim_folder("ss_cold_low", "reads", "startup")
            != crossings.sim_folder("ss_cold_low", "reads", "rumflo"))
    assert crossings.sim_folder("ss_cold_low", "reads") != crossings.sim_folder("ss_cold_high", "reads")


def test_reads_rows_come_from_the_startup_copy_s_run(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "ss_hot_low.reads.txt").write_text(
        "row tdc_reads, missed on the extracted layout: 4 (at most 0) at ss\n")
    main = tmp_path / "build/signoff/cross_ss_hot_low.sim.reads/spec"
    main.mkdir(parents=True)
    (main / "values.csv").write_text("row,where,value,unit,netlist\ntdc_reads,ss,0,,layout\n")
    assert crossings.run_rows("ss_hot_low", "reads", 0, Path("out")) == [
        ("reads", "", "", "no values.csv")]
    own = tmp_path / "build/signoff/cross_ss_hot_low_startup.sim.reads/spec"
    own.mkdir(parents=True)
    (own / "values.csv").write_text("row,where,value,unit,netlist\n"
                                    "tdc_reads,ss,4,,layout\ntdc_reads_slowest,ss,0,,layout\n")
    (own / "table.md").write_text("| tdc_reads | 4 |\n")
    assert crossings.run_rows("ss_hot_low", "reads", 1, Path("out")) == [
        ("tdc_reads", "4", "", "missed on the extracted layout"),
        ("tdc_reads_slowest", "0", "", "no verdict printed")]
    assert "| tdc_reads | 4 |" in crossings.summary("ss_hot_low", "reads", 1, Path("out"))


def test_the_status_file_holds_every_run(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    (tmp_path / "out").mkdir()
    path = crossings.write_status({("ss_cold_high", "dco"): 1, ("ff_wcs", "fine_line"): 0},
                                  Path("out"))
    assert path.read_text().splitlines() == ["crossing,bench,exit", "ss_cold_high,dco,1",
                                             "ff_wcs,fine_line,0"]


def test_the_values_file_holds_every_job(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    (tmp_path / "out").mkdir()
    plan = {name: crossings.CROSSINGS[name] for name in ("ss_cold_high", "ff_wcs")}
    status = {("ss_cold_high", "dco"): 1}
    path = crossings.write_values(status, plan, Path("out"))
    lines = path.read_text().splitlines()
    assert lines[0].startswith("crossing,about,bench,row")
    assert len(lines) == 1 + len(crossings.BENCHES) + 1
    assert any("run failed, exit status 1" in line for line in lines)
    assert sum("not run" in line for line in lines) == len(crossings.BENCHES)
