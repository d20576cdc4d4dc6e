#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py   block decks at the corner, then the loop model
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.lib import ngspice  # noqa: E402
from model import closed_form, figures, measure, noise, runner  # noqa: E402
from model.harness import T_REF  # noqa: E402

N_VALUES     = (4, 5, 6)
PHASES       = tuple(index / 8 for index in range(8))
ONSETS       = tuple(index * T_REF / 8 for index in range(8))
DEPTHS       = tuple(depth / 100 for depth in range(1, 11))
DEPTH_ONSETS = (0.0, T_REF / 2)
LOCK_LIMIT_US = 6.0


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def lock_figure(runs):
    """Worst enable-to-lock time in us; a run that never locked counts as
    the run's length, which the figure then states as a lower bound."""
    times = {f"N={run['n']} phase={run['phase']:.3f}":
             (run["lock_time"] * 1e6 if run["lock_time"] is not None else LOCK_LIMIT_US)
             for run in runs}
    for n in sorted({run["n"] for run in runs}):
        row = [f"{run['lock_time'] * 1e6:.2f}" if run["lock_time"] is not None else "none"
               for run in runs if run["n"] == n]
        print(f"model: lock times at N = {n} in us: {' '.join(row)}", file=sys.stderr)
    missed = [run for run in runs if run["lock_time"] is None]
    for run in missed:
        print(f"model: no lock within {LOCK_LIMIT_US} us at N = {run['n']}, "
              f"phase {run['phase']:.3f}, codes ({run['band']}, {run['fine']})",
              file=sys.stderr)
    return figures.worst(times, key=max)


def droop_figures(runs):
    """Worst shortest period at the deepest droop, and over every depth."""
    deepest = max(run["depth"] for run in runs)
    full = {f"N={run['n']} onset={run['onset'] * 1e9:.2f} ns": run["min_period_pct"]
            for run in runs if run["depth"] == deepest}
    every = {f"N={run['n']} depth={run['depth'] * 100:.0f}% "
             f"onset={run['onset'] * 1e9:.2f} ns": run["min_period_pct"] for run in runs}
    return figures.worst(full), figures.worst(every)


def loop_figures(parameters, settings):
    """Bandwidth and peaking from the locked code's Kdco and the read-back gains."""
    kdco = parameters.kdco_hz(settings["band"], settings["fine"])
    k = closed_form.k_from_kdco(kdco)
    ki = settings["ki"] * closed_form.GAIN_UNIT
    kp = settings["kp"] * closed_form.GAIN_UNIT
    return closed_form.bandwidth(k, ki, kp, closed_form.PIPELINE)


def print_loop_figures(parameters, acquire):
    """Bandwidth and peaking at each N, with the lock notes on stderr.

    An unstable closed form at the locked code is a result of the design,
    as a start that never locks is, so that N's bandwidth and peaking are
    left out, which fails their rows, and the other figures still print.
    """
    for settings in acquire:
        n = settings["n"]
        print(f"model: N = {n} locked after its calibration in {settings['lock_time'] * 1e6:.2f} us at "
              f"({settings['band']}, {settings['fine']}), ki {settings['ki']}, "
              f"kp {settings['kp']}, status 0x{settings['status']:04x}, "
              f"LUT {settings['lut']}, code spread {settings['dither_lsb']} LSB "
              f"with {settings['code_changes']} changes", file=sys.stderr)
        try:
            hz, peaking = loop_figures(parameters, settings)
        except closed_form.LoopError as error:
            print(f"model: N = {n}: {error} at the locked code, so no bandwidth "
                  f"or peaking is printed", file=sys.stderr)
            continue
        print(f"bandwidth_mhz_n{n} = {hz / 1e6:.4f}")
        print(f"peaking_db_n{n} = {peaking:.4f}")


def print_noise_figures(parameters, acquire):
    """rms jitter of the TDC and the reference, worst over N, with no row.

    The ring's own noise comes from the jitter bench, which shares no result
    with this one, so the ring and the total are left out here.
    """
    parts = {"tdc": {}, "reference": {}}
    for settings in acquire:
        n = settings["n"]
        try:
            result = noise.by_source(parameters, None, n, settings["band"], settings["fine"],
                                     settings["ki"], settings["kp"])
        except (closed_form.LoopError, noise.NoiseError) as error:
            print(f"model: N = {n}: {error}, so no noise figure is printed", file=sys.stderr)
            return
        for name, values in parts.items():
            values[f"N={n}"] = result.sources[name].jitter_s * 1e12
    notes = "; ".join(f"{name} " + " ".join(f"{case} {value:.3f}" for case, value in values.items())
                      for name, values in parts.items())
    print(f"model: rms jitter in ps from {noise.LOW_HZ / 1e3:.0f} kHz to "
          f"{0.5 / T_REF / 1e6:.0f} MHz, a reference floor of {noise.REFERENCE_DBC:.0f} "
          f"dBc/Hz assumed, TDC as white quantisation of the plant's taps: {notes}",
          file=sys.stderr)
    for name, values in parts.items():
        _, value = figures.worst(values, key=max)
        print(f"{name}_jitter_ps = {value:.4f}")


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
# The runs of each N go to a job of their own, and the three jobs run side by
# side. Every run starts from reset, so the codes, gains, LUT and flags equal
# those of one job for all N. Times and periods differ by under 1e-9 of their
# value, because each job starts its runs at another absolute time.

def bench_jobs(parameters, folder):
    """One model bench job for each N, each in its own folder."""
    return [("model.runs:bench", {
        "parameters": parameters.as_dict(), "n_values": [n],
        "phases": list(PHASES), "onsets": list(ONSETS), "depths": list(DEPTHS),
        "depth_onsets": list(DEPTH_ONSETS)}, folder / f"model_n{n}", "bench")
        for n in N_VALUES]


def merged(parts):
    """The jobs' results joined in the order of the jobs, as one result."""
    keys = ("lock", "acquire", "droop")
    if not parts or any(set(part) != set(keys) for part in parts):
        raise ValueError("a model job returned no lock, acquire and droop runs")
    return {key: [run for part in parts for run in part[key]] for key in keys}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    ngspice.background()
    corner = ngspice.Corner()
    parameters = measure.measure(corner, corner.folder)
    measure.write(parameters, corner.folder / "plant.json")

    result = merged(runner.simulate_beside(bench_jobs(parameters, corner.folder)))

    lock_case, lock_us = lock_figure(result["lock"])
    print(f"model: worst lock at {lock_case}", file=sys.stderr)
    print(f"lock_time_us = {lock_us:.4f}")

    # Droops and loop figures start from the controller's own lock. A loop
    # that never locks is a result, not a failed simulation, so the bench
    # leaves those figures out, which fails their rows, and exits normally.
    unlocked = [f"N = {settings['n']}: {settings['reason']} at "
                f"({settings['band']}, {settings['fine']})"
                for settings in result["acquire"] if not settings["locked"]]
    if unlocked:
        print("model: " + "; ".join(unlocked) + ", so no droop, bandwidth "
              "or dither figure is printed", file=sys.stderr)
        print(f"cpu_s = {ngspice.cpu_s():.1f}")
        return

    (droop_case, droop_pct), (depth_case, depth_pct) = droop_figures(result["droop"])
    print(f"model: worst droop at {droop_case}, worst depth case {depth_case}",
          file=sys.stderr)
    print(f"min_period_pct = {droop_pct:.4f}")
    print(f"min_period_depths_pct = {depth_pct:.4f}")

    print_loop_figures(parameters, result["acquire"])
    print_noise_figures(parameters, result["acquire"])
    dither = max(settings["dither_lsb"] for settings in result["acquire"])
    jitter = max(settings["dither_jitter_s"] for settings in result["acquire"])
    print(f"dither_lsb = {dither}")
    print(f"dither_jitter_ps = {jitter * 1e12:.4f}")
    print(f"cpu_s = {ngspice.cpu_s():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, OSError) as error:
        sys.exit(f"model: {error}")
