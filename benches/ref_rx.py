# ----------------------------------------------------------------------------
# ref_rx.py   reference receiver delay, edges, hysteresis and duty cycle
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.lib.ngspice import Corner, background, cpu_s, run  # noqa: E402
from benches.lib.wave import WaveError, crossings, first_after, load  # noqa: E402

PERIOD    = 10e-9       # 100 MHz reference
EDGE      = 0.8e-9      # pad edge, 0 to 100 %
PAD_R     = 50          # source impedance of the pad
PAD_C     = "2p"        # pad, protection and input wiring
LOAD_C    = "40f"       # TDC reference inputs and clock tree, estimate
CYCLES    = 6
RAMP      = 200e-9      # one way of the slow threshold ramp
EDGE_LOW  = 0.1         # output edges are timed from 10 to 90 % of vdd
EDGE_HIGH = 0.9


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def source(corner, waveform):
    return f"""
vsup   vdd     0       {corner.vdd}
vsrc   src     0       {waveform}
rpad   src     ref_in  {PAD_R}
cpad   ref_in  0       {PAD_C}
xdut   ref_in  ref_ck  vdd  0  ref_rx
cload  ref_ck  0       {LOAD_C}
"""


def timing_deck(corner):
    high = PERIOD / 2 - EDGE
    pulse = f"pulse(0 {corner.vdd} 2n {EDGE} {EDGE} {high} {PERIOD})"
    return f"""* ref_rx timing at 100 MHz
{corner.preamble()}
.option method=trap
{source(corner, pulse)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {CYCLES * PERIOD + 2e-9} 0 5p
wrdata timing.txt v(ref_in) v(ref_ck)
.endc
.end
"""


def ramp_deck(corner):
    ramp = f"pwl(0 0 {RAMP} {corner.vdd} {2 * RAMP} 0)"
    return f"""* ref_rx switching thresholds on a slow ramp
{corner.preamble()}
.option method=trap
{source(corner, ramp)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p {2 * RAMP} 0 50p
wrdata ramp.txt v(ref_in) v(ref_ck)
.endc
.end
"""


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def edge_delays(time, source, output, level, edge):
    """Delay from each SOURCE edge to the next OUTPUT edge of the same sense."""
    starts, ends = first_after(crossings(time, source, level, edge),
                               crossings(time, output, level, edge))
    if len(starts) < 2:
        raise WaveError(f"fewer than two {edge} edges pass the receiver")
    return (ends - starts)[1:]


def delay(time, source, output, level):
    """Mean of the rising and falling delays, the first edge of each left out."""
    rise = edge_delays(time, source, output, level, "rise")
    fall = edge_delays(time, source, output, level, "fall")
    return 0.5 * (rise.mean() + fall.mean())


def transition(time, value, low, high, edge):
    """Mean time of VALUE's EDGE transitions between LOW and HIGH, the first left out."""
    if not low < high:
        raise WaveError("the low level of an edge is not below its high level")
    begin, end = (low, high) if edge == "rise" else (high, low)
    starts, ends = first_after(crossings(time, value, begin, edge),
                               crossings(time, value, end, edge))
    if len(starts) < 2:
        raise WaveError(f"fewer than two whole {edge} edges")
    return float(np.mean((ends - starts)[1:]))


def duty(time, value, level):
    """High time over period, averaged over whole cycles from the first rise."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if len(rises) < 2:
        raise WaveError("fewer than two rising edges")
    high = []
    for start, stop in zip(rises, rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise WaveError("cycle without exactly one falling edge")
        high.append((inside[0] - start) / (stop - start))
    return float(np.mean(high))


def thresholds(time, source, output, level):
    """Input levels at which the output switches up and down on one ramp."""
    up   = crossings(time, output, level, "rise")
    down = crossings(time, output, level, "fall")
    if len(up) != 1 or len(down) != 1 or down[0] < up[0]:
        raise WaveError("the ramp did not switch the output once each way")
    return float(np.interp(up[0], time, source)), float(np.interp(down[0], time, source))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    background()
    corner = Corner()
    half = corner.vdd / 2

    run(timing_deck(corner), "timing", corner.folder)
    run(ramp_deck(corner), "ramp", corner.folder)

    try:
        waves = load(corner.folder / "timing.txt")
        time, ref_in, ref_ck = waves["time"], waves["v(ref_in)"], waves["v(ref_ck)"]
        delay_s = delay(time, ref_in, ref_ck, half)
        duty_ratio = duty(time, ref_ck, half)
        low, high = EDGE_LOW * corner.vdd, EDGE_HIGH * corner.vdd
        rise_s = transition(time, ref_ck, low, high, "rise")
        fall_s = transition(time, ref_ck, low, high, "fall")

        waves = load(corner.folder / "ramp.txt")
        upper, lower = thresholds(waves["time"], waves["v(ref_in)"], waves["v(ref_ck)"], half)
    except (WaveError, KeyError) as error:
        sys.exit(f"ref_rx: {error}")

    print(f"delay_ps = {delay_s * 1e12:.2f}")
    print(f"rise_ps = {rise_s * 1e12:.1f}")
    print(f"fall_ps = {fall_s * 1e12:.1f}")
    print(f"hysteresis_mv = {(upper - lower) * 1e3:.1f}")
    print(f"duty_pct = {duty_ratio * 100:.2f}")
    print(f"cpu_s = {cpu_s():.1f}")


if __name__ == "__main__":
    main()
