# ----------------------------------------------------------------------------
# test_duty.py   records, worst sample and table of make duty
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scripts import duty  # noqa: E402

# Sample 3 lies farthest from 50% and below it, sample 2 farthest above it
DUTIES = [50.76, 51.41, 48.10, 50.02, 49.55, 51.02, 50.48, 49.91]
VERDICT = ("row duty_cycle, met on the schematic: 51.41 % (at least 47, at most 53) "
           "at ss sample 3; 8 values from 48.10 to 51.41")


def write_run(build, corner, duties=DUTIES, verdict=VERDICT, nominal=51.27):
    """A make duty run of one corner, laid out as signoff sim leaves it."""
    spec = build / f"duty_{corner}" / "spec"
    lines = ["row,where,value,unit,netlist", f"droop_stretch,{corner},22.95,%,schematic"]
    lines += [f"duty_cycle,{corner} sample {index},{value},%,schematic"
              for index, value in enumerate(duties, start=1)]
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    runs = [(corner, nominal, 270.8)]
    runs += [(f"{corner}_sample_{index}", value, 250.0 + index)
             for index, value in enumerate(duties, start=1)]
    for run, value, cpu in runs:
        folder = spec / "dco_driver" / run
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(
            f"band = 7\nfine = 51\nfreq_ghz = 0.5945\nstretch_pct = 22.34\n"
            f"duty_pct = {value}\ncpu_s = {cpu}\n")
    (build / f"duty_{corner}.txt").write_text(
        f"dco_driver {corner}: band=7, fine=52\n{verdict}\nNot a sign-off.\n")


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_a_run_gives_its_samples_worst_and_cpu(tmp_path):
    write_run(tmp_path, "ss")
    figures = duty.gather(["ss"], tmp_path)["ss"]
    assert list(figures["duties"].values()) == DUTIES
    assert figures["worst"] == (3, 48.10)
    assert figures["cpu"][1] == 251.0 and figures["cpu"][8] == 258.0
    assert figures["nominal"] == 51.27 and figures["nominal_cpu"] == 270.8
    assert figures["verdict"] == VERDICT


def test_the_table_holds_every_sample_and_the_worst(tmp_path):
    write_run(tmp_path, "ss")
    write_run(tmp_path, "ff", duties=[value - 1 for value in DUTIES], nominal=50.05)
    text = duty.table(duty.gather(["ss", "ff"], tmp_path))
    assert "| ss | 2 | 51.41 | 252.0 |" in text
    assert "| ss | worst, sample 3 | 48.10 | |" in text
    assert "| ff | worst, sample 3 | 47.10 | |" in text
    assert "| ff | no mismatch | 50.05 | 270.8 |" in text
    total = 2 * (270.8 + sum(250.0 + index for index in range(1, 9)))
    assert f"CPU of every run above: {total:.0f} s." in text


# ----------------------------------------------------------------------------
# Worst
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("low, high, expected", [
    (48.10, 51.41, 48.10),
    (48.90, 51.41, 51.41),
])
def test_the_worst_is_farthest_from_the_middle_in_both_orders(low, high, expected):
    for duties in ({1: low, 2: high, 3: 50.2}, {1: 50.2, 2: high, 3: low}):
        sample, value = duty.worst(duties)
        assert value == expected and duties[sample] == expected


def test_a_tie_takes_the_lower_sample():
    assert duty.worst({2: 51.0, 1: 49.0}) == (1, 49.0)
    with pytest.raises(duty.DutyError):
        duty.worst({})


# ----------------------------------------------------------------------------
# Missing or garbled records
# ----------------------------------------------------------------------------

def edit(path, old, new):
    """Replace OLD by NEW in the file at PATH."""
    path.write_text(path.read_text().replace(old, new))


def test_a_garbled_value_fails(tmp_path):
    write_run(tmp_path, "ss")
    edit(tmp_path / "duty_ss" / "spec" / "values.csv", "51.41", "51.4l")
    with pytest.raises(duty.DutyError, match="not a number"):
        duty.gather(["ss"], tmp_path)


def test_a_missing_sample_fails(tmp_path):
    write_run(tmp_path, "ss", duties=DUTIES[:7])
    with pytest.raises(duty.DutyError, match=r"missing \[8\]"):
        duty.gather(["ss"], tmp_path)


def test_a_sample_of_another_corner_fails(tmp_path):
    write_run(tmp_path, "ss")
    edit(tmp_path / "duty_ss" / "spec" / "values.csv", "ss sample 4", "tt sample 4")
    with pytest.raises(duty.DutyError, match="not a sample at ss"):
        duty.gather(["ss"], tmp_path)


def test_a_missing_run_fails(tmp_path):
    write_run(tmp_path, "ss")
    with pytest.raises(duty.DutyError):
        duty.gather(["ss", "ff"], tmp_path)
    (tmp_path / "duty_ss" / "spec" / "values.csv").unlink()
    with pytest.raises(duty.DutyError):
        duty.gather(["ss"], tmp_path)


def edit_log(tmp_path, run, old, new):
    """Replace OLD by NEW in the command log of RUN in the ss run."""
    edit(tmp_path / "duty_ss" / "spec" / "dco_driver" / run / "command.log", old, new)


def test_a_sample_without_its_cpu_fails(tmp_path):
    write_run(tmp_path, "ss")
    edit_log(tmp_path, "ss_sample_5", "cpu_s = 255.0\n", "")
    with pytest.raises(duty.DutyError, match="no cpu_s"):
        duty.gather(["ss"], tmp_path)


def test_a_garbled_bench_line_fails(tmp_path):
    write_run(tmp_path, "ss")
    edit_log(tmp_path, "ss", "duty_pct = 51.27", "duty_pct = nan")
    with pytest.raises(duty.DutyError, match="finite"):
        duty.gather(["ss"], tmp_path)


def test_a_missing_verdict_fails(tmp_path):
    write_run(tmp_path, "ss", verdict="SIGNOFF ERROR: the run stopped")
    with pytest.raises(duty.DutyError, match="0 verdict lines"):
        duty.gather(["ss"], tmp_path)
