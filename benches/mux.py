# ----------------------------------------------------------------------------
# mux.py   clock mux pulse widths over 32 switches, and reset
# ----------------------------------------------------------------------------

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.lib.ngspice import Corner, background, cpu_s, run  # noqa: E402
from benches.lib.output_path import output_path  # noqa: E402
from benches.lib.wave import WaveError, crossings, first_after, load, pulses  # noqa: E402


DCO_PERIOD   = 1 / 0.6e9      # ring clock, the faster one
BYP_PERIOD   = 1 / 0.41e9     # bypass clock
SOURCE_EDGE  = 60e-12         # source edges before the kit inverters
BINS         = 16             # relative phases each way
GAP          = 12e-9          # least time between select toggles
RELEASE      = 4e-9           # reset released
FIRST        = 14e-9          # first select toggle
RESET_HOLD   = 12e-9          # reset case after the last switch
RUNT_LOW     = 0.2            # runt levels, shares of vdd
RUNT_HIGH    = 0.8


# ----------------------------------------------------------------------------
# Select schedule
# ----------------------------------------------------------------------------
# A switch turns the old side off one old period after the first falling edge
# that samples the new select, and the new side then starts from that moment.
# Its relative phase is the new clock's phase, from its falling edge, at the
# old side's turn-off. Each toggle sits a quarter period after a rising edge of
# the old clock, so the phase is known from the stimulus alone.

def source_falls(period, stop, delay=0.0):
    """Falling edges of a source clock that rises at DELAY, 50 % duty cycle."""
    return delay + period * (np.arange(int(stop / period) + 2) + 0.5)


def phase_after(instant, falls, period):
    """Phase in cycles of a clock at INSTANT, from its last falling edge."""
    falls = np.asarray(falls, dtype=float)
    before = falls[falls <= instant]
    if not len(before):
        raise WaveError("no falling edge before the instant")
    return float(np.mod((instant - before[-1]) / period, 1.0))


def turn_off(toggle, old_falls):
    """The old side's turn-off, its second falling edge after the toggle."""
    old_falls = np.asarray(old_falls, dtype=float)
    later = old_falls[old_falls > toggle]
    if len(later) < 2:
        raise WaveError("fewer than two old-clock edges after the toggle")
    return float(later[1])


def schedule(bins=BINS, gap=GAP, first=FIRST):
    """Toggle times, each a (time, new select, phase) with 2 * BINS entries.

    Switches alternate DCO to bypass and back. Each takes the first old-clock
    cycle after GAP whose phase lies within a quarter bin of a bin centre not
    yet covered in its direction.
    """
    horizon = first + 2 * bins * (gap + 60 * BYP_PERIOD)
    periods = {0: DCO_PERIOD, 1: BYP_PERIOD}
    falls = {side: source_falls(period, horizon) for side, period in periods.items()}
    covered = {0: set(), 1: set()}
    toggles, earliest = [], first
    for index in range(2 * bins):
        new = (index + 1) % 2
        old = 1 - new
        cycle = int(np.ceil((earliest - periods[old] / 4) / periods[old]))
        while True:
            toggle = (cycle + 0.25) * periods[old]
            if toggle > horizon:
                raise WaveError("no free phase bin within the schedule horizon")
            phase = phase_after(turn_off(toggle, falls[old]), falls[new], periods[new])
            slot = int(phase * bins)
            centre = (slot + 0.5) / bins
            if slot not in covered[new] and abs(phase - centre) <= 0.25 / bins:
                break
            cycle += 1
        covered[new].add(slot)
        toggles.append((toggle, new, phase))
        earliest = toggle + gap
    return toggles


# ----------------------------------------------------------------------------
# Two runs
# ----------------------------------------------------------------------------
# The switches run as two transients side by side, one ngspice run a thread.
# The second run takes the later switches SHIFT earlier, and its sources are
# delayed so that each clock stands at the phase it had there in the whole
# schedule. Both runs start on the ring side from reset, as the whole schedule
# does, so the second run splits at an even switch, after a switch back to
# the ring. The reset case follows the second run's last switch.

def source_delay(period, shift):
    """Delay that makes a clock rising at zero run SHIFT ahead of itself."""
    return float(np.mod(-shift, period))


def split_runs(toggles, gap=GAP, first=FIRST, hold=RESET_HOLD):
    """The schedule as two runs of the switches, the longer as short as can be.

    Each run is a dict of its SHIFT, its toggles with their times SHIFT
    earlier, the END of its pulse window, its STOP time and whether it ends
    with the reset case. The second run's first toggle lies at FIRST.
    """
    if len(toggles) < 4 or len(toggles) % 2:
        raise WaveError(f"{len(toggles)} switches cannot split into two runs "
                        "that each start on the ring side")
    if toggles[0][1] != 1:
        raise WaveError("the schedule does not start on the ring side")

    def runs(index):
        shift = toggles[index][0] - first
        early = toggles[:index]
        late = [(instant - shift, select, phase) for instant, select, phase
                in toggles[index:]]
        end = late[-1][0] + gap
        return [{"shift": 0.0, "toggles": early, "end": early[-1][0] + gap,
                 "stop": early[-1][0] + gap, "reset": False},
                {"shift": shift, "toggles": late, "end": end,
                 "stop": end + hold, "reset": True}]

    candidates = [runs(index) for index in range(2, len(toggles) - 1, 2)]
    return min(candidates, key=lambda pair: max(run["stop"] for run in pair))


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def switch_phase(time, ck_old, ck_new, level, toggle, new_period):
    """Phase of the simulated new clock at the old side's turn-off."""
    old_falls = crossings(time, ck_old, level, "fall")
    new_falls = crossings(time, ck_new, level, "fall")
    return phase_after(turn_off(toggle, old_falls), new_falls, new_period)


def coverage(phases, bins=BINS):
    """Distinct phase bins among PHASES, which must all differ."""
    slots = [int(np.mod(phase, 1.0) * bins) for phase in phases]
    if len(set(slots)) != len(slots):
        raise WaveError(f"two switches share a phase bin: {sorted(slots)}")
    return len(slots)


def intervals(time, value, level, high):
    """Whole high (or low) intervals of VALUE about LEVEL, as (start, stop)."""
    first, second = ("rise", "fall") if high else ("fall", "rise")
    starts, stops = first_after(crossings(time, value, level, first),
                                crossings(time, value, level, second))
    return list(zip(starts, stops))


def runts(time, value, vdd, low=RUNT_LOW, high=RUNT_HIGH):
    """Pulses that pass one outer level but never reach the middle of the swing."""
    middle_rises = crossings(time, value, vdd / 2, "rise")
    middle_falls = crossings(time, value, vdd / 2, "fall")
    count = 0
    for start, stop in intervals(time, value, low * vdd, high=True):
        count += not np.any((middle_rises >= start) & (middle_rises <= stop))
    for start, stop in intervals(time, value, high * vdd, high=False):
        count += not np.any((middle_falls >= start) & (middle_falls <= stop))
    return count


def shortest_pulse(time, value, vdd, start, stop):
    """Shortest high or low pulse at half VDD inside [START, STOP].

    A runt counts as a pulse of zero width, because it never reaches the
    middle of the swing and so has no width there.
    """
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveError("no samples inside the window")
    time, value = time[inside], value[inside]
    if runts(time, value, vdd):
        return 0.0
    high, low = pulses(time, value, vdd / 2)
    if not len(high) or not len(low):
        raise WaveError("no whole high and low pulse inside the window")
    return float(min(high.min(), low.min()))


def stays_low(time, value, vdd, start, share=0.1):
    """1 when VALUE stays below SHARE of VDD from START to the end."""
    after = time >= start
    if not np.any(after) or time[-1] - start <= 0:
        raise WaveError("the window after reset is empty")
    return int(np.max(value[after]) < share * vdd)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def logic_source(name, vdd, events, start_level):
    """PWL source for a logic input, 50 ps edges, from (time, level) events."""
    points = [(0.0, start_level * vdd)]
    level = start_level
    for instant, new in events:
        points.append((instant, level * vdd))
        points.append((instant + 50e-12, new * vdd))
        level = new
    text = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return f"v{name} {name}_src 0 pwl({text})"


def clock_source(name, vdd, period, delay=0.0):
    high = period / 2 - SOURCE_EDGE
    return (f"v{name} {name}_src 0 pulse(0 {vdd} {delay:.6e} {SOURCE_EDGE} "
            f"{SOURCE_EDGE} {high:.6e} {period:.6e})")


def deck(corner, run, name):
    """One run's deck, which writes its waves to NAME.txt."""
    vdd = corner.vdd
    select = [(t, s) for t, s, _ in run["toggles"]]
    reset = [(RELEASE, 1)] + ([(run["end"], 0)] if run["reset"] else [])
    shift = run["shift"]
    return f"""* clk_mux switching, {len(select)} of the switches at 16 relative phases each way
{corner.preamble()}
.option method=trap

vsup   vdd  0  {vdd}

* Sources through kit inverters, inverted twice
{clock_source("dco", vdd, DCO_PERIOD, source_delay(DCO_PERIOD, shift))}
{clock_source("byp", vdd, BYP_PERIOD, source_delay(BYP_PERIOD, shift))}
{logic_source("sel", vdd, select, 0)}
{logic_source("rst", vdd, reset, 0)}
xdco1  dco_b   dco_src  vdd 0  sg13g2_inv_1
xdco2  ck_dco  dco_b    vdd 0  sg13g2_inv_4
xbyp1  byp_b   byp_src  vdd 0  sg13g2_inv_1
xbyp2  ck_byp  byp_b    vdd 0  sg13g2_inv_4
xsel1  sel_b   sel_src  vdd 0  sg13g2_inv_1
xsel2  sel     sel_b    vdd 0  sg13g2_inv_1
xrst1  rst_b   rst_src  vdd 0  sg13g2_inv_1
xrst2  rst_n   rst_b    vdd 0  sg13g2_inv_1

{output_path("vdd")}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p {run["stop"]:.6e} 0 {DCO_PERIOD / 50:.4e}
wrdata {name}.txt v(ck_out) v(ck_dco) v(ck_byp) v(sel) v(dco_on)
.endc
.end
"""


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def run_figures(waves, run, vdd):
    """Switch phases by new side, shortest pulse and reset check of one run.

    The reset check is None for a run without the reset case.
    """
    time = waves["time"]
    clocks = {0: (waves["v(ck_dco)"], DCO_PERIOD), 1: (waves["v(ck_byp)"], BYP_PERIOD)}
    phases = {0: [], 1: []}
    for toggle, select, _ in run["toggles"]:
        ck_new, new_period = clocks[select]
        ck_old = clocks[1 - select][0]
        phases[select].append(switch_phase(time, ck_old, ck_new, vdd / 2,
                                           toggle, new_period))
    shortest = shortest_pulse(time, waves["v(ck_out)"], vdd, RELEASE, run["end"])
    reset_ok = None
    if run["reset"]:
        reset_ok = (stays_low(time, waves["v(ck_out)"], vdd, run["end"] + 1e-9)
                    & stays_low(time, waves["v(dco_on)"], vdd, run["end"] + 1e-9))
    return phases, shortest, reset_ok


def main():
    background()
    corner = Corner()
    vdd = corner.vdd

    try:
        runs = split_runs(schedule())
    except WaveError as error:
        sys.exit(f"mux: {error}")
    names = ["mux_first", "mux_second"]
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        jobs = [pool.submit(run, deck(corner, part, name), name, corner.folder)
                for part, name in zip(runs, names)]
        for job in jobs:
            job.result()

    try:
        phases, shortest, reset_ok = {0: [], 1: []}, [], []
        for part, name in zip(runs, names):
            found = run_figures(load(corner.folder / f"{name}.txt"), part, vdd)
            for side in (0, 1):
                phases[side] += found[0][side]
            shortest.append(found[1])
            if found[2] is not None:
                reset_ok.append(found[2])
        covered = coverage(phases[0]) + coverage(phases[1])
        if covered != 2 * BINS:
            raise WaveError(f"{covered} switches instead of {2 * BINS}")
        if len(reset_ok) != 1:
            raise WaveError(f"{len(reset_ok)} reset cases instead of one")
    except (WaveError, KeyError) as error:
        sys.exit(f"mux: {error}")

    print(f"min_pulse_pct = {min(shortest) / DCO_PERIOD * 100:.2f}")
    print(f"reset_ok = {reset_ok[0]}")
    print(f"cpu_s = {cpu_s():.1f}")


if __name__ == "__main__":
    main()
