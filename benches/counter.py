# ----------------------------------------------------------------------------
# counter.py   edge counter captures and divide-by-16 at both clock ends
# ----------------------------------------------------------------------------

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.lib import tuning  # noqa: E402
from benches.lib.ngspice import Corner, background, cpu_s, run  # noqa: E402
from benches.lib.wave import WaveError, crossings, load  # noqa: E402

RANGE_CODES = ((0, 0), (tuning.BANDS - 1, tuning.FINE_MAX))   # slowest and fastest codes
START     = 8                  # clock cycles before the first capture
SPACING   = 3                  # clock cycles between rise captures
CAPTURES  = 16                 # rise captures, one for each count
STOPPED   = 40                 # clock cycles with ref_s held low at the end
OPEN      = 0.15               # enable opens this share of a cycle before its edge
CLOSE     = 0.7                # and closes this share after it
EDGE      = 60e-12             # source edges, before the kit inverters
NODE_C    = "30f"              # ring node capacitance besides the counter
LEVEL_C   = "3f"               # wire estimate, splitter to arbiter
REF_S_C   = "10f"              # wire estimate, TDC to counter
STEPS     = 50                 # least time steps a clock cycle
STEP      = 10e-12             # largest time step, see time_step()
BITS      = 4
READ      = 0.2e-9             # count read this long before the next capture


# ----------------------------------------------------------------------------
# Capture plan
# ----------------------------------------------------------------------------
# A rise capture follows clock rise c, as tdc_coarse's capture after the
# next n0 rise does, inside the ripple of that rise. The rise captures come
# every SPACING cycles, which shares no factor with 16, so their counts take
# all 16 values whatever the counter's start-up state, and each carry, up to
# the one through all four bits, is captured while it ripples. A fall
# capture follows the clock fall one cycle after each, where the count is
# stable. The fall captures anchor the count, so that rise captures that all
# read the count before their rise are errors too.
#
# Two more rise captures, at the cycles of WARM, come before the plan and are
# not judged. The copies of the ripple hop behind the capture clocks start
# from the operating point with their stack nodes charged, and at -40 C
# their first evaluations took up to twice a hop, so with this deck's
# strobe of half a fast cycle a first capture lost bit 3's clock, or clocked
# it on a slow edge that read the wrong bit, at slow process and 1.14 V
# (design failures, section 6.20). On chip the strobe lasts to the
# reference's fall, 0.8 ns or more, and the first reads after the ring's
# enable fall in the controller's start state.
WARM      = (START - SPACING, START)

def capture_plan():
    """Cycle and kind of every capture in time order, cycles from the first rise."""
    plan = []
    for index in range(1, CAPTURES + 1):
        cycle = START + SPACING * index
        plan += [(cycle, "rise"), (cycle + 1, "fall")]
    return plan


def capture_edges():
    """Clock edge of each capture in cycles, c for a rise and c + 1/2 for a fall."""
    return np.array([cycle + (0.5 if kind == "fall" else 0.0) for cycle, kind in capture_plan()])


def enable_source(period, vdd, kind):
    """PWL of the capture enable of KIND, high for one window a capture.

    A window opens OPEN of a cycle before its capture's clock edge and
    closes CLOSE after it, so it holds exactly one rise and one fall of the
    clock at any period. The gate sees the splitter's output, which lags
    the clock by up to 0.17 of a cycle at the fastest clock (126 ps at
    1.31 GHz at ff, 180 ps at 0.94 GHz at tt, 255 ps at 0.64 GHz at ss).
    The opening comes 0.35 of a cycle after the clock edge before it, once
    that output is low again, and 0.15 of a cycle and the lag before it
    rises, when the enable has long passed its two inverters. The close
    comes before the next edge of the window's kind, and 0.65 of a cycle
    before the next window opens.
    """
    points = [(0.0, 0.0)]
    planned = [edge for (_, which), edge in zip(capture_plan(), capture_edges()) if which == kind]
    for edge in (list(WARM) if kind == "rise" else []) + planned:
        open_at = (edge - OPEN) * period
        close_at = (edge + CLOSE) * period
        points += [(open_at, 0.0), (open_at + EDGE, vdd),
                   (close_at, vdd), (close_at + EDGE, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def time_step(period):
    """The transient's print and largest step, STEP or a fiftieth of a cycle.

    The rise captures fall inside the ripple, 130 to 290 ps from each bit's
    edge over the corners. At 20 ps steps a capture and a bit edge moved by
    up to 10 ps against each other, and at 10 and 5 ps they agreed within
    2 ps, so a capture that races its bit is read on the right side.
    """
    return min(period / STEPS, STEP)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# ref_s follows tdc_coarse's path from an n0 rise, which is its splitter's
# true output, the arm stack and its inverter, the capture stack and the
# ref_s driver. The deck takes tdc_coarse_split itself, a NAND for the arm
# stack and three kit gates for the rest, and a second NAND takes the
# complement for the fall captures. The delay from the counter's own clock
# ckc to ref_s places the capture in the ripple, and these gates match it
# at every corner. The figures below are from runs of the analog top
# (drawn DCO, other blocks schematic) at 10 ps steps at tt and 15 to 113 ps
# at ss and ff, over the captures that arm set on the n0 rise, and from
# this deck at 10 ps steps, in ps.
#
#   Corner  Ring     n0 to ref_s  n0 to ckc   ckc to ref_s  Deck ck   Deck ckc
#           GHz      (top)        (top)       (top)         to ref_s  to ref_s
#   tt      0.249    451 to 457   228         223 to 228    363       234
#   tt      0.743    365 to 366   129         235 to 236    363       234
#   ss      0.174    652 to 670   322 to 328  329 to 344    513       329
#   ss      0.488    518 to 527   190         328 to 335    513       329
#   ff      0.329    336 to 343   162 to 165  170 to 181    259       169
#   ff      1.063    259 to 264   92          166 to 172    259       169
#
# At the fast end the deck's clock edge is as slow as the ring's (20 to 80%
# in 172 against 191 ps at tt), so ck to ref_s matches n0 to ref_s as well.
# At the slow end the ring's edges take 613 ps at tt, which delays the
# counter's clock and the splitter alike by about 100 ps. ck to ref_s is
# then that much shorter than n0 to ref_s, and the capture against the
# ripple is the same.

VECTORS = (["v(ck)", "v(ref_s)", "v(lvl0)", "v(lvl3)", "v(en_r)", "v(en_f)", "v(xdut.ckc)"]
           + [f"v(q{k})" for k in range(BITS)] + ["v(div16)"]
           + [f"v(xdut.qb{k})" for k in range(BITS)]
           + ["v(xdut.rsc)"] + [f"v(xdut.rsc{k})" for k in range(1, BITS)])


def capture_clock(bit):
    """Vector of the capture clock of BIT, rsc for bit 0 and rsc1 to rsc3 above."""
    return "v(xdut.rsc)" if bit == 0 else f"v(xdut.rsc{bit})"


def deck(corner, frequency, name):
    period = 1 / frequency
    step = time_step(period)
    cycles = START + SPACING * CAPTURES + 2 + STOPPED
    stop = (cycles + 1) * period
    vdd = corner.vdd
    vectors = " ".join(VECTORS)
    return f"""* edge_counter at {frequency / 1e9:.2f} GHz
{corner.preamble()}

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
* The clock is an inverted source through a kit inverter into a ring-like
* node, so the counter sees slow ring edges from a real impedance.

Vdd     vdd      0  {vdd}
Vss     vss      0  0
Vck     ck_src   0  pulse({vdd} 0 0 {EDGE} {EDGE} {period / 2 - EDGE} {period})
Xck     ck       ck_src   vdd  vss  sg13g2_inv_1
Cck     ck       0  {NODE_C}

* ----------------------------------------------------------------------------
* Capture strobe
* ----------------------------------------------------------------------------
* ref_s follows a clock rise inside a rise window, or a fall inside a fall
* window, through tdc_coarse's splitter and gates of its delay.

Xsplit  ck       lvl0  lvl3  vdd  vss  tdc_coarse_split
XqnA    vss      lvl0  vss   vss  sg13_lv_nmos  w=0.8u  l=0.13u   $ arbiter request
XqpA    vdd      lvl0  vdd   vdd  sg13_lv_pmos  w=1.2u  l=0.13u   $ arbiter request
XqnB    vss      lvl3  vss   vss  sg13_lv_nmos  w=0.8u  l=0.13u   $ arbiter request
XqpB    vdd      lvl3  vdd   vdd  sg13_lv_pmos  w=1.2u  l=0.13u   $ arbiter request
Cw0     lvl0     0  {LEVEL_C}
Cw3     lvl3     0  {LEVEL_C}

Vr      enr_src  0  {enable_source(period, vdd, "rise")}
Xr1     enr_n    enr_src  vdd  vss  sg13g2_inv_1
Xr2     en_r     enr_n    vdd  vss  sg13g2_inv_1
Vf      enf_src  0  {enable_source(period, vdd, "fall")}
Xf1     enf_n    enf_src  vdd  vss  sg13g2_inv_1
Xf2     en_f     enf_n    vdd  vss  sg13g2_inv_1

Xsr     arm_r    lvl0  en_r   vdd  vss  sg13g2_nand2_1   $ arm stack
Xsf     arm_f    lvl3  en_f   vdd  vss  sg13g2_nand2_1   $ arm stack, fall captures
Xarm    arm      arm_r arm_f  vdd  vss  sg13g2_nand2_1   $ arm inverter
Xcap    cap_n    arm          vdd  vss  sg13g2_inv_1     $ capture stack
Xrs     ref_s    cap_n        vdd  vss  sg13g2_inv_2     $ ref_s driver
Crs     ref_s    0  {REF_S_C}

* ----------------------------------------------------------------------------
* Counter and its loads
* ----------------------------------------------------------------------------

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
save {vectors}
tran {step:.4e} {stop:.6e} 0 {step:.4e}
wrdata {name}.txt {vectors}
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


def increasing(name, instants):
    """INSTANTS as an array, which must be finite and strictly increasing."""
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or not np.all(np.isfinite(instants)):
        raise WaveError(f"{name} must be a list of instants")
    if np.any(np.diff(instants) <= 0):
        raise WaveError(f"{name} are not increasing")
    return instants


def window_rises(opens, closes, rises):
    """Rises inside each enable window, from its opening to its close."""
    opens, closes = increasing("openings", opens), increasing("closes", closes)
    rises = increasing("rises", rises)
    if len(opens) == 0 or len(opens) != len(closes):
        raise WaveError(f"{len(opens)} openings against {len(closes)} closes")
    if np.any(closes <= opens) or np.any(opens[1:] <= closes[:-1]):
        raise WaveError("enable windows are not separate")
    return np.searchsorted(rises, closes) - np.searchsorted(rises, opens)


def check_windows(opens, closes, rises, falls=None):
    """Raise WaveError unless every window holds exactly one rise.

    With FALLS, the signal must also be low at every opening, because a
    gate enabled while its input is high fires at the opening.
    """
    counts = window_rises(opens, closes, rises)
    wrong = np.nonzero(counts != 1)[0]
    if len(wrong):
        raise WaveError(f"enable window {wrong[0]} holds {counts[wrong[0]]} rises")
    if falls is not None:
        rises, falls = np.asarray(rises, dtype=float), increasing("falls", falls)
        last_rise = np.searchsorted(rises, opens) - 1
        last_fall = np.searchsorted(falls, opens) - 1
        high = [r >= 0 and (f < 0 or rises[r] > falls[f]) for r, f in zip(last_rise, last_fall)]
        if any(high):
            raise WaveError(f"the gate input is high at opening {high.index(True)}")


def delays_after(edges, events):
    """Delay of each event after the last of EDGES before it."""
    edges, events = increasing("edges", edges), increasing("events", events)
    index = np.searchsorted(edges, events) - 1
    if len(events) == 0 or np.any(index < 0):
        raise WaveError("an event has no edge before it")
    return events - edges[index]


def bit_windows_ps(bit_edges, clocks):
    """Least setup and hold of each bit's capture clock against its own edges, in ps.

    BIT_EDGES and CLOCKS hold, least significant bit first, every edge of
    each inverted count bit and every rise of its capture clock. Setup is
    the time from the bit's last edge before a capture to the capture, and
    hold the time from the capture to the bit's next edge. Each capture
    clocks every bit, each bit's clock after the one below it. Between the
    first and last capture each bit moves about half as often as the bit
    below it. Inputs that break either are not the counter's, such as a
    bit paired with another bit's clock.
    """
    if len(bit_edges) != len(clocks) or len(clocks) == 0:
        raise WaveError(f"{len(bit_edges)} bits against {len(clocks)} capture clocks")
    edges = [increasing("bit edges", np.sort(np.asarray(e, dtype=float))) for e in bit_edges]
    clocks = [increasing("capture clocks", c) for c in clocks]
    if len({len(c) for c in clocks}) != 1 or len(clocks[0]) == 0:
        raise WaveError("every capture clock needs one rise a capture")
    for below, above in zip(clocks, clocks[1:]):
        if np.any(above <= below) or np.any(above[:-1] >= below[1:]):
            raise WaveError("a bit's capture clock does not follow the one below it")
    first, last = clocks[0][0], clocks[-1][-1]
    moves = [np.count_nonzero((e > first) & (e < last)) for e in edges]
    for k in range(1, len(moves)):
        if abs(2 * moves[k] - moves[k - 1]) > 2:
            raise WaveError(f"bit {k} moves {moves[k]} times against {moves[k - 1]} "
                            f"for bit {k - 1}")
    windows = []
    for bit, (edge, clock) in enumerate(zip(edges, clocks)):
        before = np.searchsorted(edge, clock) - 1
        after = np.searchsorted(edge, clock, side="right")
        if np.any(before < 0) or np.any(after >= len(edge)):
            raise WaveError(f"a capture of bit {bit} has no edge of it on one side")
        windows.append((float(np.min(clock - edge[before])) * 1e12,
                        float(np.min(edge[after] - clock)) * 1e12))
    return windows


def capture_window_ps(bit_edges, clocks):
    """Least setup and least hold over all bits, in ps."""
    windows = bit_windows_ps(bit_edges, clocks)
    return min(s for s, _ in windows), min(h for _, h in windows)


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


def edges(time, wave, level):
    """Rises and falls of WAVE together, in time order."""
    return np.sort(np.concatenate([crossings(time, wave, level, edge)
                                   for edge in ("rise", "fall")]))


def measure(waves, level, frequency):
    """Figures of one clock end's run, as a dict."""
    time = waves["time"]
    missing = [name for name in ["time"] + VECTORS if name not in waves]
    if missing:
        raise WaveError("the record lacks " + " ".join(missing))
    rise = lambda name: crossings(time, waves[name], level, "rise")
    fall = lambda name: crossings(time, waves[name], level, "fall")

    # enable windows
    plan = capture_plan()
    for kind, enable, gate in (("rise", "v(en_r)", "v(lvl0)"), ("fall", "v(en_f)", "v(lvl3)")):
        opens, closes = rise(enable), fall(enable)
        expected = sum(k == kind for _, k in plan) + len(WARM) * (kind == "rise")
        if len(opens) != expected:
            raise WaveError(f"{len(opens)} {kind} windows, expected {expected}")
        check_windows(opens, closes, rise("v(ck)"))
        check_windows(opens, closes, rise(gate), fall(gate))

    # captured counts
    clock_rises = rise("v(ck)")
    captures = rise("v(ref_s)")
    if len(captures) != len(plan) + len(WARM):
        raise WaveError(f"{len(captures)} captures, expected {len(plan)} and {len(WARM)} warm-up")
    captures = captures[len(WARM):]
    bits = [waves[f"v(q{k})"] for k in range(BITS)]
    counts = captured_counts(time, bits, captures, level, READ)
    strobe = delays_after(rise("v(xdut.ckc)"),
                          [c for c, (_, k) in zip(captures, plan) if k == "rise"])

    # divider, running and with ref_s stopped
    divider_edges = edges(time, waves["v(div16)"], level)
    # start-up from the operating point can leave the dynamic stages
    # glitching for a few cycles, so the check starts at the first capture
    divider = divider_ok(clock_rises, divider_edges, after=captures[0])
    stopped = divider_edges[divider_edges > captures[-1] + 1 / frequency]
    divider &= divider_ok(clock_rises, stopped)

    # capture against each bit's ripple
    clocks = [rise(capture_clock(k)) for k in range(BITS)]
    windows = bit_windows_ps([edges(time, waves[f"v(xdut.qb{k})"], level) for k in range(BITS)],
                             [clock[clock > captures[0]] for clock in clocks])
    return {
        "errors":  count_errors(clock_rises, captures, counts),
        "divider": divider,
        "ripple":  ripple_ps(time, waves["v(ck)"], waves["v(xdut.qb3)"], level,
                             after=captures[0]),
        "windows": windows,
        "strobe":  float(np.mean(strobe)) * 1e12,
    }


def run_end(corner, frequency):
    """Run and measure the deck at one clock end."""
    name = f"counter_{frequency / 1e6:.0f}mhz"
    run(deck(corner, frequency, name), name, corner.folder)
    try:
        return measure(load(corner.folder / f"{name}.txt"), corner.vdd / 2, frequency)
    except WaveError as error:
        sys.exit(f"counter: {name}: {error}")


def main():
    background()
    corner = Corner()
    try:
        clocks = clock_ends(corner)
    except (tuning.TuningError, WaveError) as error:
        sys.exit(f"counter: ring range: {error}")
    print(f"f_low_ghz = {clocks[0] / 1e9:.4f}")
    print(f"f_high_ghz = {clocks[1] / 1e9:.4f}")

    # both ends side by side, one ngspice run each
    with ThreadPoolExecutor(max_workers=len(clocks)) as pool:
        results = list(pool.map(lambda frequency: run_end(corner, frequency), clocks))
    for end, result in zip(("low", "high"), results):
        print(f"ref_s_after_ckc_ps_{end} = {result['strobe']:.1f}")

    windows = [(min(r["windows"][k][0] for r in results), min(r["windows"][k][1] for r in results))
               for k in range(BITS)]
    print(f"count_errors = {sum(r['errors'] for r in results)}")
    print(f"div16_ok = {min(r['divider'] for r in results)}")
    print(f"ripple_ps = {max(r['ripple'] for r in results):.1f}")
    for k, (setup, hold) in enumerate(windows):
        print(f"setup_ps_bit{k} = {setup:.1f}")
        print(f"hold_ps_bit{k} = {hold:.1f}")
    print(f"setup_ps = {min(setup for setup, _ in windows):.1f}")
    print(f"hold_ps = {min(hold for _, hold in windows):.1f}")
    print(f"cpu_s = {cpu_s():.1f}")


if __name__ == "__main__":
    main()
