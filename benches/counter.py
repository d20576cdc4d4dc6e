# ----------------------------------------------------------------------------
# counter.py   edge counter captures and divide-by-16 at both clock ends
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.lib import tuning  # noqa: E402
from benches.lib.ngspice import Corner, background, cpu_s, run  # noqa: E402
from benches.lib.wave import WaveError, crossings, load  # noqa: E402

RANGE_CODES = ((0, 0), (tuning.BANDS - 1, tuning.FINE_MAX))   # slowest and fastest codes
GAPS      = (9, 3, 14, 1, 6, 11, 15, 5, 2, 13)   # clock cycles between captures
START     = 8                  # clock cycles before the first capture
STOPPED   = 40                 # clock cycles with ref_s held low at the end
EDGE      = 60e-12             # source edges, before the kit inverters
NODE_C    = "30f"              # ring node capacitance besides the counter
REF_S_C   = "10f"              # wire estimate, TDC to counter
LEVEL_C   = "37f"              # matches the n0 fall to ref_s delay of tdc_coarse
STEPS     = 50                 # time steps a clock cycle, at most one EDGE each


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def capture_cycles():
    """Clock cycle index of every capture, counted from the first clock rise."""
    return START + np.cumsum(GAPS)


def enable_source(period, vdd):
    """PWL of the inverted capture enable, one window per capture.

    The enable opens just before the clock fall of a capture cycle and
    closes 0.35 cycles after the next rise, so exactly one n0 fall lies
    inside each window. It opens this late because the delayed clock
    ck_d is still low from the previous fall for up to 0.4 cycles after a
    rise at the fastest clock and the slow corner.
    """
    points = [(0.0, vdd)]
    for cycle in capture_cycles():
        open_at = (cycle + 0.45) * period
        close_at = (cycle + 1.35) * period
        points += [(open_at, vdd), (open_at + EDGE, 0.0),
                   (close_at, 0.0), (close_at + EDGE, vdd)]
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def time_step(period):
    """The transient's print and largest step, within one source edge.

    At the slowest clock a fiftieth of a cycle is longer than a source
    edge, and a step that long across a clock rise did not converge at
    ss, 125 C and 1.26 V.
    """
    return min(period / STEPS, EDGE)


def deck(corner, frequency, name):
    period = 1 / frequency
    step = time_step(period)
    cycles = START + sum(GAPS) + STOPPED
    stop = (cycles + 1) * period
    vdd = corner.vdd
    return f"""* edge_counter at {frequency / 1e9:.2f} GHz
{corner.preamble()}

* ----------------------------------------------------------------------------
* Clock and capture sources
* ----------------------------------------------------------------------------
* The clock is an inverted source through a kit inverter into a ring-like
* node, so the counter sees slow ring edges from a real impedance.

Vdd     vdd      0  {vdd}
Vss     vss      0  0
Vck     ck_src   0  pulse({vdd} 0 0 {EDGE} {EDGE} {period / 2 - EDGE} {period})
Xck     ck       ck_src   vdd  vss  sg13g2_inv_1
Cck     ck       0  {NODE_C}
* ref_s rises three kit gates after an n0 fall inside an enable window,
* for the splitter, set stack and driver of tdc_coarse. The load on ck_n
* brings the delay to that of tdc_coarse on ring nodes, so the capture
* moves with the corner as it does on chip.
Ven     en_src   0  {enable_source(period, vdd)}
Xen     en_n     en_src   vdd  vss  sg13g2_inv_1
Xenb    en_b     en_n     vdd  vss  sg13g2_inv_1
Xcd1    ck_n     ck       vdd  vss  sg13g2_inv_1
Ccd1    ck_n     0  {LEVEL_C}
Xcd2    ck_d     ck_n     vdd  vss  sg13g2_inv_1
Xrs     ref_s    ck_d  en_b   vdd  vss  sg13g2_nor2_2
Crs     ref_s    0  {REF_S_C}

Xdut    ck ref_s q0 q1 q2 q3 div16 vdd vss  edge_counter

* controller and watchdog inputs as the next stage
Xl0     l0  q0     vdd  vss  sg13g2_inv_1
Xl1     l1  q1     vdd  vss  sg13g2_inv_1
Xl2     l2  q2     vdd  vss  sg13g2_inv_1
Xl3     l3  q3     vdd  vss  sg13g2_inv_1
Xld     ld  div16  vdd  vss  sg13g2_inv_1

* The shunts give the dynamic nodes a leak, without which the operating
* point does not solve at the slow process and -40 C.
.option method=trap rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.4e} {stop:.6e} 0 {step:.4e}
wrdata {name}.txt v(ck) v(ref_s) v(q0) v(q1) v(q2) v(q3) v(div16)
+ v(xdut.qb0) v(xdut.qb1) v(xdut.qb2) v(xdut.qb3) v(xdut.rsc)
.endc
.end
"""


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def sample_bits(time, bits, instant, level):
    """Binary value of BITS (least significant first) at INSTANT."""
    index = np.searchsorted(time, instant)
    if index <= 0 or index >= len(time):
        raise WaveError(f"no sample at {instant:.3e} s")
    return sum(int(bit[index] > level) << k for k, bit in enumerate(bits))


def captured_counts(time, bits, captures, level, guard):
    """Each capture's held value, read GUARD before the next capture or the end."""
    if len(captures) == 0:
        raise WaveError("no capture edge")
    reads = list(captures[1:] - guard) + [time[-1] - guard]
    if any(read <= capture for read, capture in zip(reads, captures)):
        raise WaveError("captures closer than the read guard")
    return np.array([sample_bits(time, bits, read, level) for read in reads])


def count_errors(clock_rises, captures, counts):
    """Captures whose count differs from the clock rises before them.

    Each capture's offset is its count less the clock rises before it,
    modulo 16. The counter starts from an arbitrary state, so the offset
    that most captures share is the right one, and every capture with
    another offset is an error.
    """
    clock_rises = np.asarray(clock_rises, dtype=float)
    captures = np.asarray(captures, dtype=float)
    counts = np.asarray(counts)
    if len(captures) != len(counts) or len(captures) < 2:
        raise WaveError("need at least two captures, each with a count")
    if np.any(np.diff(captures) <= 0) or np.any(np.diff(clock_rises) <= 0):
        raise WaveError("edges are not increasing")
    if np.any((counts < 0) | (counts > 15)):
        raise WaveError("a count is outside 0 to 15")
    offsets = (counts - np.searchsorted(clock_rises, captures)) % 16
    shared = np.bincount(offsets, minlength=16).argmax()
    return int(np.sum(offsets != shared))


def divider_ok(clock_rises, divider_edges, after=0.0):
    """1 when every divider edge after AFTER comes exactly 8 clock rises on."""
    clock_rises = np.asarray(clock_rises, dtype=float)
    edges = np.asarray(divider_edges, dtype=float)
    edges = edges[edges > after]
    if len(edges) < 3:
        raise WaveError("fewer than three divider edges")
    steps = np.diff(np.searchsorted(clock_rises, edges))
    return int(np.all(steps == 8))


def capture_window_ps(bit_edges, captures):
    """Least setup and hold of the captures against the count bits, in ps.

    Setup is the time from the last bit edge before a capture to the
    capture, and hold the time from the capture to the next bit edge.
    """
    edges = np.sort(np.asarray(bit_edges, dtype=float))
    captures = np.asarray(captures, dtype=float)
    if len(captures) == 0:
        raise WaveError("no capture edge")
    setup, hold = [], []
    for capture in captures:
        before, after = edges[edges < capture], edges[edges > capture]
        if not len(before) or not len(after):
            raise WaveError("a capture has no count edge on one side")
        setup.append(capture - before[-1])
        hold.append(after[0] - capture)
    return min(setup) * 1e12, min(hold) * 1e12


def ripple_ps(time, clock, top, level, after=0.0):
    """Longest delay from a clock rise to a later top-bit edge, in ps.

    Only top-bit edges after AFTER count.
    """
    rises = crossings(time, clock, level, "rise")
    edges = np.sort(np.concatenate([crossings(time, top, level, "rise"),
                                    crossings(time, top, level, "fall")]))
    edges = edges[edges > after]
    delays = []
    for edge in edges:
        before = rises[rises < edge]
        if len(before):
            delays.append(edge - before[-1])
    if not delays:
        raise WaveError("the top bit never moved")
    return max(delays) * 1e12


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def clock_ends(corner):
    """The ring's slowest and fastest frequency at this corner, from its own runs."""
    table = tuning.measure_beside(corner, list(RANGE_CODES), corner.folder, len(RANGE_CODES),
                                  name="counter_range")
    return tuple(table[code] for code in RANGE_CODES)


def main():
    background()
    corner = Corner()
    level = corner.vdd / 2
    errors, divider, ripple, window = 0, 1, [], []
    try:
        clocks = clock_ends(corner)
    except (tuning.TuningError, WaveError) as error:
        sys.exit(f"counter: ring range: {error}")
    print(f"f_low_ghz = {clocks[0] / 1e9:.4f}")
    print(f"f_high_ghz = {clocks[1] / 1e9:.4f}")
    for frequency in clocks:
        name = f"counter_{frequency / 1e6:.0f}mhz"
        run(deck(corner, frequency, name), name, corner.folder)
        try:
            waves = load(corner.folder / f"{name}.txt")
            time = waves["time"]
            bits = [waves[f"v(q{k})"] for k in range(4)]
            clock_rises = crossings(time, waves["v(ck)"], level, "rise")
            captures = crossings(time, waves["v(ref_s)"], level, "rise")
            if len(captures) != len(GAPS):
                raise WaveError(f"{len(captures)} captures, expected {len(GAPS)}")
            counts = captured_counts(time, bits, captures, level, 0.2e-9)
            errors += count_errors(clock_rises, captures, counts)
            divider_edges = np.sort(np.concatenate(
                [crossings(time, waves["v(div16)"], level, edge)
                 for edge in ("rise", "fall")]))
            # start-up from the operating point can leave the dynamic
            # stages glitching for a few cycles, so the check starts at
            # the first capture
            divider &= divider_ok(clock_rises, divider_edges, after=captures[0])
            stopped = divider_edges[divider_edges > captures[-1] + 1 / frequency]
            divider &= divider_ok(clock_rises, stopped)
            delay = ripple_ps(time, waves["v(ck)"], waves["v(xdut.qb3)"], level,
                              after=captures[0])
            bit_edges = np.concatenate(
                [crossings(time, waves[f"v(xdut.qb{k})"], level, edge)
                 for k in range(4) for edge in ("rise", "fall")])
            strobes = crossings(time, waves["v(xdut.rsc)"], level, "rise")
            window.append(capture_window_ps(bit_edges, strobes))
        except WaveError as error:
            sys.exit(f"counter: {name}: {error}")
        ripple.append(delay)

    print(f"count_errors = {errors}")
    print(f"div16_ok = {divider}")
    print(f"ripple_ps = {max(ripple):.1f}")
    print(f"setup_ps = {min(setup for setup, _ in window):.1f}")
    print(f"hold_ps = {min(hold for _, hold in window):.1f}")
    print(f"cpu_s = {cpu_s():.1f}")


if __name__ == "__main__":
    main()
