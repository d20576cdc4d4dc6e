# ----------------------------------------------------------------------------
# fine_line.py   fine line taps, trimmed INL and TDC phase sweep
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.lib import tap_times  # noqa: E402
from benches.lib.ngspice import Corner, background, cpu_s, run  # noqa: E402
from benches.lib.wave import WaveError, crossings, load  # noqa: E402
from model.loop import calibrated_lut  # noqa: E402
from model.runner import RunError  # noqa: E402


REF_HZ    = 100e6
RATIO     = 4                  # whole ring cycles per reference cycle
SLIDE     = 7 / 60             # ring cycles the reference slides a read
STEPS     = 10                 # steps between reads, over 1.17 ring cycles
SETTLE    = 1                  # reference edges not read
RING_HZ   = (RATIO + SLIDE) * REF_HZ
EDGE      = 60e-12             # source edges, before the kit inverters
NODE_C    = "40f"              # ring node capacitance besides the TDC
REF_C     = "25f"              # wire estimate, receiver to TDC
READ      = 0.2e-9             # read guard around the reference fall
REF_FIRST = 3e-9               # first reference rise
LUT_BITS  = 8
DIVIDERS  = (4, 5, 6)          # coarse steps of 417, 333 and 278 ps
CAL_DONE  = 1 << 3             # status register bits
CAL_FAIL  = 1 << 4
BITS_C    = "5f"               # wire estimate, TDC outputs to controller


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def ring_sources(vdd, period, start):
    """Three inverted ring phases, each through a kit inverter into its node.

    n0 rises at START, n1 falls a sixth of a cycle later and n2 rises a
    third later, which is the order of a three-stage ring.
    """
    rises = {"n0": start, "n1": start + 2 * period / 3, "n2": start + period / 3}
    lines = []
    for node, rise in rises.items():
        high = period / 2 - EDGE
        lines.append(f"V{node}    {node}_src  0  pulse({vdd} 0 {rise:.6e} {EDGE} {EDGE} "
                     f"{high:.6e} {period:.7e})")
        lines.append(f"X{node}    {node}  {node}_src  vdd  vss  sg13g2_inv_1")
        lines.append(f"C{node}    {node}  0  {NODE_C}")
    return "\n".join(lines)


def deck(corner, netlist_text, name):
    vdd = corner.vdd
    period = 1 / RING_HZ
    ref_period = 1 / REF_HZ
    stop = REF_FIRST + (SETTLE + STEPS) * ref_period + ref_period / 2 + 2 * READ
    outputs = ["ref_ck", "n0", "n1", "n2", "start", "stop", "ref_s"]
    outputs += [f"p{k}" for k in range(6)] + [f"q{k}" for k in range(4)]
    outputs += [f"t{k}" for k in range(8)]
    loads = "\n".join(f"Xl{net:<6} l{net}  {net}  vdd  vss  sg13g2_inv_1"
                      for net in outputs[7:])
    return f"""* coarse-fine TDC phase sweep
{corner.preamble()}
* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

Vdd     vdd     0  {vdd}
Vss     vss     0  0
{ring_sources(vdd, period, 1e-9)}
Vref    ref_src 0  pulse({vdd} 0 {REF_FIRST} {EDGE} {EDGE} {ref_period / 2 - EDGE:.6e} {ref_period:.6e})
Xref    ref_ck  ref_src  vdd  vss  sg13g2_inv_4
Cref    ref_ck  0  {REF_C}

* ----------------------------------------------------------------------------
* Time-to-digital converter
* ----------------------------------------------------------------------------

Xcoarse ref_ck n0 n1 n2 p0 p1 p2 p3 p4 p5 next0 next1 next2 next3 next4 next5
+       ref_s vdd vss  tdc_coarse
Xres    ref_ck n0 n1 n2 next0 next1 next2 next3 next4 next5 start stop vdd vss
+       residue_gen
Xline   start stop t0 t1 t2 t3 t4 t5 t6 t7 vdd vss  fine_line
Xcount  n0 ref_s q0 q1 q2 q3 div16 vdd vss  edge_counter

* controller inputs as the next stage
{loads}
Cldiv   div16  0  {BITS_C}

.option method=trap

* The operating point does not converge with every latch of the three blocks
* in one deck, so the run starts from zero volts and the first SETTLE
* reference edges are not read, because the counter's dynamic stages can
* still hold their start-up state at the first one.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {period / 50:.4e} {stop:.6e} 0 {period / 50:.4e} uic
wrdata {name}.txt {' '.join(f'v({net})' for net in outputs)}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Decode
# ----------------------------------------------------------------------------

def coarse_code(p):
    """Index c of the last one of a circular run (p[c] = 1, p[c+1] = 0).

    Returns None when p has no single run of ones.
    """
    p = [int(bit) for bit in p]
    if len(p) != 6:
        raise WaveError("p must have six bits")
    ends = [k for k in range(6) if p[k] == 1 and p[(k + 1) % 6] == 0]
    starts = [k for k in range(6) if p[k] == 1 and p[(k - 1) % 6] == 0]
    if len(ends) != 1 or len(starts) != 1:
        return None
    return ends[0]


def thermometer_ones(t):
    """Number of ones of a thermometer code t[0..7], None if it is not one."""
    t = [int(bit) for bit in t]
    ones = sum(t)
    if t != [1] * ones + [0] * (len(t) - ones):
        return None
    return ones


def phase(q, c, ones, lut, bits=LUT_BITS):
    """Phi in ring cycles, count + (c + 1 - LUT(t)) / 6, count = q - (c >= 1)."""
    if not 0 <= q <= 15 or not 0 <= c <= 5 or not 0 <= ones < len(lut):
        raise WaveError(f"code out of range: q {q}, c {c}, ones {ones}")
    count = (q - (1 if c >= 1 else 0)) % 16
    return count + (c + 1 - lut[ones] / 2 ** bits) / 6


def phase_steps(phis, ideal):
    """Steps of Phi between successive reads, modulo 16, less the ideal step."""
    phis = np.asarray(phis, dtype=float)
    if len(phis) < 2:
        raise WaveError("need at least two phases")
    if not 0 < ideal < 16:
        raise WaveError("ideal step must lie between 0 and 16 cycles")
    steps = np.mod(np.diff(phis), 16.0)
    return steps - ideal


def jump_and_monotonic(errors, ideal_fraction, crossings=None, lsb_fraction=0.0):
    """Largest step error in coarse steps, and 1 when Phi never falls.

    ERRORS are the steps less the ideal step, in cycles. Phi falls when a
    step is smaller than the whole cycles of the ideal step, that is when an
    error is below minus IDEAL_FRACTION. Where CROSSINGS marks a step across
    a coarse boundary, the two reads use different taps of the line, and a
    fall within one fine LSB (LSB_FRACTION, in cycles) is quantisation.
    """
    errors = np.asarray(errors, dtype=float)
    if len(errors) == 0 or not np.all(np.isfinite(errors)):
        raise WaveError("no step errors")
    if crossings is None:
        crossings = np.zeros(len(errors), dtype=bool)
    crossings = np.asarray(crossings, dtype=bool)
    if crossings.shape != errors.shape:
        raise WaveError("one boundary flag is needed for each step")
    allowance = ideal_fraction + np.where(crossings, lsb_fraction, 0.0) + 1e-9
    jump = float(np.max(np.abs(errors))) * 6
    monotonic = int(np.all(errors > -allowance))
    return jump, monotonic


def read_bits(time, waves, names, instant, level):
    index = np.searchsorted(time, instant)
    if index <= 0 or index >= len(time):
        raise WaveError(f"no sample at {instant:.3e} s")
    return [int(waves[name][index] > level) for name in names]


def sweep(waves, level, lut):
    """Phi, fine and coarse codes at every reference edge after settling,
    with the counts of bad codes and of outputs not held across the read."""
    time = waves["time"]
    rises = crossings(time, waves["v(ref_ck)"], level, "rise")
    falls = crossings(time, waves["v(ref_ck)"], level, "fall")
    rises = rises[SETTLE:]
    if len(rises) < STEPS + 1:
        raise WaveError(f"{len(rises)} reference edges, expected {STEPS + 1}")
    names_p = [f"v(p{k})" for k in range(6)]
    names_q = [f"v(q{k})" for k in range(4)]
    names_t = [f"v(t{k})" for k in range(8)]
    phis, codes, coarse, bad, hold = [], [], [], 0, 0
    for rise in rises[:STEPS + 1]:
        fall = falls[falls > rise][0]
        reads = []
        for instant in (fall - READ, fall + READ):
            p = read_bits(time, waves, names_p, instant, level)
            q = read_bits(time, waves, names_q, instant, level)
            t = read_bits(time, waves, names_t, instant, level)
            reads.append((p, q, t))
        if reads[0] != reads[1]:
            hold += 1
        p, q, t = reads[0]
        c, ones = coarse_code(p), thermometer_ones(t)
        if c is None or ones is None:
            bad += 1
            c = c if c is not None else 0
            ones = ones if ones is not None else sum(t)
        value = sum(bit << k for k, bit in enumerate(q))
        phis.append(phase(value, c, ones, lut))
        codes.append(ones)
        coarse.append(c)
    return np.array(phis), codes, np.array(coarse), bad, hold


def residues_ps(waves, level, after=REF_FIRST / 2):
    """Stop minus start at every measurement, in ps.

    Edges before AFTER are the nodes rising from zero at the run's start,
    which the extracted line shows, and are not measurements.
    """
    time = waves["time"]
    starts = crossings(time, waves["v(start)"], level, "rise")
    stops = crossings(time, waves["v(stop)"], level, "rise")
    starts, stops = starts[starts > after], stops[stops > after]
    values = []
    for start in starts:
        later = stops[(stops > start - 2e-9) & (stops < start + 4e-9)]
        if len(later) != 1:
            raise WaveError(f"no single stop edge near start at {start:.3e} s")
        values.append((later[0] - start) * 1e12)
    if not values:
        raise WaveError("no start edge")
    return np.array(values)


# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------

def trimmed_lut(levels, coarse_step_s, folder, n=None):
    """LUT that the controller's own calibration reads back for these taps."""
    try:
        lut, status = calibrated_lut(levels, coarse_step_s, folder, n=n)
    except (RunError, ValueError) as error:
        raise tap_times.FineLineError(f"calibration: {error}") from None
    if status & CAL_FAIL or not status & CAL_DONE:
        raise tap_times.FineLineError(f"calibration at {coarse_step_s * 1e12:.0f} ps "
                                      f"ended with status 0x{status:04x}")
    return lut


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    background()
    corner = Corner()
    level = corner.vdd / 2
    period = 1 / RING_HZ
    netlist_text = Path(corner.netlist).read_text(errors="replace")

    # A mismatch sample is judged on its INL alone, so it measures every tap
    # to full resolution and skips the sweep. A corner run needs the taps
    # only for the span and to decode the sweep.
    sample = bool(corner.seed)
    try:
        levels = tap_times.thresholds(corner, corner.folder, rough=not sample)
        span = tap_times.span_ps(levels)
    except tap_times.FineLineError as error:
        sys.exit(f"fine_line: {error}")
    for k, value in enumerate(levels):
        print(f"tap{k}_ps = {value * 1e12:.1f}")
    print(f"span_ps = {span:.1f}")

    # trimmed INL at N = 4, 5 and 6
    if sample:
        worst = {}
        try:
            for n in DIVIDERS:
                step = 1 / (n * REF_HZ) / 6
                lut = trimmed_lut(levels, step, corner.folder / f"trim_n{n}", n)
                worst[n], _ = tap_times.inl(levels, lut, step, bits=LUT_BITS)
        except tap_times.FineLineError as error:
            sys.exit(f"fine_line: {error}")
        for n in DIVIDERS:
            print(f"inl_lsb_n{n} = {worst[n]:.3f}")
        print(f"inl_lsb = {max(worst.values()):.3f}")
        print(f"cpu_s = {cpu_s():.1f}")
        return

    # phase sweep, decoded with the trimmed LUT of its own coarse step
    name = "tdc_sweep"
    try:
        lut = trimmed_lut(levels, period / 6, corner.folder / "trim_sweep")
    except tap_times.FineLineError as error:
        sys.exit(f"fine_line: {error}")
    run(deck(corner, netlist_text, name), name, corner.folder)
    try:
        waves = load(corner.folder / f"{name}.txt")
        phis, codes, coarse, bad, hold = sweep(waves, level, lut)
        errors = phase_steps(phis, RATIO + SLIDE)
        lsb = np.max(np.diff(levels)) / period
        jump, monotonic = jump_and_monotonic(errors, SLIDE,
                                             coarse[1:] != coarse[:-1], lsb)
        residues = residues_ps(waves, level)
    except WaveError as error:
        sys.exit(f"fine_line: sweep: {error}")

    print(f"phi_jump_max = {jump:.3f}")
    print(f"phi_monotonic = {monotonic}")
    print(f"coarse_step_ps = {period / 6 * 1e12:.1f}")
    print(f"taps = {max(codes)}")
    print(f"code_errors = {bad}")
    print(f"hold_errors = {hold}")
    print(f"residue_min_ps = {residues.min():.1f}")
    print(f"residue_max_ps = {residues.max():.1f}")
    print(f"cpu_s = {cpu_s():.1f}")


if __name__ == "__main__":
    main()
