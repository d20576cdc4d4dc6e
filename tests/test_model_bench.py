# ----------------------------------------------------------------------------
# test_model_bench.py   worst-case picks of the model bench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import model as bench  # noqa: E402
from model import figures  # noqa: E402


def lock_run(n, phase, time):
    return {"n": n, "phase": phase, "lock_time": time, "band": 4, "fine": 32}


def droop_run(n, depth, onset, share):
    return {"n": n, "depth": depth, "onset": onset, "min_period_pct": share}


def test_lock_worst_in_both_orders():
    runs = [lock_run(4, 0.0, 1.2e-6), lock_run(6, 0.5, 2.4e-6)]
    assert bench.lock_figure(runs)[1] == pytest.approx(2.4)
    assert bench.lock_figure(runs[::-1])[1] == pytest.approx(2.4)
    assert "N=6" in bench.lock_figure(runs)[0]


def test_run_without_lock_counts_as_the_run_length():
    runs = [lock_run(4, 0.0, 1.2e-6), lock_run(5, 0.25, None)]
    assert bench.lock_figure(runs)[1] == bench.LOCK_LIMIT_US
    assert bench.lock_figure(runs)[1] > 3


def test_droop_worst_at_full_depth_and_over_depths():
    runs = [droop_run(4, 0.10, 0.0, 99.1), droop_run(6, 0.10, 5e-9, 98.7),
            droop_run(5, 0.03, 0.0, 97.9), droop_run(5, 0.10, 0.0, 99.9)]
    for order in (runs, runs[::-1]):
        (case, full), (_, every) = bench.droop_figures(order)
        assert full == pytest.approx(98.7)
        assert "N=6" in case
        assert every == pytest.approx(97.9)


def test_no_runs_fail():
    with pytest.raises(figures.FigureError):
        bench.lock_figure([])
    with pytest.raises(ValueError):
        bench.droop_figures([])


def test_loop_figures_from_read_back_gains():
    class Flat:
        def kdco_hz(self, band, fine):
            return 1.67e6
    hz, peaking = bench.loop_figures(Flat(), {"band": 4, "fine": 32, "ki": 166, "kp": 85})
    assert hz == pytest.approx(1.4e6, rel=0.1)
    slower, _ = bench.loop_figures(Flat(), {"band": 4, "fine": 32, "ki": 83, "kp": 42})
    assert slower < 0.6 * hz


def test_unstable_loop_leaves_out_only_its_own_n(capsys):
    class ByBand:
        def kdco_hz(self, band, fine):
            return 40e6 if band == 6 else 1.67e6
    acquire = [{"n": n, "band": band, "fine": 32, "ki": 166, "kp": 85,
                "lock_time": 1e-6, "status": 0, "lut": [], "dither_lsb": 1,
                "code_changes": 4} for n, band in ((4, 4), (5, 6), (6, 4))]
    bench.print_loop_figures(ByBand(), acquire)
    printed = capsys.readouterr()
    assert "bandwidth_mhz_n4 = " in printed.out
    assert "bandwidth_mhz_n5" not in printed.out
    assert "bandwidth_mhz_n6 = " in printed.out
    assert "N = 5: the closed loop is unstable" in printed.err


# ----------------------------------------------------------------------------
# Jobs side by side
# ----------------------------------------------------------------------------

def test_one_job_for_each_n_in_its_own_folder(tmp_path):
    class Dict:
        def as_dict(self):
            return {"corner": "tt"}
    jobs = bench.bench_jobs(Dict(), tmp_path)
    assert [arguments["n_values"] for _, arguments, _, _ in jobs] == [[4], [5], [6]]
    assert len({folder for _, _, folder, _ in jobs}) == 3
    assert all(function == "model.runs:bench" for function, _, _, _ in jobs)


def test_merged_keeps_the_order_of_the_jobs():
    parts = [{"lock": [lock_run(n, 0.0, 1e-6 * n)], "acquire": [{"n": n}],
              "droop": [droop_run(n, 0.1, 0.0, 99.0), droop_run(n, 0.05, 0.0, 99.5)]}
             for n in (4, 5, 6)]
    result = bench.merged(parts)
    assert [run["n"] for run in result["lock"]] == [4, 5, 6]
    assert [run["n"] for run in result["acquire"]] == [4, 5, 6]
    assert [run["n"] for run in result["droop"]] == [4, 4, 5, 5, 6, 6]
    assert bench.lock_figure(result["lock"])[1] == pytest.approx(6.0)


def test_merged_rejects_a_job_without_its_runs():
    with pytest.raises(ValueError):
        bench.merged([])
    with pytest.raises(ValueError):
        bench.merged([{"lock": [], "acquire": []}])
