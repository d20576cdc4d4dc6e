# ----------------------------------------------------------------------------
# dco_driver.py   ring, mux and lane driver through a supply step
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.lib import tuning  # noqa: E402
from benches.lib.ngspice import Corner, background, cpu_s, run  # noqa: E402
from benches.lib.output_path import output_path  # noqa: E402
from benches.lib.wave import WaveError, crossings, load  # noqa: E402


TARGET       = 0.6e9          # preset frequency
REFINE       = 6              # fine codes either side in the second search
DROOP        = 0.10           # supply step, share of vdd
STEP_EDGE    = 1e-9
START        = 0.4e-9         # enable and reset release
STEP_AT      = 40e-9
AFTER        = 12e-9          # run after the step begins
BEFORE       = 12             # periods averaged before the step
STRETCH_OVER = 3              # periods judged after the step
DUTY_CYCLES  = 10
SEARCH_DECKS = 4              # decks side by side in the code search


# ----------------------------------------------------------------------------
# Code search
# ----------------------------------------------------------------------------

def search(corner, folder):
    """Band and fine code nearest TARGET, from two tuning runs.

    The first run measures both ends of every band. The second measures the
    chosen band around the first estimate, which it then replaces. Each runs
    as decks side by side, one ngspice run a thread.
    """
    ends = [(band, fine) for band in range(tuning.BANDS)
            for fine in (0, tuning.FINE_MAX)]
    table = tuning.measure_beside(corner, ends, folder, SEARCH_DECKS, name="search_bands")
    band, fine = tuning.codes_for(table, TARGET)

    near = sorted({0, tuning.FINE_MAX}
                  | {min(max(fine + offset, 0), tuning.FINE_MAX)
                     for offset in (-REFINE, 0, REFINE)})
    row = tuning.measure_beside(corner, [(band, code) for code in near], folder,
                                SEARCH_DECKS // 2, name="search_fine")
    return tuning.codes_for(row, TARGET)


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def stretch(edges, step_at, before=BEFORE, over=STRETCH_OVER):
    """Largest of the first OVER periods that start at or after STEP_AT,
    against the mean of the last BEFORE periods that end before it, as a ratio
    minus one.
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2 or np.any(np.diff(edges) <= 0):
        raise WaveError("edges are missing or not increasing")
    starts, stops = edges[:-1], edges[1:]
    periods = stops - starts
    early = periods[stops <= step_at]
    late  = periods[starts >= step_at]
    if len(early) < before:
        raise WaveError(f"{len(early)} periods before the step, {before} needed")
    if len(late) < over:
        raise WaveError(f"{len(late)} periods after the step, {over} needed")
    return float(late[:over].max() / early[-before:].mean() - 1)


def duty(rises, falls, stop, cycles=DUTY_CYCLES):
    """Mean high time over period of the last CYCLES whole cycles before STOP."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    rises = rises[rises <= stop]
    if len(rises) < cycles + 1:
        raise WaveError(f"{len(rises)} rising edges before the step, {cycles + 1} needed")
    shares = []
    for start, end in zip(rises[-(cycles + 1):-1], rises[-cycles:]):
        inside = falls[(falls > start) & (falls < end)]
        if len(inside) != 1:
            raise WaveError("a cycle without exactly one falling edge")
        shares.append((inside[0] - start) / (end - start))
    return float(np.mean(shares))


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def supply(vdd):
    """Shared rail with the droop step, as PWL points."""
    low = vdd * (1 - DROOP)
    return f"pwl(0 {vdd} {STEP_AT:.4e} {vdd} {STEP_AT + STEP_EDGE:.4e} {low:.6g})"


def deck(corner, band, fine):
    vdd = corner.vdd
    rail = supply(vdd)
    ramp = (f"pwl(0 0 {START:.4e} 0 {START + 50e-12:.4e} {vdd} "
            f"{STEP_AT:.4e} {vdd} {STEP_AT + STEP_EDGE:.4e} {vdd * (1 - DROOP):.6g})")
    bits = [("band", band, 3), ("fine", fine, 6)]
    ties = []
    for name, code, width in bits:
        for k in range(width):
            tie = "sg13g2_tiehi" if (code >> k) & 1 else "sg13g2_tielo"
            ties.append(f"x{name}{k}t  {name}{k}_in  vdd 0  {tie}")
            ties.append(f"x{name}{k}b  {name}{k}  {name}{k}_in  vdd 0  sg13g2_buf_1")
    ties = "\n".join(ties)
    return f"""* ring, mux and lane driver through a {DROOP * 100:.0f} % supply step
{corner.preamble()}
.option method=trap

* Shared rail, stepped on both pins
vsup   vdd   0  {rail}
vsupl  vddl  0  {rail}

* Enable and reset, released together
vctl   ctl_src  0  {ramp}
xen    en     ctl_src  vdd 0  sg13g2_buf_1
xrst   rst_n  ctl_src  vdd 0  sg13g2_buf_1

* Codes from tie cells through the code buffers
{ties}

* Ring selected, bypass input held low
xsel   sel     vdd 0  sg13g2_tielo
xbyp   ck_byp  vdd 0  sg13g2_tielo

* Ring
xdco   en band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5
+      n0 n1 n2 ck_dco vdd 0  dco

{tuning.ring_loads()}
{tuning.ring_wire(corner.netlist)}
{output_path("vddl")}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {STEP_AT + AFTER:.4e} 0 {1 / TARGET / 50:.4e}
wrdata driver.txt v(far) v(vddl) v(ck_out)
.endc
.end
"""


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    background()
    corner = Corner()
    try:
        band, fine = search(corner, corner.folder)
    except (tuning.TuningError, WaveError) as error:
        sys.exit(f"dco_driver: code search failed: {error}")

    run(deck(corner, band, fine), "driver", corner.folder)

    try:
        waves = load(corner.folder / "driver.txt")
        time = waves["time"]
        far = waves["v(far)"] - waves["v(vddl)"] / 2
        rises = crossings(time, far, 0.0, "rise")
        falls = crossings(time, far, 0.0, "fall")
        growth = stretch(rises, STEP_AT)
        share = duty(rises, falls, STEP_AT)
        before = rises[rises <= STEP_AT][-(BEFORE + 1):]
        frequency = BEFORE / (before[-1] - before[0])
    except (WaveError, KeyError) as error:
        sys.exit(f"dco_driver: {error}")

    print(f"band = {band}")
    print(f"fine = {fine}")
    print(f"freq_ghz = {frequency / 1e9:.4f}")
    print(f"stretch_pct = {growth * 100:.2f}")
    print(f"duty_pct = {share * 100:.2f}")
    print(f"cpu_s = {cpu_s():.1f}")


if __name__ == "__main__":
    main()
