# ----------------------------------------------------------------------------
# power.py   supply power of the analog top at 0.6 GHz
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.lib import core_deck, tuning  # noqa: E402
from benches.lib.core_deck import REF_DELAY, REF_PERIOD, includes, top  # noqa: E402
from benches.lib.ngspice import Corner, background, cpu_s, run  # noqa: E402
from benches.lib.wave import WaveError, crossings, load  # noqa: E402

TARGET_HZ = 0.6e9
SETTLE    = 3           # reference cycles before the window
WINDOW    = 4           # reference cycles averaged, 24 ring cycles each
STEPS     = 50          # time steps a ring cycle


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def mean_power(time, volts, current, start, stop):
    """Mean power that a supply delivers over [START, STOP].

    CURRENT is the ngspice branch current of the supply, which is negative
    while the source delivers power.
    """
    time    = np.asarray(time, dtype=float)
    volts   = np.broadcast_to(np.asarray(volts, dtype=float), time.shape)
    current = np.asarray(current, dtype=float)
    if current.shape != time.shape:
        raise WaveError("current and time differ in length")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(volts))):
        raise WaveError("supply record holds values that are not numbers")
    if np.any(np.diff(time) < 0):
        raise WaveError("time is not increasing")
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError("the window is not inside the record")
    power = -volts * current
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, power)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start))


def cycle_window(ref_edges, settle, window):
    """Start and stop of WINDOW whole reference cycles after SETTLE cycles."""
    if len(ref_edges) < settle + window + 1:
        raise WaveError(f"fewer than {settle + window} reference cycles")
    return ref_edges[settle], ref_edges[settle + window]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def ring_start(corner):
    """Ring nodes at an arbitrary phase, one edge half way."""
    return (f".ic v(xcore.n0)={corner.vdd} v(xcore.n1)=0 "
            f"v(xcore.n2)={corner.vdd / 2:.3f}\n")


def deck(corner, band, fine, cycles, name):
    high = corner.vdd
    codes = [("en_in", 1)]
    codes += [(f"band_in{bit}", band >> bit & 1) for bit in range(3)]
    codes += [(f"fine_in{bit}", fine >> bit & 1) for bit in range(6)]
    sources = "\n".join(f"vcode_{net:<8} {net:<9} 0  {high * level}" for net, level in codes)
    stop = REF_DELAY + (SETTLE + cycles + 0.5) * REF_PERIOD
    step = 1 / TARGET_HZ / STEPS
    return f"""* Rumflo analog power at 0.6 GHz, codes held
{includes(corner)}
.option method=trap
{top(corner)}
* static codes into the kit buffers
{sources}

* ring selected, bypass idle
vsel     sel      0  0
vbyp     ck_byp   0  0
vrst     rst_n    0  pwl(0 0 1n 0 1.1n {high})

{ring_start(corner)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.4g} {stop:.4g} 0 {step:.4g}
wrdata {name}.txt v(ref_ck) v(xcore.n0) v(lane) i(vdd) i(vddl)
.endc
.end
"""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def measure(corner, band, fine, cycles, name):
    """Ring frequency and supply powers over CYCLES reference cycles."""
    run(deck(corner, band, fine, cycles, name), name, corner.folder)
    try:
        waves = load(corner.folder / f"{name}.txt")
        time = waves["time"]
        ref = crossings(time, waves["v(ref_ck)"], corner.vdd / 2, "rise")
        start, stop = cycle_window(ref, SETTLE, cycles)
        ring = crossings(time, waves["v(xcore.n0)"], corner.vdd / 2, "rise")
        ring = ring[(ring >= start) & (ring <= stop)]
        if len(ring) < 2:
            raise WaveError("the ring does not run")
        return {
            "ring_hz": (len(ring) - 1) / (ring[-1] - ring[0]),
            "analog":  mean_power(time, corner.vdd, waves["i(vdd)"], start, stop),
            "lane":    mean_power(time, corner.vdd, waves["i(vddl)"], start, stop),
        }
    except (WaveError, KeyError) as error:
        sys.exit(f"power: {error}")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    background()
    corner = Corner()

    # The tuning deck loads the ring with the real TDC, residue and counter
    # inputs, and its table lies within 0.12% of the ring in the top, so the
    # table's code needs no trial on the top.
    try:
        _, band, locked, _ = core_deck.tune(corner, TARGET_HZ, "power")
    except (tuning.TuningError, WaveError) as error:
        sys.exit(f"power: {error}")
    found = measure(corner, band, int(round(locked)), WINDOW, "power")

    print(f"ring_ghz = {found['ring_hz'] * 1e-9:.4f}")
    print(f"analog_mw = {found['analog'] * 1e3:.3f}")
    print(f"lane_mw = {found['lane'] * 1e3:.3f}")
    print(f"cpu_s = {cpu_s():.1f}")


if __name__ == "__main__":
    main()
